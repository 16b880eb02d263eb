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

start is synchronised by two TSPC flip-flops on ref and sets a run latch, which clr resets. run opens a clock gate on ref (a latch transparent while ref is low, then nor2), and the gated ref drives a ripple counter of ten stages. clr leaves this counter at 1, so its MSB w9 rises after 511 gated edges. A nand2 latch keeps w9 as stop, because the TSPC stages may drift once the gated ref has stopped. stop closes the ref gate and is sampled on the next rising ref edge.

Stages w0 to w4 are TSPC. Stages w5 to w9 are the static toggle flip-flops of the fb count, because their clocks rest for 54 ns or more (w9's for about 256 ref cycles after the clear), and a TSPC stage resting with its clock high flipped 366 ns after its last edge at fast and 125 C (see the note on the window at fast and hot). With the logic's clear and start, w0 to w4 rest for at most about 40 ns. The static stages clear only while their clocks are high, which the cleared TSPC stage w4 gives them.

The window signal win is a TSPC flip-flop clocked on the falling ref edge (run and not sampled stop), so it opens and closes half a ref period away from the edges of a locked fb. It opens on the first falling edge after run and closes exactly 512 ref periods later. The ripple from the gated edge to w9 must settle within one ref period. done is another falling-edge flip-flop (sampled stop and not win) and rises 1.5 ref periods after the window closes. clr does not reach done directly, so done can come out of power-up high and stay so until the first falling ref edge (from 1.7 to 3.8 ns in the run at slow and -40 C). The logic looks at done only while it waits for a window.

## Feedback count

fb reaches the count chain through a clock gate whose latch is transparent while fb is low, so a window edge never cuts an fb pulse. Stages q0 to q2 are TSPC and stages q3 to q9 are static master-slave toggle flip-flops (16 transistors: transmission gates, weak keepers, a nor2 for clr). Each TSPC bit goes through a readout latch that closes when done rises, and the clock into q3 is nor(q2, done), so a TSPC stage drifting during the hold cannot change q (see counter-tspc-hold).

## Reference monitor

A static toggle flip-flop halves ref on its falling edge. Two TSPC flip-flops on fb sample it, and every rising edge of the sampled copy clears a TSPC counter of fb cycles. The fifth stage of that counter is set by the 16th fb edge and stays set until the next clear, and refok is its buffered complement. Sampling the halved reference keeps the sampling point half a ref period from the toggling edge in lock.

## Size

The block has 494 transistors: 194 in the 20 TSPC stages (with their clear devices), 208 in the 13 static flip-flops and 92 in clock gates, latches and kit gates.

## Results (schematic)

The counter bench (`benches/counter.py`, bench counter of the sign-off configuration) runs one whole
window with fb equal to ref and 20 ps behind it, then holds for about 100 ns. It counts the rising ref
edges while win is high and reads q9..q0 on the block's outputs at done and at the end of the run. ref and
fb come from pulse sources with 50 ps edges through 50 ohm, clr and start reach the block through kit
buffers, and start comes 31 ns after clr falls, 15 ns later than the logic's, so the stages rest longer.
The rows hold the window to exactly 512 ref cycles and the count to exactly 512.

| figure | fast, 125 C, 1.71/1.14 V | slow, -40 C, 1.89/1.26 V | typ |
|---|---|---|---|
| ref cycles in the window (rows counter_window_*) | 512 | 512 | 512 |
| window between the edges of win | 511.976 ref periods | 511.968 ref periods | 511.969 ref periods |
| done after the window closes | 2.043 ns | 2.046 ns | 2.046 ns |
| count at done, and about 100 ns later (rows counter_count_*) | 512, 512 | 512, 512 | 512, 512 |
| vddl current over the window | 110.7 uA | 115.1 uA | 111.8 uA |
| wall time, one ngspice | 9.4 min | 9.0 min | 9.9 min |

The figures at the two crossings come from `signoff sim signoff/goulitclock.toml counter -j 1`, one run
at each point, and a run by hand of the same script at the fast point gave the same figures. The typ
column is a run by hand (`python3 benches/counter.py --corner typ`), outside the rows. The same script
run on the block before the change gave 103 ref cycles in the window and a count of 103 at the fast
point, and 512 with 111.4 uA at typ, so the static stages cost 0.4 uA at typ.

The table below comes from counter_typ on the block before w5 to w9 were made static. It was not run
again after the change. Its ref and fb are as in the counter bench, and start is one 16 ns logic cycle.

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

Before the change, a shortened copy of counter_typ (hold to 1.5 us, only the run with fb equal to ref,
20 ps maximum step) was run once at fast, 125 C and 1.71/1.14 V. Its window closed after 105.98 ref
periods and the count read 106. The counter bench now covers this crossing and slow, -40 C and
1.89/1.26 V as rows, with the figures above. The reference monitor and the hold with the reference
stopped were not run at either crossing after the change. The block holds no kit resistor or capacitor,
so the passives crossings would move only the testbench's 3.4 fF load capacitors, and they were not run.
