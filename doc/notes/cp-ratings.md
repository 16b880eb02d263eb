# Pump thin-oxide ratings

The bias branch that feeds the nMOS cascode replica was a thin-oxide pMOS pair at vdd. While the pump is
disabled vcasn is pulled to 0 V, so that pMOS would see the whole of vdd (1.89 V at fast) from drain to
source. Both devices are now thick oxide. The stress bench also runs the disable edge for this reason.
