# fbdiv

The feedback divider takes divq's I output (8 GHz) down to the 500 MHz fb clock in three blocks: div2, a CML
divide-by-2, then cml2cmos, which converts to vddl levels, and tspc_div8, three TSPC divide-by-2 stages. A
second div2 with its outputs open loads divq's Q output exactly as the first loads I. A second tspc_div8
divides the buffered reference to the 62.5 MHz logic clock.

| block | ports | supply |
|---|---|---|
| div2 | vdd vss ip in op on | vdd |
| cml2cmos | vdd vddl vss inp inn out | vdd and vddl |
| tspc_div8 | vddl vss ck out | vddl |

## div2

Two HBT CML latches with npn13G2 track, hold and clock pairs and an nMOS tail of 0.8 mA each, into 440 ohm
rppd loads. The clock is AC-coupled through 30 fF from divq, because divq's outputs sit too close to vdd
for the bottom pair of a two-level stack, and the clock bases are biased from a diode-connected npn13G2
over a resistor divider, so the tails keep their headroom from -40 to 125 C (see the input headroom note).

## cml2cmos

An AC-coupled npn13G2 pair with 2.4 kohm loads gives about 1 V on its collector, which is coupled through
54 fF into a self-biased inverter and a driver on vddl. The inverter alone could not amplify a 0.3 V CML
swing at slow (see the inverter front end note).

## tspc_div8

Three TSPC divide-by-2 stages, each feeding its inverted output back and clocking the next through an
inverter. The first stage is sized to toggle at 5.1 GHz or more at slow, hot and cold and at 1.14 V, which
is 25 % above the 4.1 GHz it sees at 16.4 GHz. The other two stages are near minimum size.

## Benches

- `benches/fbdiv_typ.sp` drives div2 from a 0.35 V a side sine behind 300 ohm at 8 and 8.2 GHz (the I
  output at 16 and 16.4 GHz), with the chain loaded by a kit flip-flop clock pin and 5 fF. It prints the
  division ratio, the fb duty cycle, each block's current and the delay from the input to fb.
- `benches/tspc_toggle.sp` drives cml2cmos from a 0.3 V a side sine behind 440 ohm (div2's output at
  slow) at 4.5, 5.1, 5.3, 5.5, 6 and 7 GHz and checks that every fb period is eight input periods. It
  prints the highest frequency below the first failure (f_max), which must be 5.1 GHz or more. It also
  divides a 500 MHz CMOS clock, as the logic clock chain does.

## Crossings

Both benches were run once at each crossing of the specification's ranges, on the schematic, with a header
of the corner changed as listed (run folders under build/quad/cross). The passives crossings keep tt
transistors and HBTs.

| crossing | ratio at 8 and 8.2 GHz | fb duty (%) | input to fb (ps) | div2 (mA) | cml2cmos vdd, vddl (mA) | tspc_div8 (mA) | f_max (GHz) |
|---|---|---|---|---|---|---|---|
| slow, -40 C | 16, 16 | 47.8 | 587 | 1.40 | 0.50, 0.15 | 0.11 | 5.3 |
| fast, 125 C, 1.71 V and 1.14 V | 16, 16 | 48.7 | 407 | 1.83 | 0.56, 0.19 | 0.11 | 7.0 or more |
| typ, passives wcs | 16, 16 | 48.5 | 444 | 1.61 | 0.54, 0.19 | 0.12 | 7.0 or more |
| typ, passives bcs | 16, 16 | 48.5 | 435 | 1.90 | 0.63, 0.19 | 0.12 | 7.0 or more |

The chain divides by 16 at every crossing, and the first TSPC stage with its converter reaches 5.1 GHz
everywhere. The thinnest margin is at slow, where f_max is 5.3 GHz both at -40 C and at the corner's own
125 C (5.5 GHz fails at both), which is 4 % over the 5.1 GHz requirement. The reference chain divides the
500 MHz clock to a 16 ns period with 49.7 to 49.8 % duty at every crossing. "7.0 or more" means that the
highest frequency of the sweep divided correctly.

A run of fbdiv_typ.sp takes 32 to 56 s of CPU and a run of tspc_toggle.sp 133 to 156 s.
