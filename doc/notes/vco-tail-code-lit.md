# VCO: tail code on the extracted core

What failed: with the tail at code 7, where the extracted core reaches 1.0 V differential peak at typ in
the band nearest 16 GHz, the model bench of the clean-clone CI run of 63e7bee (the run was stopped after
the model bench had finished at every corner) read:

| corner | bandwidth | peaking | jitter | bias share of jitter | vbase pushing |
|---|---|---|---|---|---|
| typ | 2.36 to 5.39 MHz | 1.39 dB | 1.751 ps | 1.744 ps | -506 MHz/V |
| slow | 3.02 to 5.22 MHz | 1.00 dB | 1.667 ps | 1.651 ps | -583 MHz/V |
| fast | 1.67 to 5.35 MHz | 2.18 dB | 4.706 ps | 4.705 ps | -990 MHz/V |

The jitter, its bias share and the vbase pushing in this table and the next one are wrong (see
Correction). On the schematic at tail code 8 the jitter had been 0.51 to 0.71 ps (CI run of a4067d8).

Cause: one code serves every corner, and at fast the swing is largest (1.24 V at band 12, vc 1.2 V in the
jitter run). There the pair's collector-base junction conducts over part of the cycle. The conduction lifts
vbase by the rectified base current: in the model's tuning runs, with the bias block in place, vbase
averaged 1.469 V at fast, band 8, vc 0.9 and 1.4 V (hand runs of those decks with a measure added),
against the 1.3825 V operating point at which bench `vco` holds it. Band 8 at 1.4 V then read 16.451 GHz
against 16.530 GHz with vbase held, which flattens the top of the window and put the model's least K_v at
131 MHz/V.

Fix: tail code 5. `signoff sim` of the model bench on a copy of the working tree with only IT_DEFAULT
changed read:

| corner | bandwidth | peaking | jitter | bias share of jitter |
|---|---|---|---|---|
| typ | 3.09 to 5.71 MHz | 1.15 dB | 1.377 ps | 1.368 ps |
| slow | 3.36 to 5.63 MHz | 0.93 dB | 1.339 ps | 1.318 ps |
| fast | 2.79 to 5.56 MHz | 1.46 dB | 0.385 ps | 0.368 ps |

The bandwidth at fast stays 0.21 MHz under the row's 3 MHz. It waits for a tail code that the logic sets
per corner from the peak detector and a base-bias range that ends short of the conduction.

## Correction

The noise estimate's pushing runs were written when the tail code was 8. The base-bias run stepped vb from
8 to 12 at tail code 8, and the tail run stepped the tail to 12 at vb 8, while the base run took the lock
bench's tail code (7 in the first run above, 5 in the second). The base-bias run therefore moved the tail
as well, from 7 or 5 to 8, and the frequency change of both codes, divided by the vbase step alone, was
read as vbase pushing. Both pushing runs were also compared with the ISF run's frequency instead of a
period run at the base codes. The jitter, the bias share and the vbase pushing in both tables come from
these runs and do not hold. The bandwidth and peaking come from the tuning and block runs and are not
affected.

Since commit 3646dbc each pushing run moves one code from the base run's codes (vb 8, tail 5) by 4 and is
compared with the period run at the base codes. At tail code 5 the jitter then reads 0.250, 0.461 and 0.206 ps at typ, slow and fast (CI run of 5d52788,
with the route estimates and the pumps at code 3; an estimate from the ISF and `.noise`).

Tail code 5 was chosen partly on those jitter figures. What still stands for it is the bandwidth at fast
and the rise of vbase with the swing at code 7. The choice of the tail code is taken up again with the
base-bias range, so that the code that the calibration keeps brings the pair into its LiT range.
