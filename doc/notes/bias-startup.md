# Bias: slow start-up and overshoot at enable

With only a pull-down kick on g, the amplifier output y had to climb from 0 to about 0.8 V on the small
error of a half-started core, and vbase took 7 us to settle after en. A weak nMOS follower from x now lifts
y while the start-up is active. Settling to 1 % takes 1.3 us at typ, 2.7 us at slow and 0.9 us at fast.

A stronger follower (1u/1u) settles slow in 1.6 us but overshoots at fast to 354 uA on itail and 1.85 V on
vbase. With 1u/2u the fast peaks are 266 uA and 1.71 V for about 0.3 us, while typ peaks at 172 uA and
1.35 V and slow does not overshoot. The vbase peak comes mostly from the buffer, whose 80 uA pull-up turns
on before its first stage. This is still open.
