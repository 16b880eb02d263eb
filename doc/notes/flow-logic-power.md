# Flow: the logic's power is six to nine times its budget line

## What failed

The power budget gave the logic 0.5 mW, an estimate made before the logic was synthesised. The first run of
the logic through the stock OpenROAD flow (the flow bench in the CI run of a4067d8) reads 4.72 mW at the typical Liberty corner with 10 % activity on every input, from OpenSTA's
`report_power` on the routed netlist with the flow's parasitics. Added to the analog part's 57.42 mW at typ
(lock bench, same run), the IP draws 62.14 mW against the 60 mW row.

## Cause

Nearly all of it is clocked. The same report with no activity on any input reads 2.79 mW: the clock tree
1.45 mW and the clock pins of the 410 flip-flops 1.34 mW, at 62.5 MHz and 1.2 V. The logic has no clock
gating, and the platform's configuration lists the kit's clock-gate cells (sg13g2_lgcp_1, sg13g2_slgcp_1) as
cells not to use. Of the 410 flip-flops, 161 sit in the register block (128 of them coefficient, target,
lock and override registers that change only on a host write), 99 in the calibration and 48 in the band
search, which are idle once the loop is locked.

## Fix

None made yet. Two ways are open, and the row stays in `signoff/pending` (logic_power and the goal
power_with_logic_mw) until one is taken:

- Gate the clocks of the register block's configuration registers, the calibration and the band search,
  about two thirds of the flip-flops, through the flow's OPENROAD_CLKGATE map. By hand estimate, not
  simulated, that takes about 1.5 mW off the clocked part.
- Win about 2.5 mW back in the lane buffers, which the budget names as the place to do it, while quad_error
  and the duty rows hold.

The 10 % input activity is also pessimistic for a locked loop, whose host port and codes are idle. A power
figure on the workload of the logic bench's locked cases would need a VCD of that run.
