# PFD null moved by the slow feedback edge

The whole transistor settling run at typ locked with a residual of -41.5 ps, while the settling run with
the behavioural oscillator and dividers, started the same way, came to -14.3 ps. At the PFD's inputs the
whole deck's fb edge takes 151 ps from 10 to 90 %, and its ref edge 72 ps. In the settling run they take
29 and 39 ps. The TSPC divider drives the PFD, the counter and the route, and the bench aid drives the PFD
alone through 200 ohm. The reference buffer drives the logic divider and the counter in the whole deck,
but only the PFD in the settling deck.

The kit flip-flops of the PFD clock late on a slow edge, so the loop settles with fb's mid-swing crossing
ahead of ref's. We ran `benches/pump_typ.sp` at typ once more with the fb source's rise and fall set to
190 ps (151 ps from 10 to 90 %) instead of 30 ps.

| vc | null offset, 30 ps fb edges | null offset, 190 ps fb ramps |
|---|---|---|
| 0.4 V | -20.7 ps | -60.5 ps |
| 0.9 V | -2.4 ps | -40.9 ps |
| 1.4 V | +27.2 ps | -12.5 ps |

At 0.9 V the slower edge moves the null by -38.5 ps, which accounts for most of the gap between the two
runs. The slower ref edge of the whole deck was not varied. With
the divider's real edge the pump bench would read 60.5 ps at 0.4 V, against the 30 ps of the static phase
error row.

The fix is built. A kit sg13g2_buf_4 on vddl now drives fb from the divider, into the PFD, the counter
and the route. A run of div2, cml2cmos, tspc_div8 and the buffer with the PFD and the counter as loads gives
the following edges at fb (schematic, 8 GHz input):

| corner | 10 to 90 % rise | 90 to 10 % fall |
|---|---|---|
| typ | 62 ps | 45 ps |
| slow | 84 ps | 60 ps |
| fast | 46 ps | 33 ps |

The settling run's bench aid now takes an edge parameter, 62 ps by default, and the pump bench drives fb
with the edge of its corner. The slow run's operating point needed rshunt raised to 1e10 ohm. The aid's sharpness is a parameter of its own, because a brace expression on a
continuation line of its B source was not evaluated in the subcircuit and gave a 5 ps edge.
