# Bias: amplifier headroom at 125 C

The core amplifier first drove g directly from a pMOS pair. Its output sat at vdd minus a pMOS gate
voltage while its tail sat at the input level plus one, and at 125 C the two met (0.15 V across the output
device of the pair). The core current then drifted by 30 % between 50 and 125 C. At fast, 1.89 V and
125 C no sizing closes both this case and the tail headroom at 1.71 V and -40 C.

The amplifier now drives an nMOS gate (y), and that nMOS pulls g down through a pMOS diode, so the pair's
output is referred to ground. The base-bias amplifier had the same fault with a pMOS output device. Its
output is now an nMOS with a fixed pull-up of 80 uA.
