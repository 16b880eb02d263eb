# VCO: the operating table's base-bias code against the phase-noise optimum

What failed: the row vco_pn_table_code asks that the operating table's base-bias code lie within one code
of the vcogain bench's best code (phase noise at 10 MHz, the VCO's own devices from the ISF and `.noise`,
band nearest 16 GHz, vc 0.9 V, tail code 8). In the clean-clone CI run of 4411f5d the best codes read 10,
13 and 7 at typ, slow and fast against the table's 8, 13 and 5.

Cause: the curve is steep toward small vdd - vbase, where the pair's collector-base junction conducts, and
flat on the other side; at fast it lies within about 0.1 dB from code 4 to 7, which is about the estimate's
own spread between runs, so the best code moves by two or three codes with small changes of the design.
The VCO's quieter tail filter (doc/notes/vco-tail-filter-bypass.md) moved the typ optimum from 9 to 10.
More base bias also deepens K_v's dip at the top of the window, and vco_kv_span (at most 2) is the
binding row at fast.

## Attempts

1. to 3. In the design states before the restaggered slices, the table at fast was set to 6, 4 and 5 in
   turn after the bench's best code; the next runs read best codes 4, 6 and 7, as the pending entry
   recorded them after the CI run of e8774dc (the runs' commits were not kept in that entry).
4. The table at 6 at fast on 4411f5d (vcogain at fast outside CI, a worktree with only the table and the
   tank configuration's codes changed): vco_pn_table_code met (+1), but vco_kv_span read 2.013 against
   at most 2 (1.865 at code 5), vco_pushing 0.162 and vco_pushing_1mhz 0.281 (0.125 and 0.166 at code 5).
   The table keeps 5 at fast.
5. The table at 9 at typ on 4411f5d (vcogain at typ outside CI, the same kind of worktree): the row met
   (+1), vco_kv_span 1.948 and vco_reach 2.57 still met (1.846 and 2.62 at code 8), while vco_pushing
   rose from 0.069 to 0.128 and vco_pushing_1mhz from 0.116 to 0.191, both rows already missed at other
   corners and standing in `signoff/pending`. The table takes 9 at typ, since the operating point is to
   sit at the phase-noise optimum.
6. divq's clock buffer with twice its tail loads the collectors more, and the tank's swing fell by 2 to 4 %.
   In the clean-clone CI run of 5705cb5 the best codes read 11, 14 and 6 against the table's 9, 13 and 5
   (+2 at typ, +1 at slow and fast); the typ curve lay within 0.03 dB from code 9 to 11. With the table at
   10 at typ (`signoff sim` of vcogain at typ on 3597028) the row read +1, vco_kv_span 1.959 and vco_reach
   2.58 (1.886 and 2.62 at code 9), while vco_pushing rose from 0.131 to 0.179 and vco_pushing_1mhz from
   0.169 to 0.236. The table takes 10 at typ.

## Open

In the clean-clone CI run of 3597028 the row is met at every corner (best codes 11, 14 and 6 against the
table's 10, 13 and 5), each at the edge of its window. The curve stays flat near its optimum, so a small
change of the design can move the best code by two again.
