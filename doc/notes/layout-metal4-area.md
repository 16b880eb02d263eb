# Layout: Metal4 area in the spine stacks

The kit deck reported M4.d (least Metal4 area 0.144 um2) on the stacks that join a Metal3 track to its
TopMetal2 spine. The kit's via stack leaves a 0.29 by 0.2 um Metal4 landing there, 0.058 um2, which
nothing else on Metal4 joins.

The script adds a 0.4 by 0.4 um Metal4 pad at each such stack. The stacks at the tank tracks get the same
pad on Metal3 and Metal4.
