.subckt pfd vddl vss ref fb up upb dn dnb clr outwin

* UP PHASE FLOP
* xu is precharged while ref is low and is discharged by rst. qbu falls on a rising edge of ref
* while xu is high and rises when xu falls, and a weak keeper holds it in between, so up stays
* set after ref falls and stays reset until the next rising edge.
xuxp xu ref vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; precharge has most of a cycle
xuxn xu rst vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u ; wins over the precharge
xuqp qbu xu vddl vddl sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.02p as=1.53p pd=7.36u ps=11.04u ; ends the pulse
xuqn1 qbu ref xuq vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u ; starts the pulse
xuqn2 xuq xu vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xufn qfu qbu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives the keeper alone
xufp qfu qbu vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xukp qbu qfu vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u ; weak keeper
xukn qbu qfu vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u ; weak keeper
xuinv qu qbu vddl vss sg13g2_inv_8 ; output drivers and flag

* DOWN PHASE FLOP
xdxp xd fb vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as up
xdxn xd rst vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u
xdqp qbd xd vddl vddl sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.02p as=1.53p pd=7.36u ps=11.04u
xdqn1 qbd fb xdq vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xdqn2 xdq xd vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xdfn qfd qbd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdfp qfd qbd vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdkp qbd qfd vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xdkn qbd qfd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xdinv qd qbd vddl vss sg13g2_inv_8

* RESET
* One nor of both flops discharges xu and xd together, so both pulses end at the same time
* whichever input came last. Its pull-up is two series pairs in opposite order, because a single
* pair ends the pulses about 15 ps sooner when up is set first, a step in gain at zero error.
xrstp1 rst1 qbu vddl vddl sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u
xrstp2 rst qbd rst1 vddl sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u
xrstp3 rst2 qbd vddl vddl sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u
xrstp4 rst qbu rst2 vddl sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u
xrstn1 rst qbu vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrstn2 rst qbd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* UP OUTPUTS
* The pass gate stands in for the inverter of the other path, so up and upb cross together.
xupa upa qu vddl vss sg13g2_inv_4
xupdrv up upa vddl vss sg13g2_inv_8 ; one nMOS and one pMOS pair gate of the pump drive, as on every output
xupgn qu vddl upbp vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u ; delay of the inverter it replaces
xupgp qu vss upbp vddl sg13_lv_pmos w=4.5u l=0.13u ng=2 ad=0.77p as=1.53p pd=5.18u ps=10.36u
xupbdrv upb upbp vddl vss sg13g2_inv_8

* DOWN OUTPUTS
xdna dna qd vddl vss sg13g2_inv_4
xdndrv dn dna vddl vss sg13g2_inv_8 ; same as up
xdngn qd vddl dnbp vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u
xdngp qd vss dnbp vddl sg13_lv_pmos w=4.5u l=0.13u ng=2 ad=0.77p as=1.53p pd=5.18u ps=10.36u
xdnbdrv dnb dnbp vddl vss sg13g2_inv_8

* OUT-OF-WINDOW FLAG
xclrinv clrb clr vddl vss sg13g2_inv_1
xwinup1 wupd1 qu vddl vss sg13g2_dlygate4sd3_1 ; window about 300 ps above the zero-error pulse
xwinup2 wupck wupd1 vddl vss sg13g2_dlygate4sd1_1
xwinupor wupd wupq qu vddl vss sg13g2_or2_1
xwinupflop wupq wupqn wupck wupd clrb vddl vss sg13g2_dfrbp_1
xwindn1 wdnd1 qd vddl vss sg13g2_dlygate4sd3_1 ; same as up
xwindn2 wdnck wdnd1 vddl vss sg13g2_dlygate4sd1_1
xwindnor wdnd wdnq qd vddl vss sg13g2_or2_1
xwindnflop wdnq wdnqn wdnck wdnd clrb vddl vss sg13g2_dfrbp_1
xwinor outwin wupq wdnq vddl vss sg13g2_or2_1
.ends
