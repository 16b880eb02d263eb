.subckt div2 vdd vss ip in op on

* CLOCK COUPLING
* The input is AC-coupled because the quadrature divider's outputs sit too close to vdd
* for the bottom pair of a two-level stack.
xcin_p ip ckp cap_cmim w=4.5u l=4.5u ; 30 fF, keeps the leg load near 11 fF
xcin_n in ckn cap_cmim w=4.5u l=4.5u ; 30 fF, keeps the leg load near 11 fF
xrck_p ckp vbck vss rppd w=0.5u l=11.4u ; 6 kohm, 0.5 GHz high-pass corner
xrck_n ckn vbck vss rppd w=0.5u l=11.4u ; 6 kohm, 0.5 GHz high-pass corner

* CLOCK BASE BIAS
* A diode plus resistor puts the clock bases a fixed fraction of (vdd - Vbe) above one Vbe,
* so the tail keeps about 0.3 V at -40 C and the clock pair keeps its Vce at 125 C.
xrbck_top vdd vbck vss rppd w=0.5u l=47u ; 25 kohm, about 25 uA
xqbck vbck vbck vbe_ck vss npn13G2 Nx=1 ; tracks the clock pair Vbe
xrbck_bot vbe_ck vss vss rppd w=0.5u l=36u ; 19 kohm, sets tail headroom near 0.35 V
xcbck vbck vss cap_cmim w=12u l=12u ; 0.2 pF, quiet bias node

* TAIL REFERENCE
xrref vdd nref vss rppd w=0.5u l=22u ; 11.5 kohm, about 0.1 mA
xmref nref nref vss vss sg13_lv_nmos w=3u l=0.3u ng=2 ad=0.57p as=1.02p pd=2.26u ps=3.68u ; unit of the 1:8 mirror

* MASTER LATCH
xrml_p vdd mp vss rppd w=1u l=1.55u ; 440 ohm, 0.35 V swing at 0.8 mA
xrml_n vdd mn vss rppd w=1u l=1.55u ; 440 ohm, 0.35 V swing at 0.8 mA
xqmt_p mn on emt vss npn13G2 Nx=1 ; track pair, near peak fT
xqmt_n mp op emt vss npn13G2 Nx=1 ; track pair, near peak fT
xqmh_p mn mp emh vss npn13G2 Nx=1 ; hold pair
xqmh_n mp mn emh vss npn13G2 Nx=1 ; hold pair
xqmc_t emt ckp etm vss npn13G2 Nx=1 ; clock pair
xqmc_h emh ckn etm vss npn13G2 Nx=1 ; clock pair
xmmt etm nref vss vss sg13_lv_nmos w=24u l=0.3u ng=12 ad=4.56p as=5.46p pd=16.6u ps=19.4u ; 0.8 mA tail, low Vdsat

* SLAVE LATCH
xrsl_p vdd op vss rppd w=1u l=1.55u ; 440 ohm, 0.35 V swing at 0.8 mA
xrsl_n vdd on vss rppd w=1u l=1.55u ; 440 ohm, 0.35 V swing at 0.8 mA
xqst_p on mp est vss npn13G2 Nx=1 ; track pair, near peak fT
xqst_n op mn est vss npn13G2 Nx=1 ; track pair, near peak fT
xqsh_p on op esh vss npn13G2 Nx=1 ; hold pair
xqsh_n op on esh vss npn13G2 Nx=1 ; hold pair
xqsc_t est ckn ets vss npn13G2 Nx=1 ; clock pair
xqsc_h esh ckp ets vss npn13G2 Nx=1 ; clock pair
xmst ets nref vss vss sg13_lv_nmos w=24u l=0.3u ng=12 ad=4.56p as=5.46p pd=16.6u ps=19.4u ; 0.8 mA tail, low Vdsat

.ends div2
