# Layout: band plan of the extracted core

What failed: with the drawn core in the loop's benches (bench `vco`, tail code 5, coil 0.45 nH, the first
bank of 13 fF units), the highest frequency at slow and 125 C was 16.069 GHz, under the 16.4 GHz of
`vco_high`, while the lowest at fast and -40 C was 15.335 GHz, 265 MHz under `vco_low`'s 15.6. No shift of
the whole plan meets both: their ratio was 1.048 against the 1.051 that the two rows need with no margin.
The schematic with the kit's default pre_layout had a ratio of 1.098.

Cause: the drawn wiring adds fixed capacitance that the bank does not switch: about 25 fF on each base and
45 fF on each collector (`doc/blocks/vco.md`, Layout), and the bank's own off-state load grows with its
drawn junctions (the schematic's switch drains were 33.5 um2 against 42.6 um2 drawn). Fixed capacitance
narrows the ratio of the tuning range, which the corners' spread then eats.

Fix, in two steps, each run with `signoff sim` of bench `vco` at the three corners on the working tree:

| step | slow, 125 C: f_high | fast, -40 C: f_low | ratio |
|---|---|---|---|
| extracted core, first bank, coil 0.45 nH | 16.069 GHz | 15.335 GHz | 1.048 |
| bank units and switches 30 % larger (17 fF units), coil 0.42 nH | 16.056 GHz | 15.029 GHz | 1.068 |
| coil 0.396 nH | 16.514 GHz | 15.464 GHz | 1.068 |

The larger bank widened the ratio but also added its off-state load, so the top did not move; the smaller
coil then moved the whole plan up by 2.9 %. The coil is a pi model outside the drawn cell, so its
inductance is a figure of the coil to be drawn, not of this layout. The margins are 114 MHz at the top and
136 MHz at the bottom.

The smaller coil lowers the tank's parallel resistance, so at tail code 5 the amplitude fell from 0.99 to
0.86 V at typ (tank bench, band 6). Code 7 reached 1.00, 0.94 and 1.04 V at typ, slow and fast (hand runs
of the tank deck on the merged netlist), but was too strong at fast (`vco-tail-code-lit.md`), so the tail
stays at code 5.
