ratings: a small netlist of every rated device kind
.include ratings_cells.sp

vsupply vdd 0 1.8
xtop vdd 0 in out mid stage
xlone out in 0 0 sg13_lv_nmos w=1u l=0.13u
xload out 0 cap_cmim w=5u l=5u
.end
