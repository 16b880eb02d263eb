# Operating point of the whole deck

The first whole-transistor runs of the lock bench stopped at the operating point, with ngspice reporting
trouble in the bias block's bandgap diode (xbias.xq1). The same bias block converged on its own bench and
inside the smaller settling deck. The kit's MOS models are compiled Verilog-A and add no gmin, so a node
that only joins off switches or dynamic TSPC gates has no DC path, and gmin stepping cannot help. The
counter's and the comparator's latches add many DC solutions. Whether Newton converged then changed with
small edits of the deck, and at the slow corner it failed with every setting tried, also with the bias
block's own operating point given as a node set and with ngspice's transient operating point.

Every lock-bench deck now carries `.options rshunt=1e9` and the bias block's operating point as a node
set, and a failed operating point is retried with 100 Mohm shunts, then gmin 1e-11, then without the node
set, each retry printed in the bench's log. A 1 Gohm shunt leaks at most 2 nA a node, against 10 uA and
more in every bias branch, and offsets the loop's phase by about 0.03 ps through vi. Removing the floating
nodes from the blocks is the better fix and is still to do.
