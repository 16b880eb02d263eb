# lf

The loop filter holds R (3.6 kohm rppd, 2 um by 27.6 um) from vc to vi, C1 (120 pF, 24 cap_cmim of 57.7 um
square, 79,900 um2) from vi to vss and C2 (0.5 pF cap_cmim) from vc to vss. The VCO's control port adds
about 3 pF behind 0.5 kohm at vc, and the loop is sized with it counted in C2. A preset ties vc and vi to vpre
through thick-oxide transmission gates. Their gates come from a cross-coupled thick-oxide level shifter
from vddl to vdd inside the block.

| port | direction | level |
|---|---|---|
| vdd, vddl, vss | supply | 1.8 V, 1.2 V, 0 V |
| vc, vi | inout | pump outputs, 0.4 to 1.4 V in lock |
| vpre | input | 0.9 V from the bias block |
| preset | input | 1.2 V, active high |

The vi switch is a 24 um nMOS and pMOS. With 4 um the lock bench read 11.4 kohm at typ and 29.0 kohm at
slow at 0.9 V (CI run of 0a23960), which with 120 pF would leave vi 43 % of its start away from vpre at
the end of the logic's 3 us preset at slow. With 24 um the filter runs of the lock bench, run by hand
with `Bench.filter_fit` on commit 3820bc3 (schematic), read 5.0, 2.2 and 0.56 kohm at slow, typ and fast, a
time constant of 0.66 us with C1 at slow. With preset low both devices of each gate are off at 0 V gate-source. The leakage was checked
with vc at 0.4 V and vi at 1.4 V.

R and C1 are sized for the pumps' gain near lock. There the charge per cycle is about 2.5 times as steep as
the nominal 200 and 20 uA give, because the up pulse is shorter than the up switch's delay
(`doc/notes/model-small-signal-gain.md`). Further from lock the loop runs at about half that gain, slower
and overdamped.

R, C1 and C2 below come from the lock bench's AC runs of the filter with the idle pump on it (`signoff
sim` of `lock` at typ on commit 069c1a4, schematic), so C2 holds the pump's output capacitance too. The
leakage figure is from the first filter (35 pF), whose switches are unchanged.

| figure | value |
|---|---|
| R | 3.60 kohm |
| C1 | 120.09 pF |
| C2 | 0.620 pF |
| preset switch leakage, open | 0.6 fA |
