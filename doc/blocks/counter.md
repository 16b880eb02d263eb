# counter

The counter measures the feedback frequency for the band search and watches the reference. It runs on vddl and is built from hand-written TSPC and static flip-flops, with kit gates (inv, nor2, nand2, buf) for the glue logic.

| port | direction | level |
|---|---|---|
| vddl, vss | supply | 1.2 V, 0 V |
| fb | input | vddl CMOS, 500 MHz feedback clock from tspc_div8 |
| ref | input | vddl CMOS, 500 MHz from refbuf |
| start | input | 1.2 V level or pulse from the logic, at least two ref periods long |
| clr | input | 1.2 V, active high, at least 4 ref periods long |
| q9 ... q0 | output | count, MSB first, held until clr |
| done | output | high once the window has ended and q is final |
| refok | output | low after 16 to 20 fb cycles without a reference edge |

## Window

start is synchronised by two TSPC flip-flops on ref and sets a run latch, which clr resets. run opens a clock gate on ref (a latch transparent while ref is low, then nor2), and the gated ref drives a ripple counter of ten TSPC stages. clr leaves this counter at 1, so its MSB w9 rises after 511 gated edges. A nand2 latch keeps w9 as stop, because the TSPC stages may drift once the gated ref has stopped. stop closes the ref gate and is sampled on the next rising ref edge.

The window signal win is a TSPC flip-flop clocked on the falling ref edge (run and not sampled stop), so it opens and closes half a ref period away from the edges of a locked fb. It opens on the first falling edge after run and closes exactly 512 ref periods later. The ripple from the gated edge to w9 must settle within one ref period. done is another falling-edge flip-flop (sampled stop and not win) and rises 1.5 ref periods after the window closes.

## Feedback count

fb reaches the count chain through a clock gate whose latch is transparent while fb is low, so a window edge never cuts an fb pulse. Stages q0 to q2 are TSPC and stages q3 to q9 are static master-slave toggle flip-flops (16 transistors: transmission gates, weak keepers, a nor2 for clr). Each TSPC bit goes through a readout latch that closes when done rises, and the clock into q3 is nor(q2, done), so a TSPC stage drifting during the hold cannot change q (see counter-tspc-hold).

## Reference monitor

A static toggle flip-flop halves ref on its falling edge. Two TSPC flip-flops on fb sample it, and every rising edge of the sampled copy clears a TSPC counter of fb cycles. The fifth stage of that counter is set by the 16th fb edge and stays set until the next clear, and refok is its buffered complement. Sampling the halved reference keeps the sampling point half a ref period from the toggling edge in lock.

## Size

The block has 462 transistors: 244 in the 25 TSPC stages (with their clear devices), 128 in the eight static flip-flops and 90 in clock gates, latches and kit gates.

## Results (schematic)

All figures come from counter_typ. ref and fb come from pulse sources with 50 ps edges through 50 ohm, fb 20 ps behind ref as in lock. start is one 16 ns logic cycle and clr and start reach the block through kit buffers. The logic inputs are 3.4 fF kit capacitors (estimate).

| figure | typ | slow, 125 C |
|---|---|---|
| count, fb = ref | 512 | 512 |
| count, fb = ref x 511/512 | 511 | 511 |
| count, fb = ref x 513/512 | 513 | 513 |
| window length (win at vddl/2) | 511.97 ref periods | 511.96 ref periods |
| done after the window closes | 2.04 ns | 2.06 ns |
| q when done rises | 512 | 512 |
| refok fall after the last ref edge | 17.8 fb cycles | 17.9 fb cycles |
| refok rise after the first ref edge | 1.7 fb cycles | 1.7 fb cycles |
| q during the 2 us hold (reference stopped for 200 ns inside it) | 512 throughout | 512 throughout |
| vddl current while counting | 111 uA | 96 uA |
| vddl current while holding | 62 uA | 51 uA |
| testbench CPU time | 99 min | 105 min |

The done delay and the count at done at typ come from a second typ run of the same bench, stopped after its first window.

## Crossings

The full bench takes about 100 CPU minutes, so the crossings use a shortened copy, run once outside CI
with headers written for the crossing. The copy keeps the first run of counter_typ (one window with fb
equal to ref, the reference stopped from 1200 to 1400 ns) and every check of that run. It stops at
1.5 us instead of 3.11 us, so the hold is judged over 0.4 us, it leaves out the runs with fb at 511/512 and
513/512 of ref, and it takes a 20 ps maximum step instead of 10 ps.

| figure | fast, 125 C, 1.71/1.14 V |
|---|---|
| count, fb = ref | 106 (fails, 512 expected) |
| window length | 105.98 ref periods (fails) |
| done after the window closes | 2.04 ns |
| q when done rises | 106 |
| refok fall after the last ref edge | 16.8 fb cycles |
| refok rise after the first ref edge | 0.6 fb cycles |
| q during the hold | 106 throughout |
| vddl current while counting, holding | 110 uA, 95 uA |
| CPU time | 20.4 min |

The window closes early at fast, 125 C and 1.14 V (see the note on the window at fast and hot), and the block is not
mended yet. The slow, -40 C crossing was not run, for lack of time. The block holds no kit resistor or
capacitor, so the passives crossings would move only the testbench's 3.4 fF load capacitors, and they
were not run either.
