.subckt lf vdd vddl vss vc vi vpre preset

* FILTER
* The pumps deliver about 2.5 times their nominal current per unit of phase error near lock, where
* the up pulse is shorter than its switch delay, so R and C1 are sized for that gain.
xr vc vi vss rppd w=2u l=27.6u ; 3.6 kohm, wide for matching and low 1/f
xc1a vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1b vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1c vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1d vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1e vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1f vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1g vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1h vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1i vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1j vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1k vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1l vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1m vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1n vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1o vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1p vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1q vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1r vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1s vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1t vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1u vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1v vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1w vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc1x vi vss cap_cmim w=57.7u l=57.7u ; one of 24, 120 pF
xc2 vc vss cap_cmim w=18.2u l=18.2u ; 0.5 pF ripple capacitor

* PRESET LEVEL SHIFTER
xpreinv preb preset vddl vss sg13g2_inv_1 ; static
xlsn1 onb preset vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u ; pulls down against the weak cross pair
xlsn2 on preb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u ; pulls down against the weak cross pair
xlsp1 onb on vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.3p as=0.3p pd=2.2u ps=2.2u ; weak so a 1.14 V input flips it
xlsp2 on onb vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.3p as=0.3p pd=2.2u ps=2.2u ; weak so a 1.14 V input flips it

* PRESET SWITCHES
xswin vi on vpre vss sg13_hv_nmos w=24u l=0.45u ng=4 ad=7.2p as=10.8p pd=26.4u ps=39.6u ; wide, 4 um read 29 kohm at slow, 3.5 us into C1
xswip vi onb vpre vdd sg13_hv_pmos w=24u l=0.45u ng=4 ad=7.2p as=10.8p pd=26.4u ps=39.6u ; helps the nMOS near vpre
xswcn vc on vpre vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u ; small, C2 only
xswcp vc onb vpre vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u ; helps the nMOS near vpre
.ends
