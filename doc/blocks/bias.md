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
| vb3..vb0 | in, 1.2 V | base-bias code, vbase = 1.14 + 0.03 vb |
| it3..it0 | in, 1.2 V | tail code, I(itail) = (80 + 10 it) uA out of the pin |
| vbase | out | buffered base bias for the tank centre tap |
| itail | out | current into the VCO tail mirror input |
| iref | out | 20 uA into the pump's reference diode |
| vpre | out | buffered 0.90 V for the loop-filter preset |
| vwell | out | buffered 1.65 V for the VCO's varactor-well ladder (40 kohm) |

We use these building blocks:

- Level shifters are cross-coupled hv pMOS over hv nMOS pull-downs, with a sg13g2_inv_1 on vddl for the
  complement. Nothing but thick-oxide MOS sees vdd.
- The tail DAC has an 80 uA floor (160 units) and binary bits of 20 to 160 units. Each bit steers its
  current to itail or to ground.
- The base-bias DAC drives (38 + vb) units into 20 kohm (0.38 to 0.53 V), and an amplifier with a gain of 3
  (rppd divider) buffers it. Its output stage is an nMOS with an 80 uA unit pull-up, which covers the
  pair's base current. The floor was 35 units until the VCO's tail grew to x48. With the larger swing the
  VCO's own phase noise kept falling up to vb = 15 at it = 8, and the three extra units bring its lowest
  point inside the range.
- vwell is 10 units into 110 kohm (0.55 V), filtered at 145 kHz by 10 pF, and the same amplifier with a
  gain of 3, a 20 uA tail and a 240-unit pull-up, which holds 1.65 V at 1.71 V with the pull-up in
  triode. A 5 pF cap across the upper divider resistors brings the gain to 1 above about 320 kHz, so
  the divider's noise is not tripled. The VCO's frequency moves by about 350 MHz/V of vwell, which is
  why the output noise matters.
- vpre is 10 units into 60 kohm (0.30 V) and the same amplifier with a gain of 3. Its output stage has
  twice the current because it charges 35 pF.
- Start-up: while the core current is below about 60 % of nominal, node x stays high and a weak follower
  lifts y. An enable of 0 parks g at vdd and holds y, x, nb, x1 and x2 low.
- Base hold: vbase is pulled to vdd while en is low and while x is high, and x1 is held low while x is
  high. The tail current therefore arrives with the pair's emitters already high, and the amplifier takes
  vbase down to its code only once the core runs. An nMOS switch at the foot of the gain divider opens
  when en is low, so the held vbase has no DC path to ground. The switch (about 0.3 kohm) is counted in
  the divider's lower leg.

## Results

From the schematic, benches/bias_typ.sp, nominal codes vb = it = 8 unless stated. The bench loads the
block with the VCO's own tail mirror and pair (collectors on a separate supply, so the pair's base
current is the vbase load), 5 pF on vbase (estimate), an lv nMOS diode on iref, and an hv nMOS switch and
35 pF on vpre. Every control pin is driven through a standard-cell buffer.

All columns are from runs of the block with the base hold. Start-up is the time from en to vbase (and
itail) within 1 % of their final value. The vbase peak at enable is the hold itself (vdd).

| figure | typ | slow, 125 C | fast, -40 C |
|---|---|---|---|
| iref | 20.01 uA | 17.78 uA | 22.36 uA |
| vpre | 0.901 V | 0.900 V | 0.898 V |
| vbase at vb = 0, 8, 15 | 1.145, 1.384, 1.593 V | 1.139, 1.375, 1.553 V | 1.143, 1.382, 1.591 V |
| itail at it = 0, 8, 15 | 80.1, 159.8, 229.6 uA | 71.1, 142.0, 204.0 uA | 89.5, 178.6, 256.5 uA |
| vwell at it = 8, 15 | 1.646, 1.648 V | 1.627, 1.638 V | 1.641, 1.642 V |
| vdd current, en high | 638 uA | 531 uA | 724 uA |
| vdd current, en low | 0.40 nA | 19 nA | 0.09 nA |
| vddl current | 0.4 nA | 2.1 nA | 0.4 nA |
| en to vbase within 1 % | 1.45 us | 3.02 us | 0.99 us |
| en to itail within 1 % | 1.23 us | 2.38 us | 0.97 us |
| en to vwell within 1 % | 5.94 us | 7.19 us | 4.65 us |
| itail peak at enable | 181 uA | no overshoot | 277 uA |

The columns come from runs of bias_typ by hand (`python3 benches/hand.py benches/bias_typ.sp --corner C`)
on this change, with vwell loaded by the ladder's 40 kohm and its caps. At slow the top code reads
1.553 V instead of 1.59 V, because the buffer's pull-up runs out of headroom at 1.71 V, and vwell reads
11 mV lower at it = 8 than at it = 15, as the 240-unit pull-up is in triode there. vwell is the slowest
output at enable (the 145 kHz filter on its set point and the 5 pF across its divider). It is within
1 % by 7.2 us at slow, before the calibration starts and after the band search has begun, where 1 % of
vwell moves the VCO by about 6 MHz, a fifth of a count step.

One calibration step (vb 0 to 1 at 12 us, about 30 mV) leaves vbase 7.0, 11.3 and 3.5 mV short of its
final value 0.2 us later at typ, slow and fast, and 0.5, 1.8 and 0.04 mV short 0.5 us later, when the
calibration reads the peak detector. The VCO's tail filter does not lie in this path.

iref and itail move by -11 % at slow and +12 % at fast, as the rppd sheet resistance and its temperature
coefficient move. iref times the rppd resistance stays within 0.7 % of typ at both corners. The vdd
current includes the currents delivered to itail and iref.

### Ratings of the VCO pair

The stress bench (fast, 125 C, 1.89 V, schematic, it = 15, band 0) sweeps every base code with the tank
running. The largest cycle-mean V_CE of the pair is 1.499 V at vb = 0, at the DC point before the tank
starts, and falls by about 30 mV a code. The floor of 1.05 V therefore kept the emitters at 0.38 V and
the pair 0.1 V under BVCEO. The enable and supply-ramp runs give 1.36 V with the base hold. That run
predates the floor of 1.14 V and the x48 tail. The higher floor lowers V_CE by about 90 mV at every code,
and the stress bench was not run again here.

### Crossings

These runs predate the well reference and the base-bias floor of 1.14 V. One run each of bias_typ, outside CI, with headers written for the crossing (the kit's corner libraries,
temperature and both supplies). The passives crossings keep tt transistors and the typ HBT.

| figure | slow, -40 C | fast, 125 C, 1.71/1.14 V | typ, passives wcs | typ, passives bcs |
|---|---|---|---|---|
| iref | 18.33 uA | 21.35 uA | 18.18 uA | 22.24 uA |
| vpre | 0.900 V | 0.886 V | 0.901 V | 0.902 V |
| vbase at vb = 0, 8, 15 | 1.054, 1.292, 1.501 V | 1.039, 1.267, 1.471 V | 1.055, 1.293, 1.502 V | 1.057, 1.295, 1.504 V |
| itail at it = 0, 8, 15 | 73.3, 146.3, 210.2 uA | 85.4, 170.6, 245.1 uA | 72.7, 145.2, 208.6 uA | 89.0, 177.6, 255.2 uA |
| vdd current, en high | 458 uA | 533 uA | 456 uA | 556 uA |
| vdd current, en low | 0.01 nA | 37 nA | 0.33 nA | 0.33 nA |
| en to vbase within 1 % | 2.31 us | 1.47 us | 1.53 us | 1.15 us |

Every crossing starts and holds its codes. At fast, 125 C and 1.71 V both buffers read about 2 % low
(vbase 27 mV under typ at vb = 8, vpre 15 mV low). We did not look for the cause. The emitter floor of the
VCO pair is judged at 1.89 V, where vb = 0 gives 1.05 V, so the low reading does not touch it.

The initial operating point of bias_typ (en low) converged at every corner and crossing we ran, each
time through dynamic gmin stepping.
