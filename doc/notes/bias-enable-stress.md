# Bias: VCO pair over BVCEO while the bias is off and while it starts

The stress bench's enable and supply-ramp runs (fast, 125 C, 1.89 V, schematic) put the largest
cycle-mean V_CE of the VCO pair at 1.89 V against its 1.6 V rating. With en low, vbase sat at 0 V through
the gain divider, the emitters followed it, and the collectors stayed at vdd. After en rose, the tail DAC
and vbase both grew with the core current, so the tail current reached the pair while vbase was still
low. From 250 to 310 ns after en the pair conducted with V_CE falling from 1.77 to 1.64 V. The supply ramp
ended with the same 1.89 V, because the core had not started when vdd arrived.

vbase is now pulled to vdd while en is low and while the start-up node x is high, and x1 is held low
while x is high. x falls once the core carries about 60 % of its current, so the pair sees its tail
current with its bases at vdd, and the amplifier then brings vbase down to its code. An nMOS switch at the
foot of the gain divider opens while en is low, which keeps the block free of a DC path when off. The
bias_typ bench now loads vbase with the VCO's own mirror and pair instead of a resistor, because a
resistor would draw current from the held vbase that the idle pair does not.

After the change the enable and ramp runs give 1.36 V as their largest cycle-mean V_CE (the settled
pair at vb = 8). With vbase held, an idle emitter rests about 0.55 V under vdd, which puts 1.34 V across
the tail mirror's thin-oxide nMOS. Start-up to vbase within 1 % stays at 1.35 us at typ and 2.75 us at
slow, and the en-low vdd current stays under 40 nA at every corner and crossing.
