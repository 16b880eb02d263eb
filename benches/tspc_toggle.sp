toggle limit of cml2cmos and the first tspc_div8 stage

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* CLOCK SOURCE
* CML output of the divide-by-2 at its slow-corner swing, 0.3 V per side behind its
* 440 ohm collector load
.param fin=5.1e9
vclk_p clk_p 0 sin(1.6 0.15 {fin} 0 0 0)
vclk_n clk_n 0 sin(1.6 0.15 {fin} 0 0 180)
rsource_p clk_p ip 440
rsource_n clk_n in 440

* CHAIN
xconv vdd vddl 0 ip in ck cml2cmos
xtspc vddl 0 ck out tspc_div8
cfb out 0 10f ; estimate, fb pins of the PFD and counter

* REFERENCE CHAIN CASE
* The same divider on a 500 MHz CMOS clock, as the reference buffer drives it, with 60 ps edges
vref refx 0 pulse(0 {vddl} 0 60p 60p 940p 2n)
rref refx ref 200
xtspc_ref vddl 0 ref out_ref tspc_div8
cfb_ref out_ref 0 10f ; estimate, logic clock load

.options method=trap
.control
set fins = ( 4.5e9 5.1e9 5.3e9 5.5e9 6e9 7e9 )
let f_max = 0
let broken = 0
foreach f $fins
  alterparam fin = $f
  reset
  let period = 1/$f
  let tstep = period/50
  let tstart = 8n
  let tstop = tstart + 160*period
  tran $&tstep $&tstop 0 $&tstep

  * Count rising edges after tstart on the differential input and on out.
  let in_high = (v(ip) - v(in)) gt 0
  let out_high = v(out) gt 0.6
  let late = time gt tstart
  let n1 = length(late) - 1
  let n2 = n1 - 1
  let in_rise = ((in_high[1,$&n1] - in_high[0,$&n2]) gt 0.5) * late[1,$&n1]
  let out_rise = ((out_high[1,$&n1] - out_high[0,$&n2]) gt 0.5) * late[1,$&n1]
  let in_edges = mean(in_rise) * length(in_rise)
  let out_edges = mean(out_rise) * length(out_rise)

  * Every out period must be eight input periods.
  let period_min = 1
  let period_max = 0
  let k = 1
  while k <= out_edges
    meas tran t_edge when v(out)=0.6 rise=$&k from=$&tstart
    if k > 1
      let gap = t_edge - t_prev
      if gap < period_min
        let period_min = gap
      end
      if gap > period_max
        let period_max = gap
      end
    end
    let t_prev = t_edge
    let k = k + 1
  end
  let ratio_min = period_min / period
  let ratio_max = period_max / period
  let divides = (abs(in_edges - 8*out_edges) le 8) * (abs(ratio_min - 8) lt 0.5) * (abs(ratio_max - 8) lt 0.5) * (out_edges ge 10)
  echo "case fin = $f"
  print in_edges out_edges ratio_min ratio_max divides
  if divides > 0.5
    if broken < 0.5
      let f_max = $f
    end
  else
    let broken = 1
  end
end
print f_max

* REFERENCE CHAIN RUN
* 70 ns holds four logic-clock periods, each with 8 ns halves on the last stage.
alterparam fin = 4.5e9
reset
let tstep = 1/4.5e9/50
tran $&tstep 70n 0 $&tstep
let ref_high = v(out_ref) gt 0.6
let n1 = length(ref_high) - 1
let n2 = n1 - 1
let ref_rise = (ref_high[1,$&n1] - ref_high[0,$&n2]) gt 0.5
let ref_out_edges = mean(ref_rise) * length(ref_rise)
meas tran t_ref1 when v(out_ref)=0.6 rise=2
meas tran t_ref2 when v(out_ref)=0.6 rise=3
meas tran t_ref_fall when v(out_ref)=0.6 fall=1 from=t_ref1
let ref_out_period = t_ref2 - t_ref1
let ref_duty = (t_ref_fall - t_ref1) / ref_out_period * 100
print ref_out_edges ref_out_period ref_duty
.endc
.end
