# Bias: vbase referred to vdd, filtered, and able to source the base current

What failed: the base-bias buffer was a gain-of-3 amplifier on a ground-referred DAC, with an nMOS
output and a fixed 80 uA pull-up. Three faults came from it.

- vbase stood still when vdd moved while the collectors, fed from vdd through the choke, moved with it,
  so the pair's collector-base bias followed the supply.
- The bandgap core's noise reached the tank unfiltered (0.57 uV/rtHz at 1 MHz at typ, code 8).
- At fast and 125 C and tail code 15 the pair's base current passed the pull-up, and vbase sagged by
  about 0.18 V while the stress runs' peaks kept rising.

Fix (`spice/bias.sp`):

- The DAC sinks (27 - vb) units of 5 uA from a 4 kohm rppd to vdd, so vbase = vdd - (27 - vb) x 20 mV
  (0.24 V below vdd at code 15, 0.54 V at code 0 as built first). The code law is the kit's resistor
  ratio times V_bg, so it holds at every corner (bias bench, code step 19.4 to 19.7 mV).
- 2 Mohm of rhigh and 20 pF of cap_cmim to vdd filter the DAC's level at 4 kHz. A 20u/0.5u thick pMOS
  bypasses the resistor while quiet is low.
- The buffer is a follower: an nMOS pair, whose common mode follows vdd with vbase, a pMOS mirror, and
  a 400u/0.5u pMOS output with a 10 uA bleed and 30 pF from vbase to vdd. Sourcing 300 uA moves vbase
  by 2.6 mV at typ (hand run of the block alone). The output capacitor was 10 pF first, and at enable
  vbase then fell 0.3 V under its level while the output slewed on, which took the pair's V_CE to
  1.602 V at fast and 125 C (stress enable run). With 30 pF and a 6 pF Miller capacitor it reads 1.287 V.
- vwell keeps its gain-of-3 amplifier, now with a pMOS output, and its set point passes the same kind of
  filter and bypass.

Two values were chosen against first guesses:

- The filter was first 4 Mohm and 10 pF. Every loop deck puts 1 Gohm from each node to ground, which
  would pull the filtered node about 5 mV low through 4 Mohm (an estimate, 1.33 V over 1 Gohm times
  the resistor). With 2 Mohm and 20 pF the estimate is 2.7 mV, about a seventh of a code. The loop
  benches no longer retry such decks with 1e8 ohm shunts, which would make it ten times larger.
- The DAC first used 0.5 uA units into 40 kohm. Through the bypass the 20 pF then charged with a time
  constant of 0.8 us, and a one-code step was 5 % short 0.5 us later. With 5 uA units into 4 kohm and
  the 20u bypass it is 0.69 mV short at slow and 125 C (bias bench, hand run of be720a2), against 2 mV
  allowed.

vwell then still followed vdd by 0.07, 0.18 and 0.09 V/V at typ, slow and fast (AC runs of the block
alone at 1 kHz), from the bandgap copies' 6 %/V and the output pMOS in triode at 1.71 V. A long 4u/8u
copy for the well's set point moved vwell to 1.39 V and was taken back. The core amplifier and the
well reference were reworked for it (`doc/notes/bias-supply-rejection.md`).
