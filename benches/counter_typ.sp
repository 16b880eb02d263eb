counter: window count, reference monitor and hold
.param tref=2n

* SUPPLY
* vddl ramps at power-up and the run starts from uic, because the static
* latches give the operating point several solutions
vdl vddl 0 pwl(0 0 2n {vddl})

* REFERENCE AND FEEDBACK CLOCKS
* refon stops the reference generator from 1200.25 ns to 1400.25 ns, both times
* inside a low phase, so no runt pulse is made
vrefgen refgen 0 pulse(0 1 0.5n 50p 50p 0.95n {tref})
vrefon refon 0 pwl(0 1 1200.25n 1 1200.26n 0 1400.25n 0 1400.26n 1)
brefs refs 0 v = {vddl} * v(refgen) * v(refon)
rref refs ref 50
vfbgen fbgen 0 pulse(0 1 0.52n 50p 50p 0.95n 2n)
bfbs fbs 0 v = {vddl} * v(fbgen)
rfb fbs fb 50

* CONTROLS FROM THE LOGIC
vclr clra 0 pwl(0 {vddl} 30n {vddl} 30.1n 0)
vstart starta 0 pwl(0 0 61.3n 0 61.4n {vddl} 77.3n {vddl} 77.4n 0)
xbclr clr clra vddl 0 sg13g2_buf_1
xbstart start starta vddl 0 sg13g2_buf_1

* DEVICE UNDER TEST
xdut vddl 0 fb ref start clr q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done refok counter

* LOGIC INPUT LOADS
* each about 3.4 fF, estimate of a flip-flop input and its route
xc9 q9 0 cap_cmim w=1.5u l=1.5u
xc8 q8 0 cap_cmim w=1.5u l=1.5u
xc7 q7 0 cap_cmim w=1.5u l=1.5u
xc6 q6 0 cap_cmim w=1.5u l=1.5u
xc5 q5 0 cap_cmim w=1.5u l=1.5u
xc4 q4 0 cap_cmim w=1.5u l=1.5u
xc3 q3 0 cap_cmim w=1.5u l=1.5u
xc2 q2 0 cap_cmim w=1.5u l=1.5u
xc1 q1 0 cap_cmim w=1.5u l=1.5u
xc0 q0 0 cap_cmim w=1.5u l=1.5u
xcd done 0 cap_cmim w=1.5u l=1.5u
xcr refok 0 cap_cmim w=1.5u l=1.5u

.options method=trap
.control

* FB IN PHASE WITH REF
tran 10p 3.11u 0 10p uic
let half = v(vddl) / 2
let count = (v(q0) gt half) + 2*(v(q1) gt half) + 4*(v(q2) gt half) + 8*(v(q3) gt half) + 16*(v(q4) gt half) + 32*(v(q5) gt half) + 64*(v(q6) gt half) + 128*(v(q7) gt half) + 256*(v(q8) gt half) + 512*(v(q9) gt half)
let doneh = v(done) gt half
let refokh = v(refok) gt half
meas tran count_512 find count at=1.1u
meas tran done_at_1u1 find doneh at=1.1u
meas tran refok_at_1u1 find refokh at=1.1u
meas tran win_start when v(xdut.win)=0.57 rise=1
meas tran win_end when v(xdut.win)=0.57 fall=1 td=100n
meas tran done_rise when v(done)=0.57 rise=1 td=100n
meas tran count_at_done find count when v(done)=0.57 rise=1 td=100n
meas tran refok_fall when v(refok)=0.57 fall=1 td=1.15u
meas tran refok_rise when v(refok)=0.57 rise=1 td=1.4u
meas tran hold_min min count from=1.1u to=3.11u
meas tran hold_max max count from=1.1u to=3.11u
meas tran ivddl_count avg i(vdl) from=200n to=1u
meas tran ivddl_hold avg i(vdl) from=1.5u to=3u
* last ref falling edge before the stop is at 1199.525 ns, first after the restart at 1401.525 ns
let window_cycles = (win_end - win_start) / 2n
let refok_fall_cycles = (refok_fall - 1199.525n) / 2n
let refok_return_cycles = (refok_rise - 1401.525n) / 2n
let done_after_window_ns = (done_rise - win_end) * 1e9
let hold_ns = (3.11u - done_rise) * 1e9
let ivddl_count_ua = -ivddl_count * 1e6
let ivddl_hold_ua = -ivddl_hold * 1e6
echo "count = $&count_512"
echo "done = $&done_at_1u1"
echo "refok = $&refok_at_1u1"
echo "window_cycles = $&window_cycles"
echo "done_after_window_ns = $&done_after_window_ns"
echo "count_at_done = $&count_at_done"
echo "refok_fall_cycles = $&refok_fall_cycles"
echo "refok_return_cycles = $&refok_return_cycles"
echo "hold_ns = $&hold_ns"
echo "hold_count_min = $&hold_min"
echo "hold_count_max = $&hold_max"
echo "ivddl_count_ua = $&ivddl_count_ua"
echo "ivddl_hold_ua = $&ivddl_hold_ua"

* FB AT 511/512 OF REF
alter @vfbgen[pulse] = [ 0 1 0.52n 50p 50p 0.952n 2.003914n ]
tran 10p 1.1u 0 10p uic
let half = v(vddl) / 2
let count = (v(q0) gt half) + 2*(v(q1) gt half) + 4*(v(q2) gt half) + 8*(v(q3) gt half) + 16*(v(q4) gt half) + 32*(v(q5) gt half) + 64*(v(q6) gt half) + 128*(v(q7) gt half) + 256*(v(q8) gt half) + 512*(v(q9) gt half)
meas tran count_511 find count at=1.1u
echo "count_fb511 = $&count_511"

* FB AT 513/512 OF REF
alter @vfbgen[pulse] = [ 0 1 0.52n 50p 50p 0.948n 1.996101n ]
tran 10p 1.1u 0 10p uic
let half = v(vddl) / 2
let count = (v(q0) gt half) + 2*(v(q1) gt half) + 4*(v(q2) gt half) + 8*(v(q3) gt half) + 16*(v(q4) gt half) + 32*(v(q5) gt half) + 64*(v(q6) gt half) + 128*(v(q7) gt half) + 256*(v(q8) gt half) + 512*(v(q9) gt half)
meas tran count_513 find count at=1.1u
echo "count_fb513 = $&count_513"
.endc
.end
