# Logic: a count window started after the reference returned

In the first run of the reference case, the band search after the outage began with a count at the old
band (7) instead of band 8. The window had been started by the logic itself in the first cycles after
clk_logic came back.

The reference-lost flag was set without a clock, but its two-flop synchroniser was not. When the
reference returned, the synchroniser still held 0 from before the outage, and the sequencer went on for
two cycles in its old state. The count handshake of the lock detector issued cntclr and start in those
cycles, and the counter opened a window with the preset forced.

The synchroniser flops are now set asynchronously with the flag, as a reset synchroniser is, so the
sequencer sees the flag on the first edge. The count handshake also idles while the synchronised flag is
high. The reference case in the logic bench now counts band 8 first after the outage.
