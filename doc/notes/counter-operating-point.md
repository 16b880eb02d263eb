# Counter: no DC operating point

After the static latches were connected correctly, the transient's operating point failed ("timestep too small", gmin and source stepping both failed). Each static latch has two stable states, and the counter holds more than twenty of them, so the DC problem has many solutions and the solver did not settle on one.

The testbench now ramps vddl from 0 over 2 ns and starts the transient with uic while clr is high, as at power-up. clr then sets every state that matters. The reference monitor clears itself on the first reference edges.
