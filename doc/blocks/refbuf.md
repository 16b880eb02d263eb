# refbuf

refbuf squares the 487.5 to 512.5 MHz reference (0.4 to 1.2 Vpp, sine or square, from 50 ohm) into a vddl
clock for the PFD and the logic divider. The input is AC-coupled by a 3 pF cap_cmim and a 250 ohm rppd into
a self-biased inverter, whose 30 kohm rppd feedback holds its input at the trip point (about 0.55 V). A
second inverter with the same n/p ratio and length squares the signal, and an inv_1 and inv_4 drive the
load. In `pll` that load is two sg13g2_buf_2 cells, one for the PFD (equal to the one on fb) and one for the
logic divider and the counter.

| port | direction | level |
|---|---|---|
| vddl, vss | supply | 1.2 V, 0 V |
| refin | input | 0.4 to 1.2 Vpp from 50 ohm, any DC level |
| out | output | vddl CMOS, in phase with refin |

The first stage is large (32 um and 80 um at 0.39 um) to keep its flicker noise low, and it draws about
0.46 mA at its trip point with a 0.4 Vpp sine. A larger swing drives it off for most of the cycle, so the
current falls (0.16 mA with a 0.8 Vpp square). The coupling corner is a few tens of MHz.

## Results (typ, schematic)

These figures come from pump_typ and were taken before the 250 ohm input resistor was added. The delay
and duty cycle have moved since (see below).

| figure | value | bench |
|---|---|---|
| duty cycle, 0.4 Vpp sine at 487.5 MHz | 49.7 % | pump_typ |
| output high and low | 1.247 V, -0.033 V | pump_typ |
| delay, 0.8 Vpp square | about 190 ps | pump_typ |
| vddl current, 0.8 Vpp square | 0.16 mA | pump_typ |

## Input resistor

The stress bench drives refbuf with the lock bench's reference, a vddl square with 30 ps edges through
50 ohm. At fast and 125 C (1.26 Vpp) its edges reached the first stage's gates almost unfiltered, the gate
to drain capacitance of the large first stage kicked mid from -0.26 to 1.55 V, and the squaring stage's
output followed to -0.39 and 1.65 V. Its nMOS then had 1.653 V from drain to source against the 1.65 V
thin-oxide rating. A 250 ohm rppd between the coupling capacitor and the gates slows the edge there and
brings that device to 1.454 V in the same deck. We also tried an inv_2 in place of the inv_1 (1.642 V),
13.5 fF on the squaring stage's output (1.594 V) and 24 fF on mid (1.625 V). 500 ohm gave 1.385 V but
361 ps of delay.

The resistor adds about 130 ps of delay and moves the duty cycle of a 0.4 Vpp sine by about -1 %. The
PFD and the logic divider use rising edges only, and the lock bench measures the buffer delay before it
places the reference.

## Crossings

One run each, outside CI, of a short deck written for these runs and not kept in the project, with
headers written for the crossing. One instance takes a 0.4 Vpp sine at 487.5 MHz and one a
0.8 Vpp square at 500 MHz through 50 ohm, each loaded by a pfd input, a tspc_div8 and 8 fF of route, the
load before the clock buffers were added. These runs include the input resistor.

| crossing | duty cycle, 0.4 Vpp sine | output high, low | delay, 0.8 Vpp square | vddl current, both |
|---|---|---|---|---|
| typ | 48.8 % | 1.240, -0.029 V | 320 ps | 0.53 mA |
| slow, -40 C | 48.8 % | 1.196, -0.047 V | 364 ps | 0.22 mA |
| fast, 125 C, 1.71/1.14 V | 48.5 % | 1.167, -0.019 V | 320 ps | 0.72 mA |
| typ, passives wcs | 48.6 % | 1.240, -0.029 V | 332 ps | 0.53 mA |
| typ, passives bcs | 48.9 % | 1.240, -0.029 V | 308 ps | 0.53 mA |

The duty cycle is read at 0.6 V at every crossing, also where vddl is 1.14 V. The buffer squares both
inputs at every crossing. At fast, 125 C and 1.14 V its output high sits 27 mV above vddl.
