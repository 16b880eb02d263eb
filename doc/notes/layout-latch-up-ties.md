# Layout: substrate ties of the wide nMOS devices

The kit deck reported LU.b three times on the first VCO core layout. Parts of the 24-finger tail
devices (21.4 um of diffusion) and of the widest bank switch lay more than 20 um from a substrate tie,
because the only ties were single ptap1 cells at the centre of each row.

Every nMOS group now carries a ptap1 at each end of its diffusion, 1 um clear of the outer strips. The
widest device is 21.4 um, so no part of it is more than about 12 um from a tie.
