# Frozen-point noise run with the tank coil in place

The frozen-point .noise run holds the tank and collector nodes at their values at one point of the cycle.
The coil is 2 ohm a half at DC and its centre tap is vbase, so with tp 0.37 V above vbase the operating
point would pass about 0.2 A from the holding source into the bias block's output, and any
common-mode part of the held swing would pull vbase away from its transient value.

Fix: vbase is held as well, at its value from the same instant. Its own noise reaches the oscillator at
low frequency, and the jitter estimate takes that path from the bias block's .noise and the measured
frequency pushing instead. The coil's loss noise is still counted, because at the carrier, where the
frozen-point run is evaluated, each half of the coil is 22.6 ohm of reactance in series with its 2 ohm.
