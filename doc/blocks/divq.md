# divq

divq is a master-slave divide-by-2 made of two HBT CML latches. Each latch has an npn13G2 tracking pair and an
npn13G2 regeneration pair over a thin-oxide nMOS clock pair, with rppd loads. The master is transparent while
ckp is high and gives I. The slave is transparent while ckn is high and gives Q, so Q lags I by 90 deg. The
master's data input is the inverted slave output.

| port | direction | level |
|---|---|---|
| vdd, vss | supply | 1.8 V, 0 V |
| ckp, ckn | input | VCO collectors, DC near vdd, about 0.35 V peak a side at 16 GHz |
| ip, in | output | I, from the master |
| qp, qn | output | Q, from the slave, 90 deg behind I |

## Clock input

The collectors reach the clock-pair gates through 250 fF cap_cmim coupling capacitors. Each gate is returned
to the bias node by a 5 kohm rppd. At 16 GHz one side of ckp/ckn loads the collector with about 40 fF in
parallel with 3.8 kohm (small-signal, typ), and 86 % of the collector swing reaches the gate.

## Bias

The bias is made inside the block from vdd. An rppd string (3.2 kohm and 2 kohm) feeds a diode-connected
nMOS unit (10 um / 0.2 um) with 0.25 mA. The mirror gate sits at 0.54 V and the tap between the resistors
(about 1.03 V, decoupled by 300 fF) biases the clock gates, which leaves 0.34 V across each tail device.
Each tail is 4.8 units and carries 1 mA.

The reference follows vdd and the rppd corner, so the currents move by about -18 % at slow and +23 to +30 % at fast (-40 and 125 C).
Every figure below still holds at those corners.

## Sizing

The latch current and load set the free-running frequency, and we set it low on purpose. With 1 mA and
340 ohm the ring free-runs at 13.3 GHz (typ), 9.8 GHz (slow) and 18.0 GHz (fast, -40 C), so the input band
sits near the bottom of the sensitivity curve. Every HBT is a single emitter (Nx=1). Every device is
sg13_lv_nmos, because no terminal pair exceeds 1.07 V at fast, 1.89 V and 125 C. At fast, 1.89 V, -40 and 125 C the HBTs
see at most 0.72 V of mean collector-emitter voltage and 0.46 V of forward base-collector bias in the
regeneration pairs.

| item | value |
|---|---|
| current, typ | 2.34 mA (budget 4.5 mA) |
| transistors | 8 npn13G2, 7 nMOS |
| output common mode, typ | 1.62 V |
| output swing, typ | 0.36 V (I R), 0.43 V peak to peak with the 16 GHz feedthrough |
| output range, typ | 1.39 to 1.82 V |

## Sensitivity

The divider was driven from a 100 ohm source with the bench's loads, and each case passed when the I output
ran at exactly half the input. The amplitude is the open-circuit sine amplitude a side.

| amplitude | typ | slow | fast, -40 C |
|---|---|---|---|
| 0 (free-running output) | 13.3 GHz | 9.8 GHz | 18.0 GHz |
| 0.03 V | 24 to 28 GHz | | |
| 0.06 V | 16 to 32 GHz | 12 to 24 GHz | 16.4 GHz only, 15.6 GHz fails |
| 0.1 V | 8 to 32 GHz | 8 to 28 GHz | 15.6 and 16.4 GHz |
| 0.2 V | 8 to 40 GHz | 8 to 28 GHz | |
| 0.35 V | 8 to 40 GHz | | |

Cells left blank were not run, and the ranges end at the lowest and highest frequencies run (8 and 40 GHz at
typ, 8 and 28 GHz at slow). At 15.6 to 16.4 GHz the nominal 0.35 V is at least 3.5 times the smallest
drive that divides correctly at every corner run.

## Results

The figures come from the quad_typ testbench on the schematic, with both lane buffers and their lane loads,
10 fF a leg (estimate) for div2 and its dummy, and the measurement window from 7 to 8.25 ns.

| figure | typ 15.6 GHz | typ 16 GHz | typ 16.4 GHz | slow 16 GHz |
|---|---|---|---|---|
| Q lag behind I (deg) | 89.998 | 89.998 | 89.998 | 89.994 |
| phase error (deg) | 0.003 | 0.002 | 0.002 | 0.006 |
| duty of I and Q, differential (%) | 50.00 | 50.00 | 50.00 | 50.00 |
| duty of single-ended lane legs (%) | 51.03 to 51.05 | 51.04 to 51.07 | 51.05 to 51.08 | 50.98 to 51.02 |
| lane swing, each leg (V) | 0.366 | 0.366 | 0.366 | 0.322 |
| lane common mode (V) | 1.62 | 1.62 | 1.62 | 1.55 |
| divq current (mA) | 2.34 | 2.34 | 2.34 | 1.93 |
| lanebuf current, each (mA) | 5.41 | 5.40 | 5.40 | 4.47 |

The testbench takes about 5 s of CPU at typ and 7 s at slow. Mismatch was not run.
