# VCO: band plan over the route estimates

The coil is now 0.381 nH differential (0.1905 nH a half, with the series loss of each half at omega L /
coil_q at 16 GHz), in place of 0.396 nH. With the route estimates of `vco_routes` in every deck that holds
the VCO, it puts the top of the range at slow and 125 C and the bottom at fast and -40 C about 100 MHz
outside 15.6 to 16.4 GHz. The figures below all come from the extracted core
(`build/extracted/vco_core_merged.spice` of `make extract`).

## What failed

Commit c957830 added the route estimates, and bench `vco` then missed `vco_high` at slow: 16.205 GHz at
125 C and 16.360 GHz at -40 C. The routes add 11 fF from each tank node to ground, 1.6 fF between the two
and 15.4 fF on each collector, none of which the bank switches, and they lowered the whole plan by 190 to
310 MHz (note "VCO: route loads outside the core"). The top at slow had held only 97 MHz of margin.

## Fix

The tuning ratio was still wide enough, 1.065 against the 1.051 that `vco_low` and `vco_high` need, so the
plan only had to move up. We moved it with the coil, which sits outside the drawn core. The two ends that
bind were run alone first (band 0 at vc 1.4 V, slow, 125 C, and band 15 at vc 0.4 V, fast, -40 C), with the
decks and bias hold of `benches/vco.py` on the working tree and the coil file swapped:

| coil, differential | slow, 125 C, top | fast, -40 C, bottom |
|---|---|---|
| 0.396 nH | 16.205 GHz | 15.216 GHz |
| 0.382 nH | 16.487 GHz | 15.485 GHz |
| 0.380 nH | 16.528 GHz | 15.524 GHz |

The bottom at 0.396 nH is from the route note's run of c957830, and the rest are from these single-point
runs.
We took 0.381 nH, which the whole bench below puts 108 MHz above 16.4 GHz and 96 MHz below 15.6 GHz. The
swing hardly moves with the coil (band 0 at slow and 125 C read 1.644 V peak to peak at 0.396 nH and 1.636 V
at 0.382 nH), because with a loss written as omega L / coil_q at a fixed 16 GHz the tank's parallel
resistance depends on its capacitance and not on L.

## Results

Bench `vco` ran outside signoff as `benches/vco.py --workers 1`, with the header and leaf netlist of
`deckrun.signoff_environment` and the header's temperature set to the row's, on commit b5ac024. The figures
before are from the route note's runs of c957830. Typ was not run before.

| corner | temperature | f_low before | f_low after | f_high before | f_high after | overlap before | overlap after |
|---|---|---|---|---|---|---|---|
| typ | -40 C | | 14.855 | | 17.097 | | 214.4 |
| typ | 125 C | | 14.755 | | 16.934 | | 160.6 |
| slow | -40 C | 14.004 | 14.270 | 16.360 | 16.664 | 246.3 | 247.7 |
| slow | 125 C | 13.885 | 14.149 | 16.205 | 16.508 | 221.9 | 223.4 |
| fast | -40 C | 15.216 | 15.504 | 17.250 | 17.572 | 160.2 | 161.2 |
| fast | 125 C | 15.134 | 15.421 | 17.109 | 17.430 | 115.1 | 115.6 |

Frequencies are in GHz and overlaps in MHz. Every row of the tuning range is met at both temperatures.

Bench `vcogain` ran the same way with `--gain` at the corner's own temperature, on commit b5ac024 (after)
and on the same tree with the 0.396 nH coil file swapped in, which is the VCO of c957830 (before). The last
column is from the CI run of 5d898d7, before the routes.

| corner | figure | before | after | CI run of 5d898d7 |
|---|---|---|---|---|
| typ, 27 C | K_v span | 1.761 | 1.804 | 1.765 |
| | reach, band steps | 2.67 | 2.66 | 2.70 |
| | port pole | 110.0 MHz | 110.0 MHz | 110.0 MHz |
| slow, 125 C | K_v span | 1.441 | 1.482 | 1.468 |
| | reach, band steps | 2.85 | 2.74 | 2.78 |
| | port pole | 93.2 MHz | 93.2 MHz | 93.2 MHz |
| fast, -40 C | K_v span | 2.004 | 2.013 | 1.954 |
| | reach, band steps | 2.51 | 2.83 | 2.90 |
| | port pole | 129.9 MHz | 129.9 MHz | 129.9 MHz |

Before, the plan at slow did not reach 16.4 GHz, so its locking range held only bands 0 to 3. The coil
moves the span by 0.01 to 0.04 and leaves the port pole where it was, and the reach stays above 2.5.

Bench `tank` of the analog configuration ran with `signoff sim signoff/vco_core.toml tank` at each corner's
centre band (6, 2, 11). Before is c957830, whose deck had no route estimates. After is b5ac024, whose deck
instances `vco_routes` and `vco_wells` from `vco.sp`.

| corner | f before | f after | amplitude before | amplitude after | K_v before | K_v after |
|---|---|---|---|---|---|---|
| typ, 27 C | 15.907 GHz | 15.947 GHz | 0.863 V | 0.820 V | 387 MHz/V | 370 MHz/V |
| slow, 125 C | 15.897 GHz | 15.930 GHz | 0.812 V | 0.771 V | 453 MHz/V | 436 MHz/V |
| fast, -40 C | 15.979 GHz | 16.023 GHz | 0.894 V | 0.850 V | 352 MHz/V | 336 MHz/V |

The centre band frequency stays inside 15.6 to 16.4 GHz, and the routes take about 5 % off the amplitude.

The quadrature bench's band search (`Bench.band_search`, on the same tree) now finds band 12 at fast
(15.949 GHz at vc 0.9 V against 16.096 GHz in band 11), and bands 6 and 2 at typ and slow as before. Its
table follows, and `signoff sim signoff/goulitclock.toml quad --samples 0` read 16.013, 15.990 and
15.949 GHz at typ, slow and fast.

## K_v span at fast

`vco_kv_span` reads over 2 at fast both before and after the coil, so it was the route estimates that
lost it. At fast the lowest local K_v of every band lies in its 1.0 to 1.1 V step (225 to 256 MHz/V),
between slice 2's step on vwell and slice 1's on vdd, which is 1.89 V at fast, and the highest in the
0.7 to 0.8 V step (438 to 459 MHz/V). The span is the peak of the band nearest 16.4 GHz over the dip of
the band nearest 15.6 GHz, so it hardly depends on where the plan sits. Reading the fast table of the run
after with every frequency shifted by -300 to +190 MHz gave 1.97 to 2.013, and the low end leaves out the
peaks of bands 5 to 7, which were not run there. The dip deepens as the swing falls, and the routes cut the
swing by about 5 %. A coil Q of 13, run only to see that, raised the swing by 8 % and lowered the peaks by
3 %, but left the dips where they were. No coil value therefore meets `vco_high` and holds the span under 2.
It needs the slices' steps at fast or the swing to change, and both sit in the drawn core.

## Open

- `vco_kv_span` at fast: 2.013 against at most 2, missed since c957830.
- The tank deck writes the `vco` level out line by line, because signoff takes a deck only when it
  instances `vco_core` itself. A unit test holds the deck's lines to those of `vco.sp`.
