# lanebuf first stage near saturation

The first cut lowered the second stage's base level by 0.1 V with a shared rppd above the first-stage loads.
At fast, 1.89 V and 125 C the first-stage transistor that conducts then had 0.51 V of forward base-collector
bias, because its base is driven to vdd by divq while its collector sits 0.38 V below vdd.

We cut the shift to 40 mV (32 ohm). At fast and 125 C the worst forward bias is now 0.44 V in the first stage
and 0.41 V in the output stage, and the typical swing at the lane load is 0.366 V.
