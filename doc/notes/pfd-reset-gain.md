# PFD gain near zero error

The reset of the transistor PFD is one nor of both flops' output nodes. With a single series pair in its
pull-up, the pulses ended about 15 ps sooner when up had been set first, because the pair's inner node was
then already charged. That step in pulse width at zero error was a step of about 3 fC in the charge per
cycle. The pull-up is now two series pairs in opposite order.

The later flop's pulse still shortens by about half the lead while both output nodes are falling, so the
charge per cycle rises at 312 to 323 uA per second of lead through zero error at slow, against about 220 uA for the
pump current alone. The rise is linear through zero and there is no dead zone, but the loop's gain near lock
is higher than the pump current alone gives. We have not tried to remove it.
