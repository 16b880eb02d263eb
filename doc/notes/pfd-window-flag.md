# PFD out-of-window flag

The flag flop samples the flop output (D through an or2 that keeps it set) on a delayed copy of the same
pulse. The first delay was one dlygate4sd1 (100 ps), which is shorter than the or2 delay plus the set-up
time, so the flag never set, even for 1 ns pulses.

Note that the kit flip-flop's reset-to-Q delay is about 300 ps, so the up and dn pulses are already about
450 ps wide at zero phase error. The sampling delay must therefore be counted from that width. Two
dlygate4sd3 (650 ps) still set the flag at 200 ps of error. We added a dlygate4sd1, which places the
threshold between 200 and 300 ps of phase error.

The transistor PFD's pulses are about 130 ps wide at zero error, so the sampling delay is now one
dlygate4sd3 and one dlygate4sd1. At typ the flag stays clear at 250 ps of ref lead and sets at 300 ps, and
with fb leading it stays clear at 200 ps and sets at 250 ps.
