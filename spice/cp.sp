.subckt cp vdd vddl vss up upb dn dnb iref icp1 icp0 en vc vi

* ENABLE AND CODE LOGIC
xenbinv enb en vddl vss sg13g2_inv_1 ; static
xicp0inv icp0b icp0 vddl vss sg13g2_inv_1 ; static
xicp1inv icp1b icp1 vddl vss sg13g2_inv_1 ; static

* ENABLE LEVEL SHIFTER
xlsn1 enbh en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u ; pulls down against the weak cross pair
xlsn2 enh enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u ; pulls down against the weak cross pair
xlsp1 enbh enh vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.3p as=0.3p pd=2.2u ps=2.2u ; weak so a 1.14 V input flips it
xlsp2 enh enbh vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.3p as=0.3p pd=2.2u ps=2.2u ; weak so a 1.14 V input flips it

* REFERENCE MIRROR
xnref iref iref vss vss sg13_lv_nmos w=3.7u l=1u ng=4 ad=0.629p as=0.944p pd=5.06u ps=7.59u ; four units, trimmed 8 % small for the lower drain voltage of the sources
xnoff iref enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; takes the reference while disabled
xcode0 iref icp0 vn0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; gate switch, carries no current
xcode0off vn0 icp0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds the unused segments off
xcode1 iref icp1 vn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; gate switch, carries no current
xcode1off vn1 icp1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds the unused segments off

* CASCODE BIAS
* The cascode gates come from replica diodes at the output current density, stacked on a
* resistor drop that tracks iref, so the sources and mirrors keep about 0.2 V across them.
xbn1 bp iref vss vss sg13_lv_nmos w=4u l=1u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u ; 20 uA for the nMOS cascode bias
xbp1 bp bp vdd vdd sg13_hv_pmos w=8u l=1u ng=2 ad=2.4p as=4.8p pd=9.2u ps=18.4u ; thick, vcasn falls to 0 V while disabled
xbp2 vcasn bp vdd vdd sg13_hv_pmos w=8u l=1u ng=2 ad=2.4p as=4.8p pd=9.2u ps=18.4u ; thick, vcasn falls to 0 V while disabled
xbcn vcasn vcasn sbn vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u ; a tenth of the proportional cascode
xrbn sbn vss vss rppd w=1u l=37.5u ; about 0.2 V at 20 uA
xbcnoff vcasn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; cascodes off while disabled
xbn2 bq iref vss vss sg13_lv_nmos w=4u l=1u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u ; 20 uA for the pMOS cascode bias
xbcp bq bq sbp vdd sg13_hv_pmos w=6u l=0.4u ng=2 ad=1.8p as=3.6p pd=7.2u ps=14.4u ; a tenth of the proportional cascode
xrbp vdd sbp vss rppd w=1u l=37.5u ; about 0.2 V at 20 uA
xcasn vcasn vss cap_cmim w=30u l=30u ; holds the cascode gates against switching kicks
xcasp vdd bq cap_cmim w=30u l=30u ; holds the cascode gates against switching kicks
xbcpoff bq enh vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u ; cascodes off while disabled

* PROPORTIONAL PUMP SOURCES
xpups tpup iref vss vss sg13_lv_nmos w=20u l=1u ng=20 ad=3.4p as=3.74p pd=26.8u ps=29.48u ; base, two quarters of the full current
xpups0 tpup vn0 vss vss sg13_lv_nmos w=10u l=1u ng=10 ad=1.7p as=2.04p pd=13.4u ps=16.08u ; icp0 adds a quarter
xpups1 tpup vn1 vss vss sg13_lv_nmos w=20u l=1u ng=20 ad=3.4p as=3.74p pd=26.8u ps=29.48u ; icp1 adds two quarters
xpdns tpdn iref vss vss sg13_lv_nmos w=20u l=1u ng=20 ad=3.4p as=3.74p pd=26.8u ps=29.48u ; base, two quarters of the full current
xpdns0 tpdn vn0 vss vss sg13_lv_nmos w=10u l=1u ng=10 ad=1.7p as=2.04p pd=13.4u ps=16.08u ; icp0 adds a quarter
xpdns1 tpdn vn1 vss vss sg13_lv_nmos w=20u l=1u ng=20 ad=3.4p as=3.74p pd=26.8u ps=29.48u ; icp1 adds two quarters

* PROPORTIONAL STEERING
xpdnon opdn dn tpdn vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; about 40 mV on, small gate load
xpdnoff dpdn dnb tpdn vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; matches its pair
xpupon opup up tpup vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; about 40 mV on, small gate load
xpupoff dpup upb tpup vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; matches its pair

* PROPORTIONAL CASCODES
xpdnc vc vcasn opdn vss sg13_hv_nmos w=40u l=0.45u ng=8 ad=12p as=15p pd=44.8u ps=56u ; shields the pair from the output
xpdndc vdd vcasn dpdn vss sg13_hv_nmos w=40u l=0.45u ng=8 ad=12p as=15p pd=44.8u ps=56u ; dump side equal to the output side
xpupc gp vcasn opup vss sg13_hv_nmos w=40u l=0.45u ng=8 ad=12p as=15p pd=44.8u ps=56u ; shields the pair from the mirror
xpupdc vdd vcasn dpup vss sg13_hv_nmos w=40u l=0.45u ng=8 ad=12p as=15p pd=44.8u ps=56u ; dump side equal to the output side

* PROPORTIONAL UP MIRROR KEEP-ALIVE
* A quarter of the full current always flows in the mirror, so it never turns fully off
* and follows the up pulse quickly. An equal sink takes the same current back out of the output.
xpka kpa iref vss vss sg13_lv_nmos w=10u l=1u ng=10 ad=1.7p as=2.04p pd=13.4u ps=16.08u ; a quarter of the nominal current
xpkac gp vcasn kpa vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=3p as=6p pd=11.2u ps=22.4u ; same density as the pump cascodes
xpkb kpb iref vss vss sg13_lv_nmos w=10u l=1u ng=10 ad=1.7p as=2.04p pd=13.4u ps=16.08u ; equal to the keep-alive source
xpkbc vc vcasn kpb vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=3p as=6p pd=11.2u ps=22.4u ; equal to the keep-alive cascode

* PROPORTIONAL UP MIRROR
xpmi xpi gp vdd vdd sg13_lv_pmos w=16u l=0.15u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u ; 0.2 V saturation at the full current
xpci gp bq xpi vdd sg13_hv_pmos w=60u l=0.4u ng=12 ad=18p as=21p pd=67.2u ps=78.4u ; input side equal to the output side
xpmo xpo gp vdd vdd sg13_lv_pmos w=16u l=0.15u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u ; equal to the input device
xpco vc bq xpo vdd sg13_hv_pmos w=60u l=0.4u ng=12 ad=18p as=21p pd=67.2u ps=78.4u ; shields the mirror from the output
xpoff gp enh vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u ; mirror off while disabled

* INTEGRAL PUMP SOURCES
xiups tiup iref vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u ; base, two quarters of the full current
xiups0 tiup vn0 vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; icp0 adds a quarter
xiups1 tiup vn1 vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u ; icp1 adds two quarters
xidns tidn iref vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u ; base, two quarters of the full current
xidns0 tidn vn0 vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; icp0 adds a quarter
xidns1 tidn vn1 vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u ; icp1 adds two quarters

* INTEGRAL STEERING
xidnon oidn dn tidn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; about 40 mV on, small gate load
xidnoff didn dnb tidn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; matches its pair
xiupon oiup up tiup vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; about 40 mV on, small gate load
xiupoff diup upb tiup vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; matches its pair

* INTEGRAL CASCODES
xidnc vi vcasn oidn vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u ; shields the pair from the output
xidndc vdd vcasn didn vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u ; dump side equal to the output side
xiupc gi vcasn oiup vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u ; shields the pair from the mirror
xiupdc vdd vcasn diup vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u ; dump side equal to the output side

* INTEGRAL UP MIRROR KEEP-ALIVE
* A quarter of the full current always flows in the mirror, so it never turns fully off
* and follows the up pulse quickly. An equal sink takes the same current back out of the output.
xika kia iref vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; a quarter of the nominal current
xikac gi vcasn kia vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u ; same density as the pump cascodes
xikb kib iref vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; equal to the keep-alive source
xikbc vi vcasn kib vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u ; equal to the keep-alive cascode

* INTEGRAL UP MIRROR
ximi xii gi vdd vdd sg13_lv_pmos w=1.6u l=0.15u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; 0.2 V saturation at the full current
xici gi bq xii vdd sg13_hv_pmos w=6u l=0.4u ng=1 ad=3.6p as=3.6p pd=13.2u ps=13.2u ; input side equal to the output side
ximo xio gi vdd vdd sg13_lv_pmos w=1.6u l=0.15u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; equal to the input device
xico vi bq xio vdd sg13_hv_pmos w=6u l=0.4u ng=1 ad=3.6p as=3.6p pd=13.2u ps=13.2u ; shields the mirror from the output
xioff gi enh vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u ; mirror off while disabled

.ends
