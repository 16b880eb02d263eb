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
| vb3..vb0 | in, 1.2 V | base-bias code, vbase = vdd - 0.54 + 0.02 vb |
| it3..it0 | in, 1.2 V | tail code, I(itail) = (80 + 10 it) uA out of the pin |
| quiet | in, 1.2 V | high puts the base-bias, well and tail-gate filters in circuit, low closes their bypass |
| vbase | out | buffered base bias for the tank centre tap, referred to vdd |
| itail | out | current into the VCO tail mirror input |
| iref | out | 20 uA into the pump's reference diode |
| vpre | out | buffered 0.90 V for the loop-filter preset |
| vwell | out | buffered 1.65 V for the VCO's varactor-well ladder (40 kohm) |

We use these building blocks:

- Level shifters are cross-coupled hv pMOS over hv nMOS pull-downs, with a sg13g2_inv_1 on vddl for the
  complement. Nothing but thick-oxide MOS sees vdd.
- The tail DAC has an 80 uA floor (160 units) and binary bits of 20 to 160 units. Each bit steers its
  current to itail or to ground. The units' gates sit on gt, the core's g behind 200 kohm of rhigh and
  10 pF to vdd (80 kHz), so that the core amplifier's noise stays out of the tail current in the loop's
  band; a 4u/0.5u thick pMOS bypasses the resistor while quiet is low. A tail step switches units at the
  outputs and does not pass the filter. The VCO's own tail filter, behind itail, is in `doc/blocks/vco.md`.
- The base-bias DAC sinks (27 - vb) units of 5 uA from a 4 kohm rppd to vdd, so the level lies
  0.24 V below vdd at code 15 and 0.54 V at code 0, in 20 mV steps. Each bit's units go to the sink
  when the bit is low, so the code raises vbase. The pair's collector-base bias then stays with its
  collectors, which the choke feeds from vdd, and the step is a resistor ratio times V_bg at every corner.
- 2 Mohm of rhigh and 20 pF of cap_cmim to vdd filter the DAC's level at 4 kHz, so the bandgap core's
  noise stays out of the tank while vbase still follows vdd above the filter's corner. A 20u/0.5u thick
  pMOS bypasses the resistor while quiet is low, in the preset, band search and calibration states and
  for 1 us after a VBIAS write, and the 4 kohm charges the capacitor through it within a calibration step.
- The vbase buffer is a follower with a pMOS output (400u/0.5u), so it sources the pair's base current,
  which rises with the swing. Its nMOS input pair (40u/1u, two fingers a side, 20 uA tail) sits at vbase's
  common mode, which follows vdd, so it keeps its headroom at 1.71 V; the wide pair runs near weak
  inversion for a low input noise. A 10 uA bleed keeps the output on with the VCO off, and 30 pF from vbase
  to vdd takes the swing's fast base current, with a 9 pF Miller capacitor and a 1 kohm zero for the loop.
- vwell is 50 uA (two stacked copies of 200 units) into 22 kohm (1.1 V), then a 2 Mohm, 20 pF filter (4 kHz) with a thick pMOS and
  nMOS bypass, and an amplifier with a gain of 1.5 (nMOS pair, pMOS mirror load, 20 uA tail that takes nb
  through its own 200 kohm and 5 pF). Its output is a pMOS that the amplifier drives into triode at
  1.71 V, where a fixed pull-up would let vwell follow the supply, with a 10 uA bleed. A 20 pF cap across
  the upper divider resistor brings the gain to 1 above about 160 kHz, so the divider's noise is not
  raised. The VCO's frequency moves by about 280 to 380 MHz/V of vwell, which is why the output noise
  matters; a wider pair or a 40 uA tail lowered the noise further but left the amplifier too little gain
  at 1.71 V (`doc/notes/bias-noise-share.md`).
- vpre is 10 units into 60 kohm (0.30 V) and the same amplifier with a gain of 3. Its output stage has
  twice the current because it charges 35 pF.
- Start-up: while the core current is below about 60 % of nominal, node x stays high and a weak follower
  lifts y. An enable of 0 parks g at vdd, holds y, x, nb and x2 low and turns the vbase and vwell outputs off.
- Base hold: vbase is pulled to vdd while en is low and while x is high, and the buffer's output is held
  off meanwhile. The tail current therefore arrives with the pair's emitters already high, and the buffer
  takes vbase down to its code only once the core runs.

## Results

From the bias bench (`benches/bias.sp`) in the CI run of e8774dc, schematic. The bench loads the block with
the VCO's own tail mirror and pair (collectors on a separate supply, so the pair's base current is the
vbase load), an lv nMOS diode on iref, the varactor ladder on vwell, and an hv nMOS switch and 35 pF on vpre.
Every control pin is driven through a standard-cell buffer. The codes are vb = 8 and it = 8 unless stated,
and quiet stays low until 17 us. Start-up is the time from en to each output within 1 % of its level.

| figure | typ | slow, 125 C | fast, -40 C |
|---|---|---|---|
| iref | 20.02 uA | 18.00 uA | 22.30 uA |
| vpre | 0.902 V | 0.911 V | 0.896 V |
| vbase at vb = 0, 8, 15 | 1.262, 1.422, 1.563 V | 1.170, 1.330, 1.471 V | 1.354, 1.514, 1.654 V |
| itail at it = 0, 8, 15 | 80.1, 159.9, 229.7 uA | 72.0, 143.8, 206.6 uA | 89.2, 178.1, 255.9 uA |
| vwell | 1.646 V | 1.661 V | 1.635 V |
| vdd current, en high | 796 uA | 735 uA | 880 uA |
| vdd current, en low | 0.41 nA | 22 nA | 0.09 nA |
| en to vbase, itail, vwell within 1 % | 1.66, 1.14, 3.62 us | 1.78, 1.66, 4.46 us | 1.29, 0.94, 2.68 us |
| vbase short of its level 0.5 us after a one-code step, bypass closed | 1.41 mV | 0.22 mV | 0.40 mV |
| vbase step when the bypass opens | 1.65 mV | 1.77 mV | 1.94 mV |
| vwell and vdd - vbase against vdd (50 mV step) | 0.0085, 0.0055 V/V | 0.0129, 0.0072 V/V | 0.0085, 0.0048 V/V |

vbase follows vdd: the three corners' levels at a code differ by their vdd less the DAC's drop, 0.38 V at
vb = 8. The calibration reads the peak detector 0.5 us after each code step, so a step is within a tenth of
a code by then (row bias_code_step_error). Under twice the largest base current of the stress bench's code
grid (308 uA at fast and 125 C) vbase drops by 4.1 mV at DC (row vbase_sag, stress bench alone on 0f58f0c).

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
