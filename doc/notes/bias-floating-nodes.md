# Bias: floating nodes under switched current sources

The first DACs put an hv pMOS switch in series with each unit source, between vdd and the source. With a
bit off, the node between the switch and the source had no DC path at all. The PSP devices add no gmin of
their own, so the operating point needed 150 to 250 Newton iterations or failed outright, and the transient
fallback then stopped on the HBT's thermal node (NaN).

We replaced the series switches by a steering pair at the drain of each switched unit, one side to the
output and the other to ground. Every node now has a path in both states, and the operating point
converges in the first Newton run. The price is that the tail DAC draws its full 230 uA whatever the code.
