# Peak detector: comparator kept its last decision

In the first full testbench run, three of the four amplitudes gave cmp = 0 at every tested code, even at code 0 with the detector 26 mV above the threshold. The 1.4 V amplitude, which was above the settling code of 16, gave 1 up to code 30. The comparator repeated whatever it had decided while the detector settled.

The StrongARM outputs drove the nor2 SR latch directly. A nor2 input whose output must switch loads its driver with more Miller charge than one whose output stays put, so the output that had to flip the latch was the slower one. At 26 mV of input the latch still regenerated toward the old state.

Each comparator output now drives its own inverter, and the inverters set a nand2 latch. Both outputs see the same load in every state. In a single-instance run with the detector at 26, 16, 6 and -4 mV from the threshold, the decisions came out 1, 1, 1 and 0, starting from a 0. The decoupling at both comparator inputs was raised to 50 fF, which holds the kick at about 40 mV common mode with about 3 mV between the inputs.
