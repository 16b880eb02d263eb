# DC-coupled drive of the pump switches

The up and down switches of both pumps are now driven by two current-mode stages, one for up and one for
down, and the coupling capacitors and the restore pair are gone. Every switch gate is a resistor load of a
steered tail, so its level follows up, upb, dn and dnb at every instant, and no gate holds a state on
charge. The integral switches share the gates of the proportional switches, because each integral branch
is a tenth-scale copy with its sources at the same level.

The first cut followed the plan literally and failed in four ways, each found on the schematic with
`build/dev/drive.sp` (a pump with vc and vi held and inverters in front) or the pump bench at one corner.

- The down stage had thick pMOS cascodes with their gates at vss. The thick pMOS is so weak that its
  cascode carried 0.39 mA instead of 1 mA at typ, the tail went into triode and the common source rose to
  1.72 V, which turned the off side of the pair on. The down stage needs no cascode, because none of its
  nodes rises above about 1.3 V, so it was removed.
- The up stage's thick nMOS cascodes of 10 um dropped 0.79 V at slow and 125 C, which left the tail in
  triode and the swing at 0.75 V. They are 40 um now, and the swing is 1.0 to 1.1 V at all three corners.
- The up tail hung on iref, and with the down tail's diode it added about 2 pF there. iref then took
  40 ns to rise after an enable edge, and together with the 30 by 30 um cascode capacitors the pump was
  still settling 150 ns after the edge (43 fC instead of 68 fC for a 300 ps lead at typ). Both tails now
  hang on diodes of their own, and the two cascode capacitors are 15 by 15 um.
- With the up loads at vdd the up gates cross 0.53 V below vdd, where the thin pMOS switches carry
  almost nothing, so the up source stalled for a few ps at each edge and the up branch lost charge. The
  null at typ was +21 ps on all three vc points. A common rppd from vdd to both up loads now lowers their
  level, so the off gate rests just above the switch source and the gates cross where both switches
  conduct, and the switch wells sit at their own source. With 100 ohm the null at typ moved to +11 ps.
  With 150 ohm the slow nulls were +15, +15 and +22 ps. The down tail was then cut from 1 to 0.85 mA, so
  the down gates cross at about the same overdrive as the up gates, and the slow nulls came to +4.9,
  -0.7 and +3.1 ps. The common resistor went back to 100 ohm for more margin on the off switches at slow
  (see below), and the slow nulls are +7.5, +1.8 and +5.6 ps with it.
- The rail stress deck at fast and 125 C then read 1.89 V on the dummy pMOS gates of up and upb, whose
  wells were at vdd, and, with the wells at vddl, 1.658 V from gate to drain of the up pair device that
  is off, whose drain crept to within a subthreshold drop of vdd behind its cascode. The dummy wells are
  at vddl, and a 100 kohm rhigh bleed from each cascode source to vss holds it about 0.5 V lower. The
  deck now reads 1.510 V.

## Switch nodes between pulses

The up cascodes now take their gates from a replica, so the switch drains idle near their loaded level
instead of at vc. With no current in the off branch the drain creeps towards the cascode's threshold, and
after each pulse it returns through the cascode with a subthreshold tail of a few uA that falls off as 1/t
(about 2 uA 0.7 ns after the pulse at slow). This charge belongs to the pulse and is counted in the charge
per cycle. The pump bench therefore reads the quiet current 20 ns after the last pulse, where the tails have
died down to a few nA.

The first quiet window before the pulses ended 150 ns after the start, and at slow it read 164 nA in the
supply-ramp case. A 600 ns run of that deck showed the dump node still rising from 0.46 to 0.9 V until about
150 ns, while the trim loop slewed it, and the current into vc fell to 0.1 nA by 200 ns. A drop of 0.1 V
instead of 0.15 V in the up loads' common resistor, which gives the off switches more margin, did not
change it (176 nA). We take it to be the replica amplifier's input capacitance at vc moving with the
tail nodes while the dump node slews, which was not traced further. The pulses now start at 250 ns, and the
window before them reads 1.6 nA at slow. A stuck switch would still show there, in the zero-error cycles
(each under 30 fC) and in the window after the pulses.

The drive draws 1.94 mA more from vdd than the AC-coupled pump at typ (2.27 against 0.34 mA for the whole
block, operating point with the PFD idle), 3.5 mW.
