# Layout: tank wiring load

The first VCO core layout oscillated at 14.442 GHz at typ in band 7 with vc at 0.9 V, against 16.054 GHz
for the schematic in the same bench (bench `tank` of the analog configuration, extracted on commit
9069dc9). The extraction put 112, 97, 81 and 64 fF on tp, tn, cp and cn. The rows then ran bias, bank,
varactors, coupling caps and pair from the bottom, so tp needed three channels and cp two, joined by
TopMetal2 spines at the edge of the block, and each bank unit's top plate climbed about 80 um of Metal4
past the bank's tall resistors. The tracks were also 1.5 um Metal3 beside vss and the bank's gate lines.

We reordered the rows (bank resistors, bank, pair, coupling caps, varactors, bias) so that tp and tn need
only the channel between the bank and the pair, and cp and cn only the one between the pair and the caps.
The coupling caps' top plates now leave downwards. The bank resistors moved to their own row, and the
switch gates and drivers to the channel under the bank. Last, the tank tracks moved to 2 um TopMetal2.

| step | tp / tn (fF) | cp / cn (fF) | f at typ (GHz) |
|---|---|---|---|
| first layout (9069dc9) | 112 / 97 | 81 / 64 | 14.442 |
| rows reordered (not committed alone) | 50 / 45 | 43 / 46 | not run |
| bank resistors in their own row (260892c) | 33 / 29 | 43 / 46 | 15.736 |
| tank tracks on TopMetal2, gates out of the tank channel (33d234e) | 29.7 / 29.0 | 45.4 / 45.9 | 15.762 |
| tank tracks on 1 um Metal3 with 2.2 um clearance, Cc beside its base, bank units raised (4dd3850) | 24.1 / 24.4 | 45.8 / 45.3 | 15.859 |
| tp and tn at one height (49611eb) | 24.5 / 24.4 | 45.8 / 45.3 | 15.851 |

The net loads are sums of the capacitors on each net in the netlist of `signoff extract`. The frequencies
of the last three steps are from `signoff run` (on 243260f for the third, whose layout script equals
33d234e's), the others from `signoff sim` of bench `tank` at typ on the layout of that step.

TopMetal2 saved little, because the fringe to the substrate, which is nearly the same on Metal3 and
TopMetal2, outweighs the area term on a 2 um track, and every stub then needed a TopMetal1 landing of 1.9
um. Hand runs of the schematic deck with 10 fF added a side showed that the bases move the frequency
about six times as much per femtofarad as the collectors, so the crossing at Cc was moved from the base
tracks to the collector tracks.

A trial that set the pair innermost in its row, with Cc and Cd outside it and each bank unit's tab at its
inner edge, left tp at 24.4 fF and added about 3 fF to each collector net in `signoff extract`, so it was
taken back.
