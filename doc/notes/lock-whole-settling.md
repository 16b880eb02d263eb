# Whole transistor settling at typ

The first whole transistor settling run (`make lock-whole` at typ, 160 ns after the first fb edge) did not
settle. The phase error started at +82.7 ps and stayed near +83 ps for about ten reference cycles, crossed
zero at about 85 ns and reached -84 ps at 160 ns, still moving by about 0.8 ps a cycle. The settling run
with the behavioural oscillator, started from the same phase error, settled within about 100 ns.

The cause was the VCO's control port. Each varactor gate sat behind 20 kohm of rppd, and the AC run of the
port (`benches/vco_port.sp`, typ, band 7, vc 0.9 V) read 2.93 pF at 1 MHz with a pole at 5.8 MHz, inside a
few times the loop's bandwidth and six times C2. The behavioural oscillator read vc with no load, so the
settling run saw none of it.

Fix: the gate isolation was cut to 1 kohm (500 ohm for the low slice, which feeds both sides), which puts
the pole at 110 MHz with 3.02 pF, and the filter was re-sized with the port counted in C2 (I_p 200 uA,
I_i 20 uA, R 6 kohm, C1 80 pF, C2 0.5 pF). The settling run's oscillator now presents the port as an AC
run of the VCO fits it at the corner, and takes its frequency from the gate node.

The repaired loop's whole transistor run (250 ns, 140 minutes) crossed zero after 64 ns and locked by the
bench's rule, with a residual of -41.5 ps. The remaining gap to the settling run comes from the feedback
edge (`pfd-fb-edge.md`).
