# Peak detector: low coupling ratio at the gates

With 10 fF coupling capacitors and 20 kohm gate resistors, the gate swing was 0.77 of the swing at tp (0.53 V peak for 0.70 V). The gate resistor's own capacitance and the thick-oxide follower's gate form about 3 fF to ground, and the detector step came out near 8 mV a code, close to the comparator's noise and kickback.

The coupling capacitors are now 20 fF and the gate resistors 10 kohm (about 1 fF of their own), so the gate swing is 0.89 of the pin swing. The input capacitance seen from tp, measured by an ac run at 16 GHz, is 2.4 fF, and the high-pass corner stays near 0.7 GHz.
