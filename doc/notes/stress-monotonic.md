# Stress: rated peaks that turn back inside the code grid

What failed: the project row stress_monotonic asks that no rated peak turn back by more than 5 mV along a
line of the stress bench's 4 by 4 grid of base-bias and tail codes (0, 5, 10 and 15; band 0, vc 0.9 V,
fast, 125 C), so that the grid's corners bound every code pair that the logic and the overrides reach. In
the clean-clone CI runs of 4411f5d and 2657ea6 two peaks turn back:

| peak | line | codes 0, 5, 10, 15 | turn | rating |
|---|---|---|---|---|
| reverse emitter-base of the pair | vb at tail code 5 | 0.298, 0.309, 0.295, 0.257 V | 11 mV | 1.0 V |
| thin-oxide MOS terminal pair | tail code at vb 15 | 1.280, 1.311, 1.313, 1.299 V | 14 mV | 1.65 V |

Cause, as read from the runs: near the LiT limit the swing stops growing with the base bias, because the
pair's collector-base junction begins to conduct, while the emitters keep rising with vbase, so the
reverse emitter-base peak first rises and then falls along vb. The thin-oxide peak at vb 15 behaves the
same way along the tail code. A maximum inside the grid is then the circuit's behaviour, not a fault of
the bench.

The rating rows judge the largest peak over the whole grid (0.745 V reverse emitter-base at vb 0, tail
15; 1.514 V thin-oxide in the pump runs), both far under their ratings, but the grid alone does not show
how high a peak rises between its codes.

No attempt has been made yet. The next step is a longer sweep as a make target, every code along the
two lines that turn, recorded with its largest peak against the rating.
