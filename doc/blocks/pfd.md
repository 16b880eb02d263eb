# pfd

The PFD is made of kit standard cells on vddl. Two sg13g2_dfrbp_1 with D tied high (tiehi) are clocked by
ref and fb. A nand2 and a buf_1 reset both flops about 120 ps after both are set. The flop's own
reset-to-Q delay is about 300 ps, so both outputs pulse for about 450 ps at zero phase error and there is
no dead zone.

| port | direction | level |
|---|---|---|
| vddl, vss | supply | 1.2 V, 0 V |
| ref, fb | input | vddl CMOS, rising edges compared |
| up, upb | output | up asserted while ref is ahead, complementary, to the pump steering gates |
| dn, dnb | output | dn asserted while fb is ahead, complementary |
| clr | input | 1.2 V, active high, clears outwin |
| outwin | output | sticky out-of-window flag |

## Outputs

Each output pair comes from Q alone. The true output goes through two inverters, and the complement
through a pass gate (always on) and one inverter, so the two cross within 15 ps. The dn pair is held back
by two buf_1 (about 130 ps) to line the dn current up with the up current, which reaches vc through the
pump's pMOS mirror. This lowers the ripple on vc and does not change the pulse widths.

## Out-of-window flag

A flop per side samples the phase flop's output on a copy of it delayed by two dlygate4sd3 and one
dlygate4sd1. Its D input is an or2 of the phase flop's output and its own Q, so it stays set until clr.
outwin is the or2 of both sides. In a PFD-only run at typ, with both clocks from 50 ohm, the flag stayed
clear at 250 ps of ref ahead of fb and set at 350 ps. With fb leading it already set at 250 ps, because the dn
pulses come out about 60 ps wider than the up pulses at the same error. We have not traced that yet.

## Results (typ, schematic)

| figure | value | bench |
|---|---|---|
| up and dn widths at zero phase error | 447 ps, 456 ps | pump_typ |
| outwin at 50 ps of error | 0 V | pump_typ |
| outwin at 500 ps of error | 1.2 V | pump_typ |
| outwin 0.8 ns after clr rises | 0 V | pump_typ |
| vddl current at lock | 0.32 mA | pump_typ |
