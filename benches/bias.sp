bias block: DAC codes, pump reference, preset voltage and start-up

vvdd vdd 0 pwl(0 {vdd} 24u {vdd} 24.2u {vdd+0.05}) ; 50 mV up at 24 us for the supply rejection
vvddl vddl 0 {vddl}
vdrv vdrv 0 {vddl}

* CONTROL PINS
* Standard-cell buffers on their own 1.2 V supply drive every control pin, so the block's vddl current stays separate.
ven en_in 0 pwl(0 0 1u 0 1.0001u {vddl})
vvb3 vb3_in 0 pwl(0 {vddl} 10u {vddl} 10.0001u 0 15u 0 15.0001u {vddl})
vvb2 vb2_in 0 pwl(0 0 15u 0 15.0001u {vddl})
vvb1 vb1_in 0 pwl(0 0 15u 0 15.0001u {vddl})
vvb0 vb0_in 0 pwl(0 0 12u 0 12.0001u {vddl}) ; one code up at 12 us, as a calibration step
vit3 it3_in 0 pwl(0 {vddl} 10u {vddl} 10.0001u 0 15u 0 15.0001u {vddl})
vit2 it2_in 0 pwl(0 0 15u 0 15.0001u {vddl})
vit1 it1_in 0 pwl(0 0 15u 0 15.0001u {vddl})
vit0 it0_in 0 pwl(0 0 15u 0 15.0001u {vddl})
vquiet quiet_in 0 pwl(0 0 17u 0 17.0001u {vddl} 22.5u {vddl} 22.5001u 0) ; bypass closed until 17 us, as through the calibration, and again from 22.5 us
xben en en_in vdrv 0 sg13g2_buf_1
xbquiet quiet quiet_in vdrv 0 sg13g2_buf_1
xbvb3 vb3 vb3_in vdrv 0 sg13g2_buf_1
xbvb2 vb2 vb2_in vdrv 0 sg13g2_buf_1
xbvb1 vb1 vb1_in vdrv 0 sg13g2_buf_1
xbvb0 vb0 vb0_in vdrv 0 sg13g2_buf_1
xbit3 it3 it3_in vdrv 0 sg13g2_buf_1
xbit2 it2 it2_in vdrv 0 sg13g2_buf_1
xbit1 it1 it1_in vdrv 0 sg13g2_buf_1
xbit0 it0 it0_in vdrv 0 sg13g2_buf_1

xbias vdd 0 vddl en vb3 vb2 vb1 vb0 it3 it2 it1 it0 quiet vbase itail iref vpre vwell bias

* LOADS
* The VCO's tail mirror and pair as drawn in vco_core, collectors on their own supply. The pair's base
* current is the vbase load, and with en low it draws nothing, as in the VCO.
vpair vpair 0 {vdd}
vmt itail itail_m 0
xtail itail_m itail_m 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.16p as=2.32p pd=8.6u ps=17.2u
xtailr1 itail_m filter1 0 rhigh w=0.5u l=36u
xtailr2 filter1 filter2 0 rhigh w=0.5u l=36u
xtailr3 filter2 filter3 0 rhigh w=0.5u l=36u
xtailr4 filter3 filter4 0 rhigh w=0.5u l=36u
xtailr5 filter4 tailgate 0 rhigh w=0.5u l=36u
xtailb itail_m tail_bypass tailgate 0 sg13_lv_nmos w=10u l=0.13u ng=2
xtaili tail_bypass quiet vddl 0 sg13g2_inv_1
xtailc tailgate 0 cap_cmim w=90u l=90u
xmirror tail tailgate 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=48 ad=1.16p as=2.32p pd=8.6u ps=17.2u
xpair1 vpair vbase tail 0 npn13G2 Nx=4
xpair2 vpair vbase tail 0 npn13G2 Nx=4
* estimate of the pump reference diode
vmr iref iref_m 0
xpump iref_m iref_m 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the VCO's varactor ladder, 40 kohm with its five decoupling caps
xladder vwell 0 0 rppd w=0.5u l=78.2u
xladderc vwell 0 cap_cmim w=45u l=45u
* estimate of the preset switch into the 35 pF integrating capacitor
xpreset vpre preset_gate vi 0 sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vpg preset_gate 0 {vdd}
xci vi 0 cap_cmim w=153u l=153u

.control
tran 5n 32u

meas tran vwell_sup_0 avg v(vwell) from=23.5u to=24u
meas tran vwell_sup_1 avg v(vwell) from=31.5u to=32u
meas tran iref_sup_0 avg i(vmr) from=23.5u to=24u
meas tran iref_sup_1 avg i(vmr) from=31.5u to=32u
meas tran itail_sup_0 avg i(vmt) from=23.5u to=24u
meas tran itail_sup_1 avg i(vmt) from=31.5u to=32u
let base_drop = v(vdd) - v(vbase)
meas tran base_sup_0 avg base_drop from=23.5u to=24u
meas tran base_sup_1 avg base_drop from=31.5u to=32u

meas tran ivdd_off avg i(vvdd) from=0.2u to=0.9u
meas tran iref_pin avg i(vmr) from=9u to=10u
meas tran vpre_out avg v(vpre) from=9u to=10u
meas tran vbase_8 avg v(vbase) from=9u to=10u
meas tran itail_8 avg i(vmt) from=9u to=10u
meas tran ivdd avg i(vvdd) from=9u to=10u
meas tran ivddl avg i(vvddl) from=9u to=10u
meas tran vbase_0 avg v(vbase) from=11u to=12u
meas tran vbase_1 avg v(vbase) from=14u to=15u
meas tran itail_0 avg i(vmt) from=14u to=15u
meas tran vbase_15 avg v(vbase) from=16.5u to=17u
meas tran vbase_quiet avg v(vbase) from=21.5u to=22u
meas tran itail_15 avg i(vmt) from=16.5u to=17u
meas tran vwell_8 avg v(vwell) from=9u to=10u
let vwell_error = abs(v(vwell) - vwell_8)
let vwell_band = 0.01 * vwell_8
meas tran vwell_settled when vwell_error=vwell_band cross=last from=1u to=10u
let t_start_vwell = vwell_settled - 1u
meas tran vwell_15 avg v(vwell) from=16.5u to=17u
meas tran vwell_quiet avg v(vwell) from=21.5u to=22u
meas tran vbase_down_02 find v(vbase) at=10.2u
meas tran vbase_down_05 find v(vbase) at=10.5u
meas tran vbase_step_02 find v(vbase) at=12.2u
meas tran vbase_step_05 find v(vbase) at=12.5u
meas tran vbase_up_02 find v(vbase) at=15.2u
meas tran vbase_up_05 find v(vbase) at=15.5u
meas tran itail_up_05 find i(vmt) at=15.5u
meas tran vbase_peak max v(vbase) from=1u to=10u
meas tran itail_peak max i(vmt) from=1u to=10u

let vbase_error = abs(v(vbase) - vbase_8)
let itail_error = abs(i(vmt) - itail_8)
let vbase_band = 0.01 * vbase_8
let itail_band = 0.01 * itail_8
meas tran vbase_settled when vbase_error=vbase_band cross=last from=1u to=10u
meas tran itail_settled when itail_error=itail_band cross=last from=1u to=10u
let t_start_vbase = vbase_settled - 1u
let t_start_itail = itail_settled - 1u
let supply_off = -ivdd_off
let supply_vdd = -ivdd
let supply_vddl = -ivddl

echo "RESULTS"
print iref_pin vpre_out vbase_0 vbase_8 vbase_15 itail_0 itail_8 itail_15
let down_error_02 = vbase_down_02 - vbase_0
let down_error_05 = vbase_down_05 - vbase_0
let step_error_02 = vbase_step_02 - vbase_1
let step_error_05 = vbase_step_05 - vbase_1
let up_error_02 = vbase_up_02 - vbase_15
let up_error_05 = vbase_up_05 - vbase_15
print vbase_1 step_error_02 step_error_05
print vwell_8 vwell_15 t_start_vwell down_error_02 down_error_05 up_error_02 up_error_05 itail_up_05
print supply_vdd supply_vddl supply_off t_start_vbase t_start_itail vbase_peak itail_peak
let vdd_level = v(vdd)[0]
let top_offset = vdd_level - vbase_15
let floor_offset = vdd_level - vbase_0
let code_step_mv = 1000 * (vbase_1 - vbase_0)
let code_step_error_mv = 1000 * abs(step_error_05)
let large_step_error_mv = 1000 * max(abs(down_error_05), abs(up_error_05))
let bypass_step_mv = 1000 * (vbase_quiet - vbase_15)
let well_bypass_step_mv = 1000 * (vwell_quiet - vwell_15)
print top_offset floor_offset code_step_mv code_step_error_mv large_step_error_mv bypass_step_mv well_bypass_step_mv

* SUPPLY REJECTION
* vdd 50 mV up at 24 us with the bypass closed again from 22.5 us, at base-bias and tail code 15
let well_supply_vv = (vwell_sup_1 - vwell_sup_0) / 0.05
let iref_supply_pct = 100 * (iref_sup_1 - iref_sup_0) / iref_sup_0 / 0.05
let itail_supply_pct = 100 * (itail_sup_1 - itail_sup_0) / itail_sup_0 / 0.05
let base_supply_vv = (base_sup_1 - base_sup_0) / 0.05
print well_supply_vv iref_supply_pct itail_supply_pct base_supply_vv
.endc
.end
