# refbuf

refbuf squares the 487.5 to 512.5 MHz reference (0.4 to 1.2 Vpp, sine or square, from 50 ohm) into a vddl
clock for the PFD and the logic divider. The input is AC-coupled by a 3 pF cap_cmim into a self-biased
inverter, whose 30 kohm rppd feedback holds its input at the trip point (about 0.55 V). A second inverter
with the same n/p ratio and length squares the signal, and an inv_1 and inv_4 drive the load.

| port | direction | level |
|---|---|---|
| vddl, vss | supply | 1.2 V, 0 V |
| refin | input | 0.4 to 1.2 Vpp from 50 ohm, any DC level |
| out | output | vddl CMOS, in phase with refin |

The first stage is large (32 um and 80 um at 0.39 um) to keep its flicker noise low, and it draws about
0.46 mA at its trip point with a 0.4 Vpp sine. A larger swing drives it off for most of the cycle, so the
current falls (0.16 mA with a 0.8 Vpp square). The coupling corner is a few tens of MHz.

## Results (typ, schematic)

| figure | value | bench |
|---|---|---|
| duty cycle, 0.4 Vpp sine at 487.5 MHz | 49.7 % | pump_typ |
| output high and low | 1.247 V, -0.033 V | pump_typ |
| delay, 0.8 Vpp square | about 190 ps | pump_typ |
| vddl current, 0.8 Vpp square | 0.16 mA | pump_typ |
