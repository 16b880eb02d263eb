# Whole transistor settling at typ

The one whole transistor settling run (`make lock-whole` at typ, 160 ns after the first fb edge) did not
settle. The phase error started at +82.7 ps and stayed near +83 ps for about ten reference cycles, crossed
zero at about 85 ns and reached -84 ps at 160 ns, still moving by about 0.8 ps a cycle. vi rose by 16 mV
and had only begun to come back. No cycle slipped. The settling run with the behavioural oscillator,
started from the same phase error, settled within about 100 ns to -14 ps, with vi moving by 7 mV.

The slow first response points at the path from vc to the frequency, which the behavioural oscillator
takes as instantaneous. Each varactor gate sits behind 20 kohm of rppd, and with the pMOS slice's gate
capacitance that is a pole near 20 MHz, inside a few times the loop bandwidth. This has not been measured
yet.

Next: measure the VCO's frequency step response to a step on vc, put that pole in the behavioural
oscillator and the loop model, and rerun the whole transistor run for 400 ns.
