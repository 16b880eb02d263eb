# Up gates at the operating point

The up gates are AC coupled, and each is pulled up to the pair's source by the other. Both gates high is
also a steady state of that cross pair, and the operating point came out in it: both up switches off, the
up current blocked, the dump node pulled low by the down current and the trim loop at its limit. The pump
bench then took more than 20 ns to settle, and the charge per cycle drifted by about 4 fC over the first ten
cycles.

A 2.7 Mohm rhigh now pulls the dump-side gate towards bp, about 1 V below vdd. At the operating point that
gate is low, the dump switch is on and the other gate is restored high, which is the idle state. Its time
constant with the coupling capacitor is about 0.3 us, so it does not move the gate within a cycle. A
0.5 Mohm pull held the dump gate's low level near bp, 0.4 V above the on level of the output gate at fast,
and the null offset at fast was 1.7 ps further from zero with it. The pump
bench also sets the PFD's precharge and output nodes to their reset state in its operating point, and the
charge per cycle is settled in the second cycle.
The restore pair and its pull are gone with the DC-coupled drive (see the drive note).
