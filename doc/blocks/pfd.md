# pfd

The PFD is a tri-state detector of transistors on vddl. Each side has a dynamic phase flop with D tied
high. Its precharge node (xu, xd) is charged while the clock input is low, and the output node (qbu, qbd)
falls on the rising clock edge while the precharge node is still high. One nor of both output nodes drives
rst, which discharges both precharge nodes together, and each output node then rises through the pMOS that
the precharge node drives. A weak keeper holds each output node between the edges, so up stays set after
ref falls and stays reset until the next rising edge of ref.

At zero phase error the outputs pulse for 123 and 143 ps at slow, so both pumps turn fully on in every cycle
and there is no dead zone. The kit flip-flops of the first cut needed about 450 ps at typ for the same
reset.

| port | direction | level |
|---|---|---|
| vddl, vss | supply | 1.2 V, 0 V |
| ref, fb | input | vddl CMOS, rising edges compared |
| up, upb | output | up asserted while ref is ahead, complementary, to the pump's up drive stage |
| dn, dnb | output | dn asserted while fb is ahead, complementary, to the pump's down drive stage |
| clr | input | 1.2 V, active high, clears outwin |
| outwin | output | sticky out-of-window flag |

## Outputs

Each output pair comes from the flop's output node alone. The true output goes through an inv_8, an inv_4
and an inv_8, and the complement through the same first inverter, a pass gate that is always on, and an
inv_8, so the two cross together (see the output skew note). Every output drives the same load in the pump,
one gate of the up drive's nMOS pair and one of the down drive's pMOS pair, the unused one of each as a
dummy. In `pll`, ref and fb reach the PFD through two equal sg13g2_buf_2 cells with equal wire estimates
(refp, fbp), and the logic divider and the counter take their clocks from two further buf_2 cells.

## Reset

The nor's pull-up is built as two series pairs in opposite order. With a single pair the pulses ended about
15 ps sooner when up was set first than when dn was, which put a step into the charge at zero error. The
charge per cycle still rises faster than the pump current through zero error, because the later flop's
pulse shortens while both output nodes are still falling (see the reset gain note).

## Out-of-window flag

A flop per side samples its output on a copy delayed by one dlygate4sd3 and one dlygate4sd1. Its D input
is an or2 of the output and its own Q, so it stays set until clr. outwin is the or2 of both sides. The delay
is counted from the new 130 ps pulse.

| ref lead at the pfd | outwin, typ |
|---|---|
| +250 ps | clear |
| +300 ps | set |
| -200 ps | clear |
| -250 ps | set |

These come from a run of the PFD alone at typ (schematic, ref through 50 ohm, fb through 200 ohm with 50 ps
edges, output loads of 130 fF and 10 fF). In the same run a start at -300 ps settled into 1.7 ns up pulses,
the other order of the same edges, and the flag was not set by the end of the run. That case was not traced.

## Results (schematic)

From the pump bench (build/dev/f_typ, f_slow and f_fast), vc held at 0.9 V, widths at the PFD outputs at
mid swing, interpolated to zero phase error at the PFD inputs. With equal loads on the four outputs the up and
dn widths lie within 4 ps of each other, against 14 to 20 ps with the pump's former coupling capacitors on up.

| figure | typ | slow | fast |
|---|---|---|---|
| up width at zero error | 97.2 ps | 129.7 ps | 72.6 ps |
| dn width at zero error | 99.9 ps | 133.2 ps | 74.5 ps |
| charge gain through zero error | | 392 to 499 uA | |

The slow widths are the project's own row (100 to 150 ps).
