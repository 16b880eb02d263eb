# Layout: simulation cost of Magic's fingers

With the drawn core in the main configuration, the first run of bench `vco` at slow took about two minutes
for each tuning point, where the whole corner had taken 1.2 to 1.7 minutes on the schematic. Magic writes
every finger of a multi-finger device as its own line: the x48 tail mirror as 96 devices, the varactor slices
as 286 and the bank switches as 60, 466 MOS lines against about 40 PSP instances of the schematic, whose
varactors and tail carry `m`. Most of them are the kit's RF varactor model, the costliest device in the
core. The 467 parasitic capacitors cost little beside them.

Fix: `layout/merge_parallel.py` writes Magic's netlist again with each set of parallel fingers (same
terminals, drain and source in either order, same model and geometry) as one device with `m`, each finger
carrying the mean of the set's junction areas and perimeters, so every net keeps the junction Magic
extracted. Both configurations name that file as `extracted`, which signoff matches to the schematic before
it simulates it. `make extract` runs Magic through `signoff extract` into build/magic and merges its netlist
into build/extracted/vco_core_merged.spice. Tests: `tests/test_merge_parallel.py`.

At typ, band 7, tail code 5 and vc 0.9 V the tank bench read 15.5925 GHz and 0.98853 V on Magic's
netlist (hand run, ngspice 45) and 15.5925 GHz and 0.988313 V on the merged one (`signoff run
signoff/vco_core.toml`, same layout); its spec runs took 13 s for three corners and three transients
each, against 67 s for one transient each before.
