# PFD out-of-window flag

The flag flop samples the flop output (D through an or2 that keeps it set) on a delayed copy of the same
pulse. The first delay was one dlygate4sd1 (100 ps), which is shorter than the or2 delay plus the set-up
time, so the flag never set, even for 1 ns pulses.

Note that the kit flip-flop's reset-to-Q delay is about 300 ps, so the up and dn pulses are already about
450 ps wide at zero phase error. The sampling delay must therefore be counted from that width. Two
dlygate4sd3 (650 ps) still set the flag at 200 ps of error. We added a dlygate4sd1, which places the
threshold between 200 and 300 ps of phase error.
