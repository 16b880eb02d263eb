# Pump thin-oxide ratings

The bias branch that feeds the nMOS cascode replica was a thin-oxide pMOS pair at vdd. While the pump is
disabled vcasn is pulled to 0 V, so that pMOS would see the whole of vdd (1.89 V at fast) from drain to
source. Both devices are now thick oxide. The stress bench also runs the disable edge for this reason.

The up gates of the steered pump are AC coupled. The first run of the stress bench on it held up high from
the operating point and then released it, which put the gates 2.65 V apart, because the coupling
capacitors had charged with up high. The pump only ever sees up rise from the idle state, so the stress
bench now starts idle and turns up on at 0.5 ns. It reads 1.53 V at fast and 125 C. An up level that is
high at power-up and then falls would still overstress the restore pair until the coupling settles, and no
bench covers that case yet.

With the DC-coupled drive the off up gates rest about 0.15 V below vdd and the up cascodes take their gates
from a replica, so the switch drains stay near vdd - 0.3 V whatever vc and vi do. The rail stress deck now
holds up high from the operating point.
