# Counter: TSPC bits drift while the count is held

We clocked a pair of the counter's TSPC toggle stages a few times and then stopped the clock for 5 us at the slow corner (125 C). Every floating node drifted: the worst output moved from 1.16 V to 0.38 V, and a precharged internal node fell to 0.32 V. A held count would therefore lose its low bits within a few microseconds, and a flipped third stage would also clock the first static stage.

The cause is that a TSPC stage keeps its state on floating nodes whenever its clock stops. Whether the clock stops high or low depends on the count, so a keeper on the output node alone does not make every state static.

The fix keeps the three TSPC stages and adds a readout latch behind each one. The latches are transparent while done is low and close when done rises, after the count has settled. The clock of the first static stage is gated with done (ck3 = nor(q2, done)), so a drifting TSPC stage can no longer clock the static stages.
