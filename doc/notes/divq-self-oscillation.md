# divq free-running too fast

The first cut ran each latch at 2 mA into 165 ohm loads. It divided correctly from 8 to 46 GHz with 0.35 V of
drive, but with no drive it free-ran at 22.8 GHz, so the bottom of its sensitivity curve sat near 46 GHz. At
16 GHz it needed more than 0.1 V a side, and at 0.1 V it ran at the input frequency instead of half of it.

The nMOS clock pair needs about 0.3 V of differential gate drive to steer its current fully. Below that, both
pairs conduct for most of the cycle and the latches behave as an injection-locked ring, which only follows an
input near twice its own frequency. A wider clock pair (32 um) with a 400 fF coupling capacitor did not help.

We halved the latch current to 1 mA and doubled the load to 340 ohm, which keeps the swing and halves the
speed. The ring now free-runs at 13.3 GHz and divides 16 GHz from 0.06 V of drive, and divq draws 2.3 mA
instead of 4.5 mA.
