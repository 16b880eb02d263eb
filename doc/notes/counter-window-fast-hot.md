# Counter: window closes after 106 cycles at fast, 125 C and 1.14 V

A shortened copy of counter_typ (one window with fb equal to ref, the reference stopped from 1200 to
1400 ns, hold to 1.5 us, maximum step 20 ps) was run at fast process, 125 C, vdd 1.71 V and vddl 1.14 V.
The window closed after 105.98 reference periods instead of 512, so done rose early and the count read
106. The count then held at 106, and the reference monitor still fell after 16.8 fb cycles and returned
after 0.6.

The window counter is a ripple chain of ten TSPC stages, so stage k is clocked at 500 MHz / 2^k and its
dynamic nodes must hold for up to 0.5 us between edges. At fast and 125 C the leakage is the highest of
any corner or crossing, and we expect a floating node of an upper stage to have lost its level, which sets
the stop latch early. This cause is not yet confirmed: the run saved no waveforms, and no rerun fitted in
the time available.

No fix is in place. The likely fix is static master-slave stages (as in the fb count chain) for the
upper window stages, at the cost of the larger stage (16 transistors in the fb chain). The same copy was not run at slow and
-40 C, and the fast corner of CI (-40 C) does not reach this case.
