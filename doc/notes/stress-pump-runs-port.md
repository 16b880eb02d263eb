# Stress bench: the pump runs with the VCO as its control port

## What failed

In the clean-clone `.ci/run` of f62542c the stress bench spent 25.3 core-minutes at fast and 125 C and
took 19.4 of its 40 minutes, and with the benches held to the cores (doc/notes/ci-core-pool.md) it
would run mostly on one core, about 21 minutes, over half. Its six pump runs took about half of that
time: each held the whole VCO, whose tank kept the step near 1 ps for 14 ns of gear integration.

## Fix

The pump runs present the VCO as its control port, the capacitance behind a resistance that an AC run of
the loaded VCO reads at the corner (2.835 pF behind 370 ohm at band 10 at fast and 125 C), the bench aid
that the lock bench's settling runs use, and its tail mirror's input as a copy of the diode master xmd.
The VCO's own ratings with vc at a rail stay in the vco_vc0 and vco_vcvdd runs. The same copy of xmd now
stands for the tail input in the loop benches' block decks, where a device of half its width stood: the
bias block's outputs other than itail read the same to ten digits with either (operating point at typ).

## Figures

`signoff sim` of the stress bench at fast and 125 C on the code committed as 419aafb (the extracted VCO
core, the schematic of every other block), on an otherwise idle 8-core machine; the clean-clone CI runs
of 419aafb and d4a0a0b gave the same rating figures:

| | VCO in the pump runs (CI run of f62542c) | control port in its place |
|---|---|---|
| bench | 25.3 core-minutes, 19.4 minutes beside other benches | 14.2 core-minutes, 3.7 minutes |
| largest thin-oxide voltage, xcp.xbpu V_DS, pump_ahead_vcvdd | 1.517 V | 1.514 V |
| pump runs' thin-oxide figures | 1.513 to 1.517 V | 1.510 to 1.514 V |
| every other rating row | | the same worst device and figure |

The pump runs read up to 3 mV less: the tank's kickback through the varactors onto vc, which the port
does not present, adds that much to the pump's output devices. The row's limit is 1.65 V.
