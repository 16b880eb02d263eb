# Where the whole deck's time goes

The whole transistor deck runs at about 35 s of CPU for every nanosecond at typ (trap, 50 steps a VCO
cycle), so `make lock-whole` takes about two and a half hours for 250 ns. We ran the deck for 6 ns with
single blocks left out (`benches/whole_cost.py` at typ, band 7, vc 0.88 V, pump off), six runs side by side
on the 8-core machine while the whole settling run took a seventh core.

| deck | transient time | time points |
|---|---|---|
| whole | 163 s | 4855 |
| without the counter | 111 s | 4855 |
| without the peak detector | 179 s | 4855 |
| without the counter and the peak detector | 107 s | 4855 |
| without the logic clock divider | 168 s | 4855 |
| without the two lane buffers and their loads | 179 s | 4855 |

Every run took the same 4855 time points, because the step is held at 50 a VCO cycle. The time goes into
device evaluations, not into a smaller step. The counter alone takes about a third of the transient time
(a first, more heavily loaded run of the same decks read 182 s against 104 s), although its counting
window was never started in these runs (start and cntclr held low). Its kit flip-flops and latches hold
far more devices than any other vddl block, and its reference monitor is clocked by fb. We have not split
the counter's share further. The peak detector, the logic divider and the lane buffers each move the time
by less than the spread between runs on a busy machine (about 10 %).
