.subckt lanebuf vdd vss inp inn outp outn

* BIAS REFERENCE
xrref vdd nbias vss rppd w=0.5u l=19.2u ; 0.125 mA from vdd
xmref nbias nbias vss vss sg13_lv_nmos w=5u l=0.2u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u ; half a unit of the tail mirrors

* FIRST STAGE
xrshift vdd top vss rppd w=8u l=0.56u ; 40 mV shift splits the forward base-collector bias between stages
xr1p top ap vss rppd w=4u l=1.69u ; 130 ohm, 0.21 V at 1.6 mA still switches the output stage
xr1n top an vss rppd w=4u l=1.69u ; 130 ohm, 0.21 V at 1.6 mA still switches the output stage
* Each side is four single-emitter units. The kit draws an HBT's area mismatch once an instance
* (10 % whatever its size), and one device a side left the duty cycle 3 % off at slow.
xq1a an inp e1 vss npn13G2 Nx=1 ; one of four units, 0.4 mA each
xq1b an inp e1 vss npn13G2 Nx=1 ; one of four units, 0.4 mA each
xq1c an inp e1 vss npn13G2 Nx=1 ; one of four units, 0.4 mA each
xq1d an inp e1 vss npn13G2 Nx=1 ; one of four units, 0.4 mA each
xq2a ap inn e1 vss npn13G2 Nx=1 ; one of four units, 0.4 mA each
xq2b ap inn e1 vss npn13G2 Nx=1 ; one of four units, 0.4 mA each
xq2c ap inn e1 vss npn13G2 Nx=1 ; one of four units, 0.4 mA each
xq2d ap inn e1 vss npn13G2 Nx=1 ; one of four units, 0.4 mA each
xm1 e1 nbias vss vss sg13_lv_nmos w=58u l=0.2u ng=12 ad=11p as=12.8p pd=63u ps=75u ; 5.8 units give 1.6 mA at typ

* OUTPUT STAGE
xr2p vdd outp vss rppd w=8u l=4u ; 144 ohm for 0.36 V at 2.5 mA, 15 ps into the lane load
xr2n vdd outn vss rppd w=8u l=4u ; 144 ohm for 0.36 V at 2.5 mA, 15 ps into the lane load
xq3a outn ap e2 vss npn13G2 Nx=1 ; one of four units, 0.63 mA each
xq3b outn ap e2 vss npn13G2 Nx=1 ; one of four units, 0.63 mA each
xq3c outn ap e2 vss npn13G2 Nx=1 ; one of four units, 0.63 mA each
xq3d outn ap e2 vss npn13G2 Nx=1 ; one of four units, 0.63 mA each
xq4a outp an e2 vss npn13G2 Nx=1 ; one of four units, 0.63 mA each
xq4b outp an e2 vss npn13G2 Nx=1 ; one of four units, 0.63 mA each
xq4c outp an e2 vss npn13G2 Nx=1 ; one of four units, 0.63 mA each
xq4d outp an e2 vss npn13G2 Nx=1 ; one of four units, 0.63 mA each
xm2 e2 nbias vss vss sg13_lv_nmos w=88u l=0.2u ng=16 ad=16.7p as=18p pd=95u ps=104u ; 8.8 units give 2.5 mA at typ

.ends lanebuf
