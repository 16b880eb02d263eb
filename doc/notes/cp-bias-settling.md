# Pump cascode bias settling

The cascode gates (vcasn, bq) are each set by a 15 uA replica diode, so they sit behind about 7 kohm and
load the gates of every cascode (near 0.8 pF on vcasn). The switching kicks these nodes through the
gate-drain capacitance, and they settled with a time constant of about 5 ns. The net charge per cycle
drifted by about 40 fC over the first three cycles of the held bench.

We added a 1.35 pF cap_cmim from vcasn to vss and from bq to vdd. The charge per cycle now settles in the
first cycle, so a 6 ns run with one measured cycle is enough.
