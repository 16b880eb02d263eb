# Duty cycle skewed by the start state in the quad testbench

The first quad_typ run started the divider with a .ic of 0.3 V across ip/in. The differential duty of Q
read 49.6 % and the lags on rising and falling edges were 91.1 and 88.7 deg, still drifting at the end of a
4 ns run.

The .ic put the whole tail current into one side of each pair at the operating point. The npn13G2 model has
self-heating with a time constant of about 5 ns for a single emitter, so that side stayed hotter for many
nanoseconds and its edges moved.

The testbench now starts from the symmetric operating point and tips the divider with a 50 uA, 20 ps current
pulse into ip. The measurement window opens at 7 ns. At 2 ns the phase error still read 0.08 deg, and at 7 ns
it reads 0.002 deg.
