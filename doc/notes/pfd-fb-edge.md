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

Fix, not built yet: drive fb into the PFD and the counter through a kit buffer sized for an edge near the
reference's, and give the pump bench and the settling run's bench aid the divider's measured edge at
each corner, as they already take its delay.
