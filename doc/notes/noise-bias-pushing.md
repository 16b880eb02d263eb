# VCO phase noise set by the bias core through the tail current

The first phase-noise table counted the tank's own white noise only and ran from -101 to -111 dBc/Hz at
1 MHz. The jitter estimate at typ then showed the bias path 14 dB above it: the free-running VCO reads
about -92 dBc/Hz at 1 MHz once the noise of vbase and of the tail current is turned into frequency
noise by the measured pushing.

- The VCO's frequency moves by 7 to 17 MHz a mA of tail current (fast to slow) and by -34 to -85 MHz a
  volt of vbase. A larger tail current raises the amplitude and with it the collectors' mean
  capacitance.
- The tail current carries 2.8 nA/rtHz at 1 MHz (typ, band 7, vb 5, it 6). The `.noise` contributions
  at the output of the VCO's tail mirror are led by the bandgap core's amplifier pair and loads
  (xp0a, xp0b, xn0a, xn0b, about 1.1 nA/rtHz each, mostly channel thermal noise) and the R2 resistors.
  Their noise sits on the gate line g, which every current source of the block shares, and the VCO's
  x40 mirror carries it into the tail.
- The same core sets the pumps' noise. With up and dn both on, the current into vc carries 520 pA/rtHz
  at 10 kHz, led by the flicker of the core amplifier's nMOS loads, which reaches the pumps through
  iref and does not cancel between up and dn.
- Because the bias part grows with the tail current, the fitted predictor has positive coefficients
  for it and vb, and the calibration cannot trade power for phase noise.

Fix, not built (the bias block is not part of this work): filter the lines that bias the tail DAC and
the pump reference from g, for example an rppd and cap_cmim low pass near 10 kHz before the units'
gates, so that the core's noise above the filter never reaches the tail or iref, and give the core
amplifier's loads more area for lower flicker. The table and predictor must then be run again with
`make fit`.
