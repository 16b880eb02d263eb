# divq tail devices in triode

In the first bias the clock gates sat at 0.80 V and the mirror units were 4 um / 0.3 um, so the mirror gate
needed 0.70 V. The clock pair then left only 78 mV across the tail, and each tail gave 0.92 mA instead of 2 mA.

We widened the mirror unit to 10 um / 0.2 um, which brings its gate to 0.54 V, and raised the clock-gate tap
to 1.03 V with a 2 kohm rppd between the tap and the mirror gate. The tail now has 0.34 V across it, above its
0.2 V saturation voltage, and the tap follows the nMOS threshold.
