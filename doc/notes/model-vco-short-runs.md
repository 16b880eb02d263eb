# Short VCO runs for the tuning table

The lock bench reads the loaded VCO in 3 ns runs, 20 cycles from the twentieth. Reading the locking range
that way (27 points at typ) would take about 11 core-minutes, which is the whole model bench's allowance.

Shorter runs read low, because the tank's swing and the varactors' mean capacitance are still settling.
Hand runs of the loaded VCO deck at typ (schematic), band 7:

| run | 0.4 V | 1.4 V | K_v over the window |
|---|---|---|---|
| 3 ns, 2 mA kick, cycles 20 to 40 | 15.7957 GHz | 16.2986 GHz | 502.9 MHz/V |
| 1.5 ns, 2 mA kick, cycles 8 to 20 | 15.7903 GHz | 16.2968 GHz | 506.5 MHz/V |
| 1.2 ns, 10 mA kick, cycles 6 to 18 | 15.7983 GHz | 16.3001 GHz | 501.8 MHz/V |
| 1.2 ns, 30 mA kick, cycles 6 to 18 | 15.8116 GHz | 16.2238 GHz | 412.3 MHz/V |

A 10 mA kick of 10 ps starts the tank near its final swing, so the 1.2 ns run reads within 3 MHz of the
3 ns run and K_v within 0.3 %. A 30 mA kick overshoots the swing and reads 75 MHz low at 1.4 V. The model
bench uses the 10 mA, 1.2 ns run, which costs about 12 core-seconds a point against 25.
