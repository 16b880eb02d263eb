quad_typ: divq and two lane buffers with lane loads, driven from the VCO collectors
.options method=trap
.param fin=16g

* SUPPLIES
vdiv vdd_div 0 {vdd}
vbufi vdd_bi 0 {vdd}
vbufq vdd_bq 0 {vdd}

* VCO COLLECTORS
* 100 ohm a side stands for the collector and choke impedance at 16 GHz
vsrcp srcp 0 sin({vdd} 0.35 {fin} 0 0 0)
vsrcn srcn 0 sin({vdd} 0.35 {fin} 0 0 180)
rsrcp srcp ckp 100
rsrcn srcn ckn 100

* DIVIDER
xdiv vdd_div 0 ckp ckn ip in qp qn divq

* DIV2 INPUT AND ITS DUMMY
* 10 fF a leg is an estimate of the div2 input
xcdip ip 0 cap_cmim w=2.582u l=2.582u
xcdin in 0 cap_cmim w=2.582u l=2.582u
xcdqp qp 0 cap_cmim w=2.582u l=2.582u
xcdqn qn 0 cap_cmim w=2.582u l=2.582u

* LANE BUFFERS
xbufi vdd_bi 0 ip in lip lin lanebuf
xbufq vdd_bq 0 qp qn lqp lqn lanebuf

* LANE LOADS
* four 15 fF lane inputs and 30 fF of route on every leg
xl1a lip 0 cap_cmim w=3.162u l=3.162u
xl1b lip 0 cap_cmim w=3.162u l=3.162u
xl1c lip 0 cap_cmim w=3.162u l=3.162u
xl1d lip 0 cap_cmim w=3.162u l=3.162u
xl1r lip 0 cap_cmim w=4.472u l=4.472u
xl2a lin 0 cap_cmim w=3.162u l=3.162u
xl2b lin 0 cap_cmim w=3.162u l=3.162u
xl2c lin 0 cap_cmim w=3.162u l=3.162u
xl2d lin 0 cap_cmim w=3.162u l=3.162u
xl2r lin 0 cap_cmim w=4.472u l=4.472u
xl3a lqp 0 cap_cmim w=3.162u l=3.162u
xl3b lqp 0 cap_cmim w=3.162u l=3.162u
xl3c lqp 0 cap_cmim w=3.162u l=3.162u
xl3d lqp 0 cap_cmim w=3.162u l=3.162u
xl3r lqp 0 cap_cmim w=4.472u l=4.472u
xl4a lqn 0 cap_cmim w=3.162u l=3.162u
xl4b lqn 0 cap_cmim w=3.162u l=3.162u
xl4c lqn 0 cap_cmim w=3.162u l=3.162u
xl4d lqn 0 cap_cmim w=3.162u l=3.162u
xl4r lqn 0 cap_cmim w=4.472u l=4.472u

* START KICK
* The symmetric operating point can sit unresolved, so a 20 ps, 50 uA pulse into ip tips the
* divider at start. A .ic on the outputs would heat one side of every pair instead, and the
* 5 ns thermal time constant of the HBTs would then skew the duty cycle for the whole run.
ikick 0 ip pulse(0 50u 20p 5p 5p 20p 1)

.control
set noaskquit
tran 1.25p 9n 0 1.25p

* MEASUREMENT WINDOW
* The window opens after 7 ns, because the HBT self-heating settles with a 5 ns time constant.
let tstart = 7n
let ncyc = 10
let vi = v(lip) - v(lin)
let vq = v(lqp) - v(lqn)

* EDGES
* Each lag is taken to the next Q edge after an I edge, so a Q ahead of I shows up as 270 deg.
let sum_lag_rise = 0
let sum_lag_fall = 0
let sum_high_i = 0
let sum_high_q = 0
let k = 1
while k <= ncyc
  meas tran tir when vi=0 rise=$&k td=$&tstart
  meas tran tif when vi=0 fall=1 td=$&tir
  meas tran tqr when vq=0 rise=1 td=$&tir
  meas tran tqf when vq=0 fall=1 td=$&tif
  meas tran tqf2 when vq=0 fall=1 td=$&tqr
  if k = 1
    let first_rise = tir
  end
  let last_rise = tir
  let sum_lag_rise = sum_lag_rise + tqr - tir
  let sum_lag_fall = sum_lag_fall + tqf - tif
  let sum_high_i = sum_high_i + tif - tir
  let sum_high_q = sum_high_q + tqf2 - tqr
  let k = k + 1
end
let period = (last_rise - first_rise) / (ncyc - 1)
let lag_rise_deg = 360 * sum_lag_rise / ncyc / period
let lag_fall_deg = 360 * sum_lag_fall / ncyc / period
let q_lag_deg = (lag_rise_deg + lag_fall_deg) / 2
let phase_error_deg = abs(q_lag_deg - 90)
let duty_i_pct = 100 * sum_high_i / ncyc / period
let duty_q_pct = 100 * sum_high_q / ncyc / period
let f_out_ghz = 1e-9 / period

* SINGLE-ENDED LEGS
let tstop = tstart + ncyc * period
* The extremes cover both legs of each differential output and every single-ended leg
* against its own mean.
let duty_min_pct = duty_i_pct
let duty_max_pct = duty_i_pct
foreach duty duty_q_pct 100-duty_i_pct 100-duty_q_pct
  let value = $duty
  if value < duty_min_pct
    let duty_min_pct = value
  end
  if value > duty_max_pct
    let duty_max_pct = value
  end
end
let swing_min_v = 10
let swing_max_v = 0
foreach leg lip lin lqp lqn
  meas tran cm_$leg avg v($leg) from=$&tstart to=$&tstop
  meas tran pp_$leg pp v($leg) from=$&tstart to=$&tstop
  let level = cm_$leg
  meas tran tr_$leg when v($leg)=$&level rise=1 td=$&tstart
  let edge = tr_$leg
  meas tran tf_$leg when v($leg)=$&level fall=1 td=$&edge
  let edge = tf_$leg
  meas tran tn_$leg when v($leg)=$&level rise=1 td=$&edge
  let duty_$leg = 100 * (tf_$leg - tr_$leg) / (tn_$leg - tr_$leg)
  if duty_$leg < duty_min_pct
    let duty_min_pct = duty_$leg
  end
  if duty_$leg > duty_max_pct
    let duty_max_pct = duty_$leg
  end
  if pp_$leg < swing_min_v
    let swing_min_v = pp_$leg
  end
  if pp_$leg > swing_max_v
    let swing_max_v = pp_$leg
  end
end
meas tran cm_lane avg v(lip) from=$&tstart to=$&tstop
meas tran cm_divq avg v(ip) from=$&tstart to=$&tstop
meas tran pp_divq_i pp v(ip) from=$&tstart to=$&tstop
meas tran pp_divq_q pp v(qp) from=$&tstart to=$&tstop

* SUPPLY CURRENTS
meas tran i_div avg i(vdiv) from=$&tstart to=$&tstop
meas tran i_bufi avg i(vbufi) from=$&tstart to=$&tstop
meas tran i_bufq avg i(vbufq) from=$&tstart to=$&tstop

* REPORT
echo "f_out_ghz = $&f_out_ghz"
echo "q_lag_deg = $&q_lag_deg"
echo "lag_rise_deg = $&lag_rise_deg"
echo "lag_fall_deg = $&lag_fall_deg"
echo "phase_error_deg = $&phase_error_deg"
echo "duty_i_pct = $&duty_i_pct"
echo "duty_q_pct = $&duty_q_pct"
let duty_lip_pct = duty_lip
let duty_lin_pct = duty_lin
let duty_lqp_pct = duty_lqp
let duty_lqn_pct = duty_lqn
echo "duty_lip_pct = $&duty_lip_pct"
echo "duty_lin_pct = $&duty_lin_pct"
echo "duty_lqp_pct = $&duty_lqp_pct"
echo "duty_lqn_pct = $&duty_lqn_pct"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "swing_lip_v = $&pp_lip"
echo "swing_lin_v = $&pp_lin"
echo "swing_lqp_v = $&pp_lqp"
echo "swing_lqn_v = $&pp_lqn"
echo "swing_min_v = $&swing_min_v"
echo "swing_max_v = $&swing_max_v"
echo "cm_lane_v = $&cm_lane"
echo "cm_divq_v = $&cm_divq"
echo "swing_divq_i_v = $&pp_divq_i"
echo "swing_divq_q_v = $&pp_divq_q"
let idiv_ma = -1000 * i_div
let ibufi_ma = -1000 * i_bufi
let ibufq_ma = -1000 * i_bufq
echo "i_divq_ma = $&idiv_ma"
echo "i_lanebuf_i_ma = $&ibufi_ma"
echo "i_lanebuf_q_ma = $&ibufq_ma"
.endc

.end
