# Bias block

The bias block makes every reference current and voltage of the oscillator and the pump from one
current-mode bandgap core. The core forces the same voltage on a diode npn13G2 (Nx=1) and on an Nx=8
device behind R1, with R2 (rppd) from each diode node to ground. Each branch then carries
I0 = V_bg/R2 = 10 uA. A mirror of I0 therefore tracks 1/R of the rppd, and I_p R in the loop filter
does not move with the resistor corner. R1 is set for a flat V_bg from -40 to 125 C.

The error amplifier is a pMOS pair on the midpoints of the R2 halves (about 0.35 V). It drives g through an
nMOS and a 40-unit pMOS diode, so its output sits at an nMOS gate voltage whatever the supply and the
temperature. Every current source on g is an array of one unit (hv pMOS 1u/2u, 0.5 uA at typ).

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V analog and ground |
| vddl | supply | 1.2 V, feeds only the input inverters of the level shifters |
| en | in, 1.2 V | low turns everything off with no DC path, high starts the core |
| vb3..vb0 | in, 1.2 V | base-bias code, vbase = 1.05 + 0.03 vb |
| it3..it0 | in, 1.2 V | tail code, I(itail) = (80 + 10 it) uA out of the pin |
| vbase | out | buffered base bias for the tank centre tap |
| itail | out | current into the VCO tail mirror input |
| iref | out | 20 uA into the pump's reference diode |
| vpre | out | buffered 0.90 V for the loop-filter preset |

We use these building blocks:

- Level shifters are cross-coupled hv pMOS over hv nMOS pull-downs, with a sg13g2_inv_1 on vddl for the
  complement. Nothing but thick-oxide MOS sees vdd.
- The tail DAC has an 80 uA floor (160 units) and binary bits of 20 to 160 units. Each bit steers its
  current to itail or to ground.
- The base-bias DAC drives (35 + vb) units into 20 kohm (0.35 to 0.50 V), and an amplifier with a gain of 3
  (rppd divider) buffers it. Its output stage is an nMOS with an 80 uA unit pull-up, which covers the
  pair's base current.
- vpre is 10 units into 60 kohm (0.30 V) and the same amplifier with a gain of 3. Its output stage has
  twice the current because it charges 35 pF.
- Start-up: while the core current is below about 60 % of nominal, node x stays high and a weak follower
  lifts y. An enable of 0 parks g at vdd and holds y, x, nb, x1 and x2 low.

## Results

From the schematic, benches/bias_typ.sp, nominal codes vb = it = 8 unless stated. The bench loads the
block with estimates of its next stages (lv nMOS diodes on itail and iref, 64 kohm and 5 pF on vbase, an
hv nMOS switch and 35 pF on vpre) and drives every control pin through a standard-cell buffer.

The typ column is from the run after the pump reference was raised from 30 to 40 units (15 to 20 uA). The
slow and fast columns are from the 30-unit block and were not rerun, and the cells left blank moved with
the change. The other figures at typ did not move by more than the last digit.

| figure | typ | slow, 125 C | fast, -40 C |
|---|---|---|---|
| iref | 20.01 uA | | |
| vpre | 0.901 V | 0.900 V | 0.898 V |
| vbase at vb = 0, 8, 15 | 1.055, 1.294, 1.503 V | 1.052, 1.289, 1.497 V | 1.052, 1.290, 1.499 V |
| itail at it = 0, 8, 15 | 80.1, 159.8, 229.6 uA | 71.1, 142.0, 204.0 uA | 89.5, 178.6, 256.5 uA |
| vdd current, en high | 501 uA | | |
| vdd current, en low | 7 pA | 8 nA | 6 pA |
| vddl current | 0.4 nA | 2 nA | 0.4 nA |
| en to vbase within 1 % | 1.34 us | 2.72 us | 0.88 us |
| en to itail within 1 % | 1.19 us | 2.53 us | 0.75 us |
| vbase and itail peak at enable | 1.351 V, 172 uA | no overshoot | 1.708 V, 266 uA |

iref and itail move by -11 % at slow and +12 % at fast, as the rppd sheet resistance and its temperature
coefficient move. iref times the rppd resistance stays within 0.7 % of typ at both corners, and within
0.7 % from -40 to 125 C at typ. The vdd current includes the currents delivered to itail and iref.

The crossings slow at -40 C and fast at 125 C also work (vbase within 3 mV of code, start-up 2.3 and 1.6 us).
The operating point with en high and with en low converges without gmin or source stepping at every
corner and crossing we ran.
