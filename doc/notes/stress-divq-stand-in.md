# Stress bench: divq's stand-in in the enable run

## What failed

The stress bench's enable and supply-ramp runs leave divq out, because divq free-runs near 13 GHz while
the tank rests and would hold the time step at picoseconds. Its clock input stands as an 8 by 8 um cap_cmim
(about 97 fF) on each collector, while divq with its clock buffer presents about 21 fF and 1.06 mS at
16 GHz (`doc/blocks/divq.md`).

We replaced the capacitor with a series rppd (2 by 1.15 um) and cap_cmim (4.15 by 4.15 um) on each
collector. An AC run of that pair alone at typ read 1.07 mS and 21.8 fF at 16 GHz. `signoff sim` of the
stress bench at fast, 125 C, then timed out at its 40 minutes: every other run finished within 11 minutes,
but the enable run took steps of 0.01 to 1 ps from the start and had reached 2.46 ns of its transient after
36 minutes. Six other ngspice runs shared the machine.

## Cause

Not traced. The 4 ps pole of the stand-in's resistor and capacitor sits far above anything the 1 ns step
of the enable run resolves, so the step control may be following it, or the lighter collectors may let the
tank ring during enable.

## Status

The capacitor stands in again, and the case stays in `signoff/pending` as case-stress-divq-load.
