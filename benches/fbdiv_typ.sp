feedback divider chain div2, cml2cmos and tspc_div8 at 8 and 8.2 GHz

* SUPPLIES
* Each block has its own zero-volt source so its current can be read.
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vsense_div2 vdd vdd_div2 0
vsense_conv vdd vdd_conv 0
vsense_convl vddl vddl_conv 0
vsense_tspc vddl vddl_tspc 0

* CLOCK SOURCE
* Quadrature divider I output as a Thevenin source, 0.35 V per side open circuit.
.param fin=8e9
vclk_p clk_p 0 sin(1.6 0.175 {fin} 0 0 0)
vclk_n clk_n 0 sin(1.6 0.175 {fin} 0 0 180)
rsource_p clk_p ip 300
rsource_n clk_n in 300

* CHAIN
xdiv2 vdd_div2 0 ip in op on div2
xconv vdd_conv vddl_conv 0 op on ck cml2cmos
xtspc vddl_tspc 0 ck out tspc_div8

* FB LOADS
* PFD flip-flop clock pin plus 5 fF for the counter input and wire (estimate)
xpfd_load nq nqb out vddl rst_b vddl 0 sg13g2_dfrbp_1
rpfd_reset vddl rst_b 1k
cwire out 0 5f ; estimate, counter fb pin and route

.options method=trap
.control
set fins = ( 8e9 8.2e9 )
foreach f $fins
  alterparam fin = $f
  reset
  let period = 1/$f
  let tstep = period/50
  tran $&tstep 22n 0 $&tstep
  echo "case fin = $f"

  meas tran t_first when v(out)=0.6 rise=3
  meas tran t_last when v(out)=0.6 rise=7
  let fout = 4/(t_last-t_first)
  let ratio = $f/fout
  print fout ratio
  meas tran t_fall when v(out)=0.6 fall=1 from=t_first
  let duty = (t_fall-t_first)/(t_last-t_first)*4*100
  print duty

  meas tran i_div2 avg i(vsense_div2) from=t_first to=t_last
  meas tran i_conv_vdd avg i(vsense_conv) from=t_first to=t_last
  meas tran i_conv_vddl avg i(vsense_convl) from=t_first to=t_last
  meas tran i_tspc avg i(vsense_tspc) from=t_first to=t_last

  * Trace the out edge back one stage at a time, since the whole chain can be slower
  * than one period of its input.
  meas tran t_qo when v(xtspc.qo)=0.6 fall=last from=0 to=t_last
  meas tran t_q2 when v(xtspc.q_2)=0.6 rise=last from=0 to=t_qo
  meas tran t_q1 when v(xtspc.q_1)=0.6 rise=last from=0 to=t_q2
  meas tran t_ck when v(ck)=0.6 rise=last from=0 to=t_q1
  meas tran t_div when v(op)=v(on) rise=last from=0 to=t_ck
  meas tran t_in when v(ip)=v(in) fall=last from=0 to=t_div
  let delay_div2 = t_div - t_in
  let delay_conv = t_ck - t_div
  let delay_tspc = t_last - t_ck
  let delay_total = t_last - t_in
  print delay_div2 delay_conv delay_tspc delay_total
end
.endc
.end
