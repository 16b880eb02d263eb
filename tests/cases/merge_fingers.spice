* typed case for layout/merge_parallel.py: three fingers of one switch in both orientations, one wider finger,
* two varactor fingers with their well area on one of them, and lines that are not MOS
.subckt cell a b g w vss
X0 a g b vss sg13_lv_nmos ad=0.665p pd=3.88u as=1.19p ps=7.68u w=3.5u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.665p pd=3.88u as=0.665p ps=3.88u w=3.5u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.665p pd=3.88u as=0.665p ps=3.88u w=3.5u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.7p pd=4u as=0.7p ps=4u w=4u l=0.13u pre_layout=0
X4 w g w w sg13_lv_pmos ad=0.38p pd=2.38u as=39.1527p ps=0.41762m w=2u l=0.13u pre_layout=0 rfmode=1
X5 w g w w sg13_lv_pmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u pre_layout=0 rfmode=1
X6 a vss cap_cmim l=3.2u w=3.64u
C0 a vss 1.5f
.ends cell
