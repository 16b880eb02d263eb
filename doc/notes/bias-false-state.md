# Bias: low false state of the core

Below diode turn-on both core nodes are plain R2 to ground, so they are equal for any current and the
amplifier has nothing to act on. With the start-up released at about a fifth of nominal current, the core
rested there (iref 3 uA) and the operating point landed there at 27 C.

R2 on the b side is now 5 % short. Below turn-on, b is then lower than a and the loop raises the current.
At the real operating point this only adds 0.3 uA of imbalance between the diodes, which the choice of
R1 absorbs. The start-up now also holds on until about 60 % of nominal current.
