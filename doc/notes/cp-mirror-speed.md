# Pump up mirror speed

In the first cut the up steering pair switched the whole current into the pMOS mirror, which was off
between pulses. The mirror gate had to travel from cut-off to the on voltage in every cycle, so the up
current reached vc about 400 ps after the dn current and kept a subthreshold tail for more than a
nanosecond. The net charge per cycle was still right, because the gate node returns to the same voltage
each cycle, but vc showed 42 mV peak to peak and the held bench needed five cycles to settle.

We made two changes:

- A keep-alive source feeds a quarter of the nominal current into the mirror at all times, and an equal
  cascoded sink takes it back out of the output. The mirror gate now moves by about 0.15 V and follows the
  pulse within about 150 ps.
- The PFD holds dn and dnb back by two buf_1 (about 130 ps), so the two currents overlap at the output.

The ripple on vc fell to about 12 mV peak to peak at typ. The rest comes from the shape of the up
current, which is a low-passed copy of the pulse. The keep-alive pair adds a small standing current
error to the static phase error (about 0.3 uA at 0.9 V).

The pump no longer has an up mirror. The up current is now switched at the output as the down current is,
and no keep-alive current flows (see cp.md).
