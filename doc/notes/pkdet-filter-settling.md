# Peak detector: filter slower than its RC

With 30 kohm and 1 pF after the hold node, the detector output at 1.4 V amplitude still rose 10 mV between 150 ns and 200 ns, an effective time constant near 50 ns. The hold node is not a voltage source. The follower's output resistance at 5 uA (about 7 kohm) is in series with the filter resistor, and the hold node itself moves while the filter capacitor draws current through it.

The filter capacitors are now 0.75 pF, which brings the effective time constant back to about 30 ns and keeps the 0.3 us settling budget with margin.
