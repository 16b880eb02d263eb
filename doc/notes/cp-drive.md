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
  null at typ was +21 ps on all three vc points. A 150 ohm rppd from vdd to both up loads now lowers their
  common level, so the off gate rests just above the switch source and the crossing lies about 0.65 V
  below vdd, and the switch wells sit at their own source. The null at typ moved to +11 ps and at slow to
  +15 to +22 ps. The down tail was then cut from 1 to 0.85 mA, so the down gates cross at about the same
  overdrive as the up gates, and the slow nulls came to +4.9, -0.7 and +3.1 ps.

## Switch nodes between pulses

The up cascodes now take their gates from a replica, so the switch drains idle near their loaded level
instead of at vc. With no current in the off branch the drain creeps towards the cascode's threshold, and
after each pulse it returns through the cascode with a subthreshold tail of a few uA that falls off as 1/t
(about 2 uA 0.7 ns after the pulse at slow). This charge belongs to the pulse and is counted in the charge
per cycle. The pump bench therefore reads the quiet current 20 ns after the last pulse, where the tails have
died down to a few nA.
