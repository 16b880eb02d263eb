# Layout: TopMetal1 notches on the tank tracks

After the tank tracks moved to TopMetal2, the kit deck reported TM1.b (TopMetal1 space or notch 1.64 um)
eight times. Each stub that reaches a tank track ends in the kit's via stack, whose TopMetal1 landing is
1.9 um square. Where two stubs of the same net lie less than 3.54 um apart, the two landings leave a gap
under 1.64 um between them.

The script now joins such landings with a TopMetal1 bar along the track, and the deck passes.

The tank tracks later went back to Metal3 (see "Layout: tank wiring load"), and their stubs need no
TopMetal1 landing any more.
