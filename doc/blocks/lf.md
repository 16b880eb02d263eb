# lf

The loop filter holds R (6 kohm rppd, 2 um by 46 um) from vc to vi, C1 (80 pF, sixteen cap_cmim of 57.7 um
square, 53,300 um2) from vi to vss and C2 (0.5 pF cap_cmim) from vc to vss. The VCO's control port adds
about 3 pF behind 0.5 kohm at vc, and the loop is sized with it counted in C2. A preset ties vc and vi to vpre
through thick-oxide transmission gates. Their gates come from a cross-coupled thick-oxide level shifter
from vddl to vdd inside the block.

| port | direction | level |
|---|---|---|
| vdd, vddl, vss | supply | 1.8 V, 1.2 V, 0 V |
| vc, vi | inout | pump outputs, 0.4 to 1.4 V in lock |
| vpre | input | 0.9 V from the bias block |
| preset | input | 1.2 V, active high |

The vi switch (4 um nMOS and pMOS) is estimated at about 5 kohm at 0.9 V, so C1 should preset with a time constant near
0.4 us. With preset low both devices of each gate are off at 0 V gate-source. The leakage was checked
with vc at 0.4 V and vi at 1.4 V.

The values below come from a short DC and AC run of the block alone at typ (schematic). The leakage figure
is from the first filter (35 pF), whose switches are unchanged.

| figure | value |
|---|---|
| R | 5.98 kohm |
| C1 | 80.06 pF |
| C2 | 0.51 pF |
| preset switch leakage, open | 0.6 fA |
