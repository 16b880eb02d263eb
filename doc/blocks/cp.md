# cp

The block holds two current-steering pumps on vdd, the proportional pump into vc and the integral pump into
vi with a tenth of the current. Both are built alike, and both steer their up and their down current at the
output, so no standing current reaches vc or vi between the pulses.

- Down: a thin-oxide nMOS source feeds a thin-oxide nMOS pair. The on side sinks from vc through a
  thick-oxide nMOS cascode, the off side from the dump node through an equal cascode.
- Up: a thick-oxide pMOS source feeds a thin-oxide pMOS pair. The on side sources into vc through a
  thick-oxide pMOS cascode, the off side into the dump node through an equal cascode. Both cascode gates
  come from replicas, so the switch drains idle near their loaded level.
- Two current-mode stages, DC coupled, drive the switch gates of both pumps from up, upb, dn and dnb.
- The dump node takes every off current. Up and down dump currents cancel there, and an 8 pF cap_cmim
  soaks up what is left during unequal pulses.
- A replica amplifier compares the dump node with vc and trims the up sources until the two are equal.
  The dump branches are then replicas of the output branches at vc, so the up current into vc follows the
  down current over the window.

| port | direction | level |
|---|---|---|
| vdd, vddl, vss | supply | 1.8 V, 1.2 V, 0 V |
| up, upb, dn, dnb | input | 1.2 V complementary pairs from the PFD |
| iref | input | 20 uA into the pin, sunk by a diode-connected nMOS |
| icp1, icp0 | input | 1.2 V code, scales both pumps |
| en | input | 1.2 V, active high |
| vc, vi | output | proportional and integral pump outputs |

| icp1 icp0 | proportional | integral |
|---|---|---|
| 00 | 100 uA | 10 uA |
| 01 | 150 uA | 15 uA |
| 10 | 200 uA | 20 uA |
| 11 | 250 uA | 25 uA |

The logic resets to code 3 (`doc/notes/loop-pump-code-routes.md`). The results below were taken at code 2; the pump bench now runs the reset code, and at code 3 it read a static phase error of 7.00, 11.96 and 11.61 ps at typ, slow and fast and a spur of -59.99 dBc at slow in the CI run of 5d52788.

## Bias and codes

Each down source is three segments of one unit (1 um / 1 um, a quarter of iref): a base of two quarters of
the full current, icp0 adds a quarter and icp1 adds two. The codes switch the segment gates between the
mirror gate and vss with thin nMOS devices at vddl levels, so they need no level shifter. The nMOS cascode
gates (vcasn) come from a replica diode at the output current density on a 10 kohm rppd carrying 20 uA, so
the down sources keep about 0.2 V across them.

The up sources take their gate (vbp) from a thick pMOS diode at a tenth of the proportional source. A tenth
of the down source, with the same code segments, feeds that diode, so the codes scale the up current as they
scale the down current. The up source is wide (180 um) so that it stays saturated with the 0.2 V that vc at
1.4 V leaves it at slow.

Only en is shifted to vdd, by a thick-oxide cross-coupled shifter. Disabled, the pump turns off its
references and cascodes and pulls vbp to vdd.

## Switch drive

The up stage is a thin nMOS pair on a 1 mA tail with 40 um thick nMOS cascodes (gates at vdd) and 1 kohm
rppd loads. The loads hang from a 100 ohm rppd to vdd, so the off gate rests about 0.1 V above the switch
source and the on gate about 1 V below the off gate. The down stage is a thin pMOS pair on a 0.85 mA tail with 1 kohm loads to
vss. Its common source sits near 1.1 V, so the on device works in triode and the on gate reaches about
0.9 V. The integral switches share the gates of the proportional switches. The up and down switches are
all 8 um (0.8 um integral), so the two stages carry equal gate loads, and each PFD output sees one nMOS and
one pMOS pair gate, the second as a dummy. Both tails mirror iref through diodes of their own (bdl, bun).
The drive draws about 1.9 mA from vdd at typ, about 3.4 mW.

The up cascode gate (vcasp) comes from a thick pMOS diode at the cascode's current density on a 0.3 V rppd
drop below vdd, the mirror image of vcasn. While disabled both tails are off, every up gate sits near vdd
and every down gate at vss, so all switches are off.

The stages hold no state, so an enable edge, a supply ramp or up held at power-up leave no switch on
between pulses. The pump bench runs these three cases at every corner (see the drive note).

## Replica amplifier

The amplifier has a thick nMOS pair and a thick pMOS pair on the dump node and vc, so one of them works
wherever vc lies in the window. Each pair feeds mirrors that sum its current into vbp. vbp is a low-impedance
node, so the trim loop has one pole at the dump node and starts settled from the operating point. By hand
its crossover lies near 40 MHz. It was not simulated as a loop. Every amplifier device is thick oxide, because vc and the dump node can reach either rail.

## Ratings

The thick-oxide cascodes, sources and amplifier hold every thin-oxide device below its rating with vc and vi
at either rail. The rail stress deck forces vc and vi to 0 V and to vdd at fast and 125 C (1.89 V), holds up high
from the operating point, which covers a PFD that powers up set, then turns dn on, then disables the pump,
and reads every thin-oxide device of the block.

| run at fast and 125 C (schematic) | largest thin-oxide terminal pair |
|---|---|
| rail stress deck, `signoff sim` of cpstress | 1.510 V (xbpu, drain to source) |
| stress bench, six pump runs (`benches/stress.py --workers 2`, build/dev/stress) | 1.513 to 1.517 V |
| stress bench, all 28 runs | 1.521 V, in the VCO (run vco_vc0) |

## Results (schematic)

The pump bench holds vc and vi at 0.4, 0.9 and 1.4 V with refbuf (loaded by the logic divider), pfd, cp
(code 2, iref 20 uA) and lf on transistors. ref comes from 50 ohm with 30 ps edges through the reference
buffer, and fb from 200 ohm with the buffered divider's edge at the corner (62, 84 and 46 ps at typ, slow
and fast). The null offset is the lead of ref over fb at the PFD inputs for which the net charge per cycle
into vc and vi is zero. A positive null means ref must lead.

| figure | typ | slow | fast |
|---|---|---|---|
| null offset at vc 0.4 V | +0.6 ps | +7.5 ps | -2.3 ps |
| null offset at vc 0.9 V | -10.5 ps | +1.8 ps | -13.7 ps |
| null offset at vc 1.4 V | -9.1 ps | +5.6 ps | -14.1 ps |
| static phase error (worst), limit 30 ps | 10.5 ps | 7.5 ps | 14.1 ps |
| up and dn widths at zero error | 97.2, 99.9 ps | 129.7, 133.2 ps | 72.6, 74.5 ps |
| quiet current into vc or vi, limit 50 nA | 9.1 nA | 6.8 nA | 3.3 nA |
| ref and fb 10 to 90 % rise at the pfd inputs | 49.4, 49.3 ps | 67.0, 66.8 ps | 36.0, 36.3 ps |
| K_v at 16 GHz, transistor VCO (band 3) | | 662.9 MHz/V | |
| ripple fundamental on vc in lock | | 2.32 mV | |
| reference spur, limit -40 dBc | | -56.3 dBc | |
| bench wall time, 2 workers | 1.8 min | 4.0 min | 1.8 min |

Each column is a run of `benches/pump.py --workers 2` outside signoff with signoff's header and leaf
netlist of the corner (build/dev/f_typ, f_slow and f_fast). `signoff sim` of pump at each corner, with the
bench's command given `--workers 2` for that run only, printed the same figures and judged static_phase,
pump_quiet_current, and at slow pulse_width and ref_spur, met (build/signoff/goulitclock.sim.pump). The fb edge comes from a run of div2, cml2cmos,
tspc_div8 and the fb buffer in the same bench, and ref from refbuf, both through the PFD's equal buffers. The
quiet current is the largest of the start-up cases (see the drive note). These runs were recorded with
commit 584aaf1, when the VCO core was still simulated from its schematic. The bench now takes K_v from the
extracted core, and in the CI run of 3485c6e it read 446 MHz/V at slow and a spur of -60.02 dBc.

| ref lead at the pfd, slow, vc 0.9 V | net charge per cycle |
|---|---|
| -25.6 ps | -12.209 fC |
| -0.5 ps | -2.394 fC |
| +24.5 ps | +10.095 fC |

The charge rises by 392 uA per second of lead from the first point to the second and by 499 uA from the
second to the third, so there is no dead zone.

## Mismatch samples

The bench `pumpmm` runs the same null search at slow with the kit's mismatch models. signoff loads the
mismatch sections of the kit's corner libraries (lv and hv MOS, resistors, capacitors and HBT) and sets
`.option seed` to the sample's number, and the kit's models draw each device's parameters with agauss from
that seed. Every deck of one sample sees the same draw. Each sample first runs the reference buffer and the
divider alone and places fb against the reference edge it measures.

The 20 samples below were run outside signoff, by `benches/pump.py --mismatch --workers 1` with a header
written the same way (mos_ss_mismatch for lv and hv MOS, res_wcs_mismatch, cap_wcs_mismatch,
hbt_wcs_mismatch, seeds 1 to 20, build/dev/mm), two samples at a time.

| figure (slow, 20 samples) | value |
|---|---|
| static phase error, smallest and largest | 3.3 ps (sample 11), 15.5 ps (sample 16) |
| mean and standard deviation | 7.9 ps, 3.9 ps |
| samples above 30 ps | 0 |
| worst vc | 0.4 V in 9 samples, 0.9 V in 6, 1.4 V in 5 |
| wall time a sample, one worker | 1.15 to 1.60 min |

## Crossings

The null search of the pump bench (`--mismatch`, one worker) was run once outside CI at the two crossings
that came closest to the row on the AC-coupled drive, with a header written for each (build/dev/x_NAME,
schematic). The edges are measured in the same run.

| crossing | null at 0.4, 0.9, 1.4 V | static phase error |
|---|---|---|
| ss, wcs passives and HBT, 1.71/1.14 V, -40 C | +3.2, -2.8, +7.5 ps | 7.5 ps |
| ff, bcs passives and HBT, 1.71/1.14 V, 125 C | -1.0, -10.5, -7.7 ps | 10.5 ps |

The AC-coupled drive read 30.2 and 23.0 ps there. The typical transistors with wcs and bcs passives were not
rerun.
