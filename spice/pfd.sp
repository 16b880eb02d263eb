.subckt pfd vddl vss ref fb up upb dn dnb clr outwin

* PHASE FLOPS
xtie high vddl vss sg13g2_tiehi
xflopup qu qun ref high rstb vddl vss sg13g2_dfrbp_1
xflopdn qd qdn fb high rstb vddl vss sg13g2_dfrbp_1

* RESET WITH DELAY
xrstnand both qu qd vddl vss sg13g2_nand2_1 ; smallest, light load
xrstdly rstb both vddl vss sg13g2_buf_1 ; about 65 ps, with the nand about 120 ps of reset delay

* UP OUTPUTS
* The pass gate stands in for the inverter of the other path, so up and upb cross together.
xupa upa qu vddl vss sg13g2_inv_2 ; drives the inv_4 quickly
xupdrv up upa vddl vss sg13g2_inv_4 ; two steering gates and route
xupgn qu vddl upbp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; delay of the inverter it replaces
xupgp qu vss upbp vddl sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; delay of the inverter it replaces
xupbdrv upb upbp vddl vss sg13g2_inv_4 ; same as up

* DOWN OUTPUTS
* The down pulse is held back by about the up mirror delay, so the two currents overlap in
* time at the pump output and the ripple on vc stays small.
xdndly1 qdd1 qd vddl vss sg13g2_buf_1 ; two buffers, about the mirror delay
xdndly2 qdd qdd1 vddl vss sg13g2_buf_1
xdna dna qdd vddl vss sg13g2_inv_2 ; same as up
xdndrv dn dna vddl vss sg13g2_inv_4 ; same as up
xdngn qdd vddl dnbp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; delay of the inverter it replaces
xdngp qdd vss dnbp vddl sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; delay of the inverter it replaces
xdnbdrv dnb dnbp vddl vss sg13g2_inv_4 ; same as up

* OUT-OF-WINDOW FLAG
xclrinv clrb clr vddl vss sg13g2_inv_1
xwinup1 wupd1 qu vddl vss sg13g2_dlygate4sd3_1 ; window about 750 ps, 300 ps above the zero-error pulse
xwinup2 wupd2 wupd1 vddl vss sg13g2_dlygate4sd3_1
xwinup3 wupck wupd2 vddl vss sg13g2_dlygate4sd1_1
xwinupor wupd wupq qu vddl vss sg13g2_or2_1
xwinupflop wupq wupqn wupck wupd clrb vddl vss sg13g2_dfrbp_1
xwindn1 wdnd1 qd vddl vss sg13g2_dlygate4sd3_1 ; same as up
xwindn2 wdnd2 wdnd1 vddl vss sg13g2_dlygate4sd3_1
xwindn3 wdnck wdnd2 vddl vss sg13g2_dlygate4sd1_1
xwindnor wdnd wdnq qd vddl vss sg13g2_or2_1
xwindnflop wdnq wdnqn wdnck wdnd clrb vddl vss sg13g2_dfrbp_1
xwinor outwin wupq wdnq vddl vss sg13g2_or2_1
.ends
