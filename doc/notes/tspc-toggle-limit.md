# tspc_div8: toggle limit at the slow corner

The divider is three TSPC divide-by-2 stages of nine transistors, each with an inverter that clocks the next stage. The first stage is sized for 5.1 GHz at the slow corner, and the other two are near minimum size.

In a development run outside the benches, driven by a pulse clock (25 ps edges, full swing), the first stage divides correctly up to 6 GHz at slow, both at 125 C and at -40 C, and fails at 7 GHz. The divider core therefore has margin. The limit of the chain comes from the converter, which must deliver a clock with full swing into about 9 fF of clock gates (see the cml2cmos note).

With cml2cmos driven by a 0.3 V per side CML source behind 440 ohm, the chain divides correctly up to 5.3 GHz at slow at both temperatures and fails at 5.5 GHz (sweep of 4.5, 5.1, 5.3, 5.5, 6 and 7 GHz). The margin over the 5.1 GHz requirement is small. The next step is to trade converter current against the clock load of the first stage.

The same cell divides a 500 MHz CMOS clock at slow and 125 C with a 16 ns output period and 49.7 % duty, so the dynamic nodes hold across the 1 ns and 8 ns phases.
