# Logic: a short window or a lost done went unnoticed

The counter's window closed after about 106 reference cycles at fast and 125 C (see the note on the
counter's window at fast and hot). The logic took every done as a good count, so each band counted about
106, the band search kept band 0 or 1, and lock detection ran its 16 windows and restarted the sequence
from the preset, again and again, with nothing in the registers to say why. A done that never came gave a
count of 0 after a time-out, which the band search and the lock detector took as a real count.

The cause is that the logic never checked the window itself. The fix times each window from start to
the synchronised done, which is exactly 66 logic cycles for 512 reference cycles. A done more than one
cycle early or late, or none within 132 cycles, is flagged in the new WINDOW register, and the count is
run again. After three failed windows of one count the sequencer stops in the new FAULT state with the
filter preset and the pumps off, until CTRL.START. The cocotb bench now has four cases for these faults,
and all 17 cases pass.

The 66 cycles come from the plant, which opens the window three reference cycles after start and
raises done two cycles after it closes, as the transistor runs of the counter do. A delay a few reference
cycles longer or shorter in silicon moves done by at most one logic cycle, inside the slack. One logic cycle is eight
reference cycles, so a window wrong by fewer than about 8 to 16 reference cycles passes this check and
shows only in its count.
