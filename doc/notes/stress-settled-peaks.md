# Stress bench: ratings read on the settled peak

The stress bench reads each rating as the worst device's peak over a transient run, and every run now
lasts until that peak has settled. For each figure of a run, the rated peak is the largest value that any
device reaches over a span of the run. A run has settled when the peak over its last span rises less than
2 mV above the peak over the span before. The figure itself stays the peak of the whole run, so a peak
that falls (the start-up overshoot of the pair's mean V_CE, or the slow fall of the varactor well devices'
thick-oxide voltage) is already held by the figure and does not keep the run open.

| runs | span | peak taken over | length | rule met from |
|---|---|---|---|---|
| 16 base codes, tail 15, vc 0.9 V | 2 ns | the span | 23 to 58 ns | 18.4 to 47.8 ns |
| vc at 0 V and at vdd, codes 15 | 2 ns | the span | 33 ns | 27.0 and 27.3 ns |
| divider chain and lanes | 2 ns | the span | 16 ns | 12.1 ns |
| six pump runs | 2 ns | the span | 14.2 and 14.3 ns | 6.8 to 7.0 ns |
| counter | 2 ns | the run up to the span's end | 11 ns | 9.5 ns |
| bias enable, supply ramp | 100 ns | the span | 3 us | 2005 and 2735 ns |

The 2 ns span is one reference period and 32 tank cycles. The counter's peaks are single switching edges
whose height changes from cycle to cycle with the count, so its drift is what the last reference period
added to the run's peak. The enable and ramp runs end at their DC point with 2 ns steps, so a 2 ns span
holds one or two points. They are judged over 100 ns instead, which asks for a drift rate fifty times
lower.

The bench prints each run's largest rise and the time from which its peaks met the rule, then
`drift_mv` (the largest rise of any run) and `bench_cpu_minutes`. A run still rising by 2 mV or more
makes the bench exit with an error after every figure is printed.

## What failed

The VCO runs stopped at 3 ns. At base code 0, tail 15, band 0, the reverse emitter-base peak read
0.930 V there on the tree of 3646dbc, and 0.882 V on the tree of 4fc6c5f, which holds the route
estimates and the 0.381 nH coil. Over the last nanosecond of each of the 18 VCO runs the collector-base peak still rose by
36 to 82 mV and the reverse emitter-base peak by 15 to 50 mV. The divider chain run's mean V_CE rose
2.2 mV over its last 2 ns at 8 ns.

## Cause

The swing draws more base current than the bias amplifier's 80 uA pull-up gives, so vbase sags. The
amplifier's output (xbias.x1) follows over tens of nanoseconds, and vbase with it, so the pair's
collector-base and reverse emitter-base peaks keep rising long after the swing itself has settled. At
base code 0 vbase fell from 1.15 V to 0.98 V in 20 ns while the differential swing was within 2 % of its
final value after 1 ns. The higher the base code, the higher vbase starts and the longer the sag takes.

A start nearer the final swing does not shorten this. In hand runs of the bench's decks with the tenfold
kick, the run at base code 0 met the rule at 20.0 ns against 19.0 ns with the bench's kick, and the chain
run at 16.5 ns against 12.1 ns.
The bench keeps its 2 mA kick.

## Fix

Each VCO run lasts 1.2 times the time from which the rule was met at its base code or any lower one,
rounded up to whole nanoseconds (23 ns at code 0, 58 ns at codes 14 and 15), and the runs with vc at a
rail 1.2 times their own (33 ns). The times were read from the runs of the bench of cbfdff3, 23 to 49 ns
long, whose measurement had stopped at the chain run on a rounding error of the settling grid (mended in
4fc6c5f). The time at which a slow creep passes under 2 mV moves with the run's length, so code 14, which
met the rule at 44.1 ns in a 46 ns run and at 47.8 ns in a 53 ns run, takes the later time. The chain run lasts
seven reference cycles (16 ns). The pump, counter, enable and ramp runs kept their lengths, which already
met the rule. The bench starts the longest runs first.

## Figures

The figures below are from the extracted VCO core at fast and 125 C, the schematic of every other block,
with the bench run outside signoff through the same SIGNOFF_* settings on a shared 8-core machine. The
run before the change is the bench of 3646dbc on the tree of 4fc6c5f, and the run after it is the bench
of 4fc6c5f, in which codes 14 and 15 ran 53 ns.

| figure | 3 ns VCO runs | settled | worst device and run |
|---|---|---|---|
| lv_mos_max_v | 1.5142 V | 1.5142 V | xcp.xbpu V_DS, pump_ahead_vcvdd |
| hv_mos_max_v | 2.4874 V | 2.4874 V | xbias.xmo1 V_DS, enable |
| hbt_vcb_max_v | 2.1251 V | 2.2390 V | xvco.xcore.xq2, vco_vb0 |
| hbt_veb_rev_max_v | 0.8820 V | 0.9238 V | xvco.xcore.xq2, vco_vb0 |
| hbt_vce_mean_max_v | 1.4153 V | 1.4149 V | xvco.xcore.xq1, vco_vb0 |
| largest rise over the last 2 ns | not read | 0.89 mV (hbt_vcb_max_v, vco_vb8) | |
| bench | 11.6 core-minutes, 4.1 minutes on 3 workers | 63.9 core-minutes, 22.4 minutes on 3 workers | |

The VCO runs now take 57.4 of the 63.9 core-minutes and the chain run 2.4. The largest rise in each run
type was 0.89 mV in the VCO runs, 0.82 mV in the chain run, 0.17 mV in the pump runs, 0.00 mV in the
counter run and 0.85 mV over 100 ns in the ramp run. The settled reverse emitter-base peak at code 0
reads 42 mV above the 3 ns reading and 76 mV under the 1.0 V rating. The mean V_CE figure is set by the
start-up in both runs. The first run of the bench as it stood, on the tree of 3646dbc with 2 workers
beside another CI run, took 12.4 core-minutes and 12.5 minutes.

With codes 14 and 15 at the 58 ns now in the bench (`--only vco_vb14 vco_vb15`), code 14 met the rule
from 47.8 ns again and code 15 from 39.5 ns, and the two runs took 11.8 core-minutes with the port fit,
about 1 core-minute more than at 53 ns. Their figures stayed under code 0's. The whole bench was not run
again at these lengths.
