pkdet: detected amplitude, settling and threshold decisions

* SUPPLIES
vd vdd 0 {vdd}
vdl vddl 0 {vddl}

* LOGIC CLOCK
vclk clks 0 pulse(0 {vddl} 1n 100p 100p 7.9n 16n)
rclk clks clk 200

* TANK
* Each base is driven through 250 ohm, the tank resistance at resonance seen
* from one base (estimate). Amplitudes are differential peak.
vp1 sp1 0 dc 1.3 ac 1 sin(1.3 0.15 16g)
vn1 sn1 0 dc 1.3 sin(1.3 -0.15 16g)
rp1 sp1 tp1 250
rn1 sn1 tn1 250
vp2 sp2 0 dc 1.3 sin(1.3 0.3 16g)
vn2 sn2 0 dc 1.3 sin(1.3 -0.3 16g)
rp2 sp2 tp2 250
rn2 sn2 tn2 250
vp3 sp3 0 dc 1.3 sin(1.3 0.5 16g)
vn3 sn3 0 dc 1.3 sin(1.3 -0.5 16g)
rp3 sp3 tp3 250
rn3 sn3 tn3 250
vp4 sp4 0 dc 1.3 sin(1.3 0.7 16g)
vn4 sn4 0 dc 1.3 sin(1.3 -0.7 16g)
rp4 sp4 tp4 250
rn4 sn4 tn4 250

* THRESHOLD CODES
* Code 16 while the detector settles, then one code a logic cycle from
* 289.3 ns, changed 0.3 ns after the clock edge like a flip-flop output
vt14 tc14 0 pwl(0 1 289.3n 1 289.4n 0)
bt14 thr14 0 v = {vddl} * v(tc14)
vt13 tc13 0 pwl(0 0)
bt13 thr13 0 v = {vddl} * v(tc13)
vt12 tc12 0 pwl(0 0 337.3n 0 337.4n 1)
bt12 thr12 0 v = {vddl} * v(tc12)
vt11 tc11 0 pwl(0 0 305.3n 0 305.4n 1 337.3n 1 337.4n 0)
bt11 thr11 0 v = {vddl} * v(tc11)
vt10 tc10 0 pwl(0 0 289.3n 0 289.4n 1 305.3n 1 305.4n 0 321.3n 0 321.4n 1 337.3n 1 337.4n 0)
bt10 thr10 0 v = {vddl} * v(tc10)
vt24 tc24 0 pwl(0 1 289.3n 1 289.4n 0)
bt24 thr24 0 v = {vddl} * v(tc24)
vt23 tc23 0 pwl(0 0 289.3n 0 289.4n 1)
bt23 thr23 0 v = {vddl} * v(tc23)
vt22 tc22 0 pwl(0 0)
bt22 thr22 0 v = {vddl} * v(tc22)
vt21 tc21 0 pwl(0 0 321.3n 0 321.4n 1)
bt21 thr21 0 v = {vddl} * v(tc21)
vt20 tc20 0 pwl(0 0 305.3n 0 305.4n 1 321.3n 1 321.4n 0 337.3n 0 337.4n 1)
bt20 thr20 0 v = {vddl} * v(tc20)
vt34 tc34 0 pwl(0 1)
bt34 thr34 0 v = {vddl} * v(tc34)
vt33 tc33 0 pwl(0 0)
bt33 thr33 0 v = {vddl} * v(tc33)
vt32 tc32 0 pwl(0 0 321.3n 0 321.4n 1)
bt32 thr32 0 v = {vddl} * v(tc32)
vt31 tc31 0 pwl(0 0 289.3n 0 289.4n 1 321.3n 1 321.4n 0)
bt31 thr31 0 v = {vddl} * v(tc31)
vt30 tc30 0 pwl(0 0 305.3n 0 305.4n 1 321.3n 1 321.4n 0 337.3n 0 337.4n 1)
bt30 thr30 0 v = {vddl} * v(tc30)
vt44 tc44 0 pwl(0 1)
bt44 thr44 0 v = {vddl} * v(tc44)
vt43 tc43 0 pwl(0 0 289.3n 0 289.4n 1)
bt43 thr43 0 v = {vddl} * v(tc43)
vt42 tc42 0 pwl(0 0 289.3n 0 289.4n 1)
bt42 thr42 0 v = {vddl} * v(tc42)
vt41 tc41 0 pwl(0 0 321.3n 0 321.4n 1)
bt41 thr41 0 v = {vddl} * v(tc41)
vt40 tc40 0 pwl(0 0 305.3n 0 305.4n 1 321.3n 1 321.4n 0 337.3n 0 337.4n 1)
bt40 thr40 0 v = {vddl} * v(tc40)

* DEVICES UNDER TEST
x1 vdd 0 vddl tp1 tn1 thr14 thr13 thr12 thr11 thr10 clk cmp1 pkdet
xc1 cmp1 0 cap_cmim w=1.5u l=1.5u ; 3.4 fF, estimate of a logic input
x2 vdd 0 vddl tp2 tn2 thr24 thr23 thr22 thr21 thr20 clk cmp2 pkdet
xc2 cmp2 0 cap_cmim w=1.5u l=1.5u ; 3.4 fF, estimate of a logic input
x3 vdd 0 vddl tp3 tn3 thr34 thr33 thr32 thr31 thr30 clk cmp3 pkdet
xc3 cmp3 0 cap_cmim w=1.5u l=1.5u ; 3.4 fF, estimate of a logic input
x4 vdd 0 vddl tp4 tn4 thr44 thr43 thr42 thr41 thr40 clk cmp4 pkdet
xc4 cmp4 0 cap_cmim w=1.5u l=1.5u ; 3.4 fF, estimate of a logic input

.options method=trap
.control

* INPUT CAPACITANCE AT 16 GHZ
ac lin 1 16g 16g
let yin = -i(vp1) / v(tp1)
let cin_ff = imag(yin) / (2 * pi * 16e9) * 1e15
let rin_kohm = 1 / real(yin) / 1000
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"

* SETTLING AND DECISIONS
* A code is judged on the clock edge 16 ns after it is set and read 8 ns later.
tran 1.25p 380n 0 1.25p
let half = v(vddl) / 2
let filt1 = v(x1.pf) - v(x1.df)
let out1 = v(x1.pb) - v(x1.db)
meas tran filt1_end avg filt1 from=290n to=300n
meas tran out1_end avg out1 from=290n to=300n
let mark1 = filt1_end - 5m
meas tran settle1 when filt1=mark1 rise=1
meas tran pin1 max v(tp1) from=280n to=300n
let cmph1 = v(cmp1) gt half
let filt2 = v(x2.pf) - v(x2.df)
let out2 = v(x2.pb) - v(x2.db)
meas tran filt2_end avg filt2 from=290n to=300n
meas tran out2_end avg out2 from=290n to=300n
let mark2 = filt2_end - 5m
meas tran settle2 when filt2=mark2 rise=1
meas tran pin2 max v(tp2) from=280n to=300n
let cmph2 = v(cmp2) gt half
let filt3 = v(x3.pf) - v(x3.df)
let out3 = v(x3.pb) - v(x3.db)
meas tran filt3_end avg filt3 from=290n to=300n
meas tran out3_end avg out3 from=290n to=300n
let mark3 = filt3_end - 5m
meas tran settle3 when filt3=mark3 rise=1
meas tran pin3 max v(tp3) from=280n to=300n
let cmph3 = v(cmp3) gt half
let filt4 = v(x4.pf) - v(x4.df)
let out4 = v(x4.pb) - v(x4.db)
meas tran filt4_end avg filt4 from=290n to=300n
meas tran out4_end avg out4 from=290n to=300n
let mark4 = filt4_end - 5m
meas tran settle4 when filt4=mark4 rise=1
meas tran pin4 max v(tp4) from=280n to=300n
let cmph4 = v(cmp4) gt half

* AMPLITUDE 0.3 V
let pin_amp = (pin1 - 1.3) * 2
let out_mv = out1_end * 1000
let filt_mv = filt1_end * 1000
let settle_ns = settle1 * 1e9
echo "amp_0v3_pin_diff_peak = $&pin_amp"
echo "amp_0v3_out_mv = $&out_mv"
echo "amp_0v3_filter_mv = $&filt_mv"
echo "amp_0v3_settle_ns = $&settle_ns"
meas tran c1_1 find cmph1 at=313n
echo "amp_0v3_cmp_code1 = $&c1_1"
meas tran c1_2 find cmph1 at=329n
echo "amp_0v3_cmp_code2 = $&c1_2"
meas tran c1_3 find cmph1 at=345n
echo "amp_0v3_cmp_code3 = $&c1_3"
meas tran c1_4 find cmph1 at=361n
echo "amp_0v3_cmp_code4 = $&c1_4"

* AMPLITUDE 0.6 V
let pin_amp = (pin2 - 1.3) * 2
let out_mv = out2_end * 1000
let filt_mv = filt2_end * 1000
let settle_ns = settle2 * 1e9
echo "amp_0v6_pin_diff_peak = $&pin_amp"
echo "amp_0v6_out_mv = $&out_mv"
echo "amp_0v6_filter_mv = $&filt_mv"
echo "amp_0v6_settle_ns = $&settle_ns"
meas tran c2_8 find cmph2 at=313n
echo "amp_0v6_cmp_code8 = $&c2_8"
meas tran c2_9 find cmph2 at=329n
echo "amp_0v6_cmp_code9 = $&c2_9"
meas tran c2_10 find cmph2 at=345n
echo "amp_0v6_cmp_code10 = $&c2_10"
meas tran c2_11 find cmph2 at=361n
echo "amp_0v6_cmp_code11 = $&c2_11"

* AMPLITUDE 1 V
let pin_amp = (pin3 - 1.3) * 2
let out_mv = out3_end * 1000
let filt_mv = filt3_end * 1000
let settle_ns = settle3 * 1e9
echo "amp_1_pin_diff_peak = $&pin_amp"
echo "amp_1_out_mv = $&out_mv"
echo "amp_1_filter_mv = $&filt_mv"
echo "amp_1_settle_ns = $&settle_ns"
meas tran c3_18 find cmph3 at=313n
echo "amp_1_cmp_code18 = $&c3_18"
meas tran c3_19 find cmph3 at=329n
echo "amp_1_cmp_code19 = $&c3_19"
meas tran c3_20 find cmph3 at=345n
echo "amp_1_cmp_code20 = $&c3_20"
meas tran c3_21 find cmph3 at=361n
echo "amp_1_cmp_code21 = $&c3_21"

* AMPLITUDE 1.4 V
let pin_amp = (pin4 - 1.3) * 2
let out_mv = out4_end * 1000
let filt_mv = filt4_end * 1000
let settle_ns = settle4 * 1e9
echo "amp_1v4_pin_diff_peak = $&pin_amp"
echo "amp_1v4_out_mv = $&out_mv"
echo "amp_1v4_filter_mv = $&filt_mv"
echo "amp_1v4_settle_ns = $&settle_ns"
meas tran c4_28 find cmph4 at=313n
echo "amp_1v4_cmp_code28 = $&c4_28"
meas tran c4_29 find cmph4 at=329n
echo "amp_1v4_cmp_code29 = $&c4_29"
meas tran c4_30 find cmph4 at=345n
echo "amp_1v4_cmp_code30 = $&c4_30"
meas tran c4_31 find cmph4 at=361n
echo "amp_1v4_cmp_code31 = $&c4_31"

* SUPPLY CURRENT, ONE BLOCK
meas tran idd avg i(vd) from=250n to=380n
meas tran iddl avg i(vdl) from=250n to=380n
let idd_ua = -idd / 4 * 1e6
let iddl_ua = -iddl / 4 * 1e6
echo "ivdd_ua = $&idd_ua"
echo "ivddl_ua = $&iddl_ua"
.endc
.end
