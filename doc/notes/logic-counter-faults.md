# Logic: a short window or a lost done went unnoticed

The counter's window closed after about 106 reference cycles at fast and 125 C (see the note on the
counter's window at fast and hot). The logic took every done as a good count, so each band would count
about 106, the band search would keep band 0 or 1, and lock detection would run its 16 windows and
restart the sequence from the preset, again and again, with nothing in the registers to say why. A done
that never came gave a count of 0 after a time-out, which the band search and the lock detector took as
a real count. This comes from reading the RTL and was not run.

The cause is that the logic never checked the window itself. The fix times each window from start to
the synchronised done, which is 66 logic cycles for a good window. A done more than one cycle early or
late, or none within 132 cycles, is flagged in the new WINDOW register, and the count is
run again. After three failed windows of one count the sequencer stops in the new FAULT state with the
filter preset and the pumps off, until CTRL.START. The cocotb bench now has four cases for these faults,
and all 17 cases pass.

The 66 cycles come from the plant and agree with the counter bench, where done rises about 1030.5 ns
after start, 6.5 ns after a logic edge and 9.5 ns before the next. One logic cycle is eight reference
cycles, so a window wrong by fewer than about 8 to 16 reference cycles passes this check and shows only
in its count.
