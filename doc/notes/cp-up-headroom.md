# Up current at the top of the window

With the up current switched at the output, the up branch is a thick pMOS source, a thin pMOS switch and a
thick pMOS cascode in series. At slow, vc at 1.4 V leaves the three of them 0.31 V. The first cut of the
steered pump read a null offset of +41.8 ps at 1.4 V against -1.5 ps at 0.4 V on the pump bench at slow.

The dump node stood about 7 mV below vc there. In triode that small difference is worth about 10 % of the
current, so the dump branch balanced while the output branch delivered less. We made three attempts, each
run on the pump bench at slow with vc held at 0.4 and 1.4 V:

| attempt | null at 0.4 V | null at 1.4 V |
|---|---|---|
| trim range raised from 12 to 25 % (amplifier tails 2.5 to 5 uA) | -9.6 ps | +30.8 ps |
| amplifier gain raised (tails 15 uA, wider mirrors so its pair stays saturated at 1.4 V) | -9.6 ps | +29.7 ps |
| up source 48 to 180 um and switch 8 to 12 um, so the source stays saturated at 0.2 V | -22.0 ps | +21.3 ps |

The first two changed little. The amplifier's pMOS diodes had been so narrow that its nMOS pair sat in
triode at 1.4 V, which we fixed, but the loop's gain stays low where the branches are in triode. The third
attempt removed most of the cause. These runs gave fb a 60 ps edge and loaded ref with 10 fF only.

With the buffered divider's measured edge on fb (84 ps at slow) and the logic divider loading ref, the
nulls at slow are -14.2, -7.0 and +33.6 ps at 0.4, 0.9 and 1.4 V, so the row is missed by 4 ps at the top
of the window. The spread over the window is about 48 ps at slow, 39 ps at typ and 34 ps at fast, and it
has a second cause besides headroom. The up output node idles at vc, because the cascode's gate is at vss,
and every pulse first charges it to its loaded level, which lies about 0.2 V above vc at low vc and only a
few tens of mV above it at 1.4 V. That charge reaches vc after the pulse, so the up branch gives more charge
at low vc. At fast this puts the nulls at 0.4 and 0.9 V near -35 ps (run k_fast).

With the up cascode biased from a replica and the DC-coupled drive (see the drive note), the output node
idles near its loaded level, and the nulls at slow are +7.5, +1.8 and +5.6 ps at 0.4, 0.9 and 1.4 V
(build/dev/f_slow, schematic). The spread over the window is 11 ps at slow, 11 ps at typ and 12 ps at fast.
