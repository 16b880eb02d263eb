# Counter: clock gates passed no clock

In the first run the gated reference and gated feedback clocks stayed low (below 20 mV), so the window and the count never started. Every transmission gate had been written with its gate and source terminals swapped. The kit's MOS terminal order is drain, gate, source, bulk.

The transmission gates in the static flip-flops, the two clock gates and the readout latches were rewritten in that order, and the clock gates then passed full pulses.
