.subckt lanebuf vdd vss inp inn outp outn

* BIAS REFERENCE
xrtop vdd bbias vss rppd w=0.5u l=7.0u ; 3.7 kohm puts the bases 0.45 V below vdd
xrref bbias nbias vss rppd w=0.5u l=11.9u ; 6.2 kohm, with the top 0.125 mA from vdd
xmref nbias nbias vss vss sg13_lv_nmos w=5u l=0.2u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u ; half a unit of the tail mirror
xcbb bbias vss cap_cmim w=14u l=14u ; 300 fF holds the base bias

* INPUT COUPLING
* The pair takes divq's outputs through capacitors, so its bases sit below its collectors at every
* corner and one stage is enough. A second stage at divq's level needed its own level shift, and its
* units' junction capacitance on a 130 ohm node moved I against Q more than the one stage does now.
xcip inp bp cap_cmim w=10u l=10u ; 150 fF passes about 90 % of divq's swing
xcin inn bn cap_cmim w=10u l=10u ; 150 fF passes about 90 % of divq's swing
xrbp bp bbias vss rppd w=0.5u l=9.3u ; 4.9 kohm, corner near 0.2 GHz
xrbn bn bbias vss rppd w=0.5u l=9.3u ; 4.9 kohm, corner near 0.2 GHz

* OUTPUT STAGE
* Two single-emitter units a side. The kit draws an HBT's area once an instance, 10 % at any Nx, and
* each unit's share of junction capacitance on divq's outputs moves I against Q, while each unit fewer
* raises the pair's offset and so the duty cycle's spread.
xr2p vdd outp vss rppd w=8u l=4.6u ; 158 ohm for 0.36 V into the lane load at typ
xr2n vdd outn vss rppd w=8u l=4.6u ; 158 ohm for 0.36 V into the lane load at typ
xq3a outn bp e2 vss npn13G2 Nx=1 ; one of two units, 1.25 mA each
xq3b outn bp e2 vss npn13G2 Nx=1 ; one of two units, 1.25 mA each
xq4a outp bn e2 vss npn13G2 Nx=1 ; one of two units, 1.25 mA each
xq4b outp bn e2 vss npn13G2 Nx=1 ; one of two units, 1.25 mA each
xm2 e2 nbias vss vss sg13_lv_nmos w=88u l=0.2u ng=16 ad=16.7p as=18p pd=95u ps=104u ; 8.8 units give 2.5 mA at typ

.ends lanebuf
