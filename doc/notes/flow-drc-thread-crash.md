# Flow: the kit's DRC deck crashed on eight threads

## What failed

In the clean-clone `.ci/run` of 5e1bb36 the flow bench stopped with "the kit's DRC deck did not run whole":
the deck's `sg13g2_maximal` part ended with signal 11 after place and route, so flow_route, flow_drc, the
setup and hold rows, flow_derate and logic_power had no figure and the run ended SIGNOFF FAIL. The same
routed block passed the deck with no error when the flow bench ran alone on the machine.

## Cause

The deck's runner gives every part `threads` equal to its `--density_thr`, whose default is all the
machine's cores, so each of the two parts that ran side by side used eight threads on a machine whose
eight cores the other benches already loaded. KLayout's thread "iHP DRC causes segfaults randomly"
reports random crashes of this deck's multi-threaded checks. The crash was seen once, and a run of the
deck alone on eight threads did not repeat it, so the thread count is the likely cause, not a proven one.

## Fix

`flow/run.py` passes `--density_thr=1`, so each part runs on one thread. Alone on the machine, on the
flow's routed block, the maximal part took 323 s on one thread against 306 s on eight, and the deck
found no error either way.
