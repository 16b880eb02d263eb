# lf

The loop filter holds R (10 kohm rppd, 2 um by 77 um) from vc to vi, C1 (35 pF, eight cap_cmim of 54 um
square, 23,300 um2) from vi to vss and C2 (0.5 pF cap_cmim) from vc to vss. A preset ties vc and vi to vpre
through thick-oxide transmission gates. Their gates come from a cross-coupled thick-oxide level shifter
from vddl to vdd inside the block.

| port | direction | level |
|---|---|---|
| vdd, vddl, vss | supply | 1.8 V, 1.2 V, 0 V |
| vc, vi | inout | pump outputs, 0.4 to 1.4 V in lock |
| vpre | input | 0.9 V from the bias block |
| preset | input | 1.2 V, active high |

The vi switch (4 um nMOS and pMOS) is estimated at about 5 kohm at 0.9 V, so C1 should preset with a time constant near
0.2 us. With preset low both devices of each gate are off at 0 V gate-source. The leakage was checked
with vc at 0.4 V and vi at 1.4 V.

The values below come from a short DC and AC run of the block alone at typ (schematic).

| figure | value |
|---|---|
| R | 9.99 kohm |
| C1 | 35.08 pF |
| C2 | 0.51 pF |
| preset switch leakage, open | 0.6 fA |
