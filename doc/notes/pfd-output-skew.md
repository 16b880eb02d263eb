# PFD output skew

The first cut drove up from Q and upb from Q_N of the kit flip-flop, each through two inverters. Inside the
flip-flop Q_N comes one inverter ahead of Q, so upb crossed 45 ps before up, and the same on dn. With
inverters alone the two paths always differ by one stage, because each stage also flips the polarity.

We now take both outputs from Q. The up path has two inverters (inv_2, inv_4) and the upb path has a pass
gate that is always on in place of the first inverter, then the same inv_4. At typ the crossings now lie
within 15 ps on the rising edge of up and 2 ps on the falling edge.
