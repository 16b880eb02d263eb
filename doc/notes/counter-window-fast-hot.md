# Counter: window closes after about 100 cycles at fast, 125 C and 1.14 V

A shortened copy of counter_typ (one window with fb equal to ref, hold to 1.5 us, maximum step 20 ps) was
run at fast process, 125 C, vdd 1.71 V and vddl 1.14 V. The window closed after 105.98 reference periods
instead of 512, so done rose early and the count read 106. The new counter bench (one whole window,
maximum step 40 ps) gave the same fault on that circuit at the same point: 103 reference cycles in the
window and a count of 103.

The window counter was a ripple chain of ten TSPC stages. After a clear, stage k waits for its clock to
fall until the (2^(k-1) - 1)th gated edge, and stage 9 then waits about 256 reference cycles with its clock
high. In that phase the stage's precharged node n2 is held low by nothing: the pull-down stack is off,
because its first stage's output is low, and the precharge pMOS is off but leaks. At fast and 125 C it
leaks n2 up within a few hundred ns, which turns on the output's pull-down, drops wb9 and sets the stop
latch. A run of the bench's deck on that circuit, stopped at 320 ns and saving stage 9's nodes, showed
it: n2 of stage 9 rose from 0 V at the end of clr (30 ns) at about 1.6 mV/ns, reaching 0.36 V at 250 ns
while its first-stage node stayed at 0 V and its clock (wb8) high. wb9 then fell at 269.9 ns, stop rose
0.1 ns later, and the window closed at 271.6 ns, 103 cycles after it opened.

The fix makes stages w5 to w9 static toggle flip-flops, the same cell as q3 to q9 of the fb count, with an
inverter for the complement clock of w5. Their rests start at about 54 ns after the logic's clear and
start, while w0 to w4 rest for at most about 40 ns, against the 366 ns in which a resting stage flipped.
The clear of the static stages needs their clocks high, which the cleared TSPC stage w4 gives. The block
grew from 462 to 494 transistors.

With the fix the counter bench read 512 reference cycles in the window (511.976 periods between the
window's edges at vddl/2), done 2.043 ns after the window, and a count of 512 at done and 108 ns later,
at fast, 125 C and 1.71/1.14 V. The vddl current averaged 110.7 uA over the window, against 111.5 uA on
the circuit before the fix, whose counting stopped after 103 cycles. At typ the two circuits drew 111.8
and 111.4 uA over the window. The slow, -40 C and 1.89/1.26 V run of the same bench also gave 512 and
512.
