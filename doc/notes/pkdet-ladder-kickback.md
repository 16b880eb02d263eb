# Peak detector: comparator kickback on the ladder

The first threshold was a binary rppd string in series with the detector's level-shift follower, each segment shorted by a transmission gate when its bit was 0. In a four-amplitude run the detector output (pb - db) dipped to -0.24 V 1 ns after a clock edge and was still 0.1 V low 3 ns later. The comparator's input pair couples the tail step into both inputs, and the string put a code-dependent resistance (up to about 200 kohm) in front of one input only, so the kick was not common mode. The same string made a code step settle with a time constant of about 10 ns.

The threshold is now a current-steering DAC. Binary unit sinks (0.5 uA) are steered by thr either through a fixed rppd (xrt) into the comparator input pkb or straight into the follower source pb. The follower current is the same at every code. The dummy side has an equal resistor (xrtm) and a 20 fF capacitor at each comparator input, so both inputs see the same source and the kick is common mode.
