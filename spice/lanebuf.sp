.subckt lanebuf vdd vss inp inn outp outn

* BIAS REFERENCE
xrref vdd nbias vss rppd w=1u l=19.2u ; 0.25 mA from vdd
xmref nbias nbias vss vss sg13_lv_nmos w=10u l=0.2u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; one unit of the tail mirrors

* FIRST STAGE
xrshift vdd top vss rppd w=8u l=0.72u ; 40 mV shift splits the forward base-collector bias between stages
xr1p top ap vss rppd w=2u l=1.46u ; 224 ohm for 0.28 V at 1.25 mA
xr1n top an vss rppd w=2u l=1.46u ; 224 ohm for 0.28 V at 1.25 mA
* Each side is four single-emitter units. The kit draws an HBT's area mismatch once an instance
* (10 % whatever its size), and one device a side left the duty cycle 3 % off at slow.
xq1a an inp e1 vss npn13G2 Nx=1 ; one of four units, 0.31 mA each
xq1b an inp e1 vss npn13G2 Nx=1 ; one of four units, 0.31 mA each
xq1c an inp e1 vss npn13G2 Nx=1 ; one of four units, 0.31 mA each
xq1d an inp e1 vss npn13G2 Nx=1 ; one of four units, 0.31 mA each
xq2a ap inn e1 vss npn13G2 Nx=1 ; one of four units, 0.31 mA each
xq2b ap inn e1 vss npn13G2 Nx=1 ; one of four units, 0.31 mA each
xq2c ap inn e1 vss npn13G2 Nx=1 ; one of four units, 0.31 mA each
xq2d ap inn e1 vss npn13G2 Nx=1 ; one of four units, 0.31 mA each
xm1 e1 nbias vss vss sg13_lv_nmos w=45u l=0.2u ng=10 ad=8.55p as=9.9p pd=48.8u ps=58.4u ; 4.5 units give 1.25 mA at 0.75 V drain

* OUTPUT STAGE
xr2p vdd outp vss rppd w=8u l=2.5u ; 90 ohm for 0.36 V at 4 mA into 90 fF
xr2n vdd outn vss rppd w=8u l=2.5u ; 90 ohm for 0.36 V at 4 mA into 90 fF
xq3a outn ap e2 vss npn13G2 Nx=1 ; one of four units, 1 mA each
xq3b outn ap e2 vss npn13G2 Nx=1 ; one of four units, 1 mA each
xq3c outn ap e2 vss npn13G2 Nx=1 ; one of four units, 1 mA each
xq3d outn ap e2 vss npn13G2 Nx=1 ; one of four units, 1 mA each
xq4a outp an e2 vss npn13G2 Nx=1 ; one of four units, 1 mA each
xq4b outp an e2 vss npn13G2 Nx=1 ; one of four units, 1 mA each
xq4c outp an e2 vss npn13G2 Nx=1 ; one of four units, 1 mA each
xq4d outp an e2 vss npn13G2 Nx=1 ; one of four units, 1 mA each
xm2 e2 nbias vss vss sg13_lv_nmos w=140u l=0.2u ng=28 ad=26.6p as=28.1p pd=151u ps=161u ; fourteen units give 4 mA at 0.7 V drain

.ends lanebuf
