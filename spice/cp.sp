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
* The nMOS cascode gates come from a replica diode at the output current density, stacked on a
* resistor drop that tracks iref, so the down sources keep about 0.2 V across them.
xbn1 bp iref vss vss sg13_lv_nmos w=4u l=1u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u ; 20 uA for the nMOS cascode bias
xbp1 bp bp vdd vdd sg13_hv_pmos w=8u l=1u ng=2 ad=2.4p as=4.8p pd=9.2u ps=18.4u ; thick, vcasn falls to 0 V while disabled
xbp2 vcasn bp vdd vdd sg13_hv_pmos w=8u l=1u ng=2 ad=2.4p as=4.8p pd=9.2u ps=18.4u ; thick, vcasn falls to 0 V while disabled
xbcn vcasn vcasn sbn vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u ; a tenth of the proportional cascode
xrbn sbn vss vss rppd w=1u l=37.5u ; about 0.2 V at 20 uA
xbcnoff vcasn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; cascodes off while disabled
xcasn vcasn vss cap_cmim w=15u l=15u ; holds the cascode gates against switching kicks, small for a quick enable

* PROPORTIONAL DOWN SOURCE
xpdns tpdn iref vss vss sg13_lv_nmos w=20u l=1u ng=20 ad=3.4p as=3.74p pd=26.8u ps=29.48u ; base, two quarters of the full current
xpdns0 tpdn vn0 vss vss sg13_lv_nmos w=10u l=1u ng=10 ad=1.7p as=2.04p pd=13.4u ps=16.08u ; icp0 adds a quarter
xpdns1 tpdn vn1 vss vss sg13_lv_nmos w=20u l=1u ng=20 ad=3.4p as=3.74p pd=26.8u ps=29.48u ; icp1 adds two quarters

* PROPORTIONAL DOWN STEERING
xpdnon opdn gdnon tpdn vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=1.7p pd=9.36u ps=11.7u ; gate load equal to the up switch
xpdnoff dpdn gdnoff tpdn vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=1.7p pd=9.36u ps=11.7u ; matches its pair
xpdnc vc vcasn opdn vss sg13_hv_nmos w=40u l=0.45u ng=8 ad=12p as=15p pd=44.8u ps=56u ; shields the pair from the output
xpdndc dump vcasn dpdn vss sg13_hv_nmos w=40u l=0.45u ng=8 ad=12p as=15p pd=44.8u ps=56u ; dump side equal to the output side

* UP SOURCE BIAS
* A tenth of the down source, with the same code segments, feeds the diode at vbp, and the
* replica amplifier adds or takes up to about a third of it. The amplifier's current goes into a
* low-impedance node, so the trim loop has one pole and no start-up slewing.
xubs ubs iref vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u ; base, as the integral source
xubs0 ubs vn0 vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; icp0
xubs1 ubs vn1 vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u ; icp1
xubc vbp vcasn ubs vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u ; vbp reaches vdd while disabled
xubd vbp vbp vdd vdd sg13_hv_pmos w=18u l=0.5u ng=3 ad=7.2p as=7.2p pd=26.4u ps=26.4u ; a tenth of the proportional source

* UP CASCODE BIAS
* Mirror of the nMOS cascode bias. A pMOS diode at the cascode's current density sits on a resistor
* drop below vdd, so the up switch drains idle near their loaded level and never follow vc or vi
* down, which kept 1.93 V across an off switch with vi at 0 V at fast and 125 C.
xbn2 bcp iref vss vss sg13_lv_nmos w=3.7u l=1u ng=4 ad=0.629p as=0.944p pd=5.06u ps=7.59u ; 20 uA, as xbn1
xbcn2 vcasp vcasn bcp vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u ; off while disabled, keeps vdd off xbn2
xbcp vcasp vcasp sbp vdd sg13_hv_pmos w=6u l=0.4u ng=1 ad=3.6p as=3.6p pd=13.2u ps=13.2u ; a tenth of the proportional cascode
xrbp vdd sbp vss rppd w=1u l=56u ; about 0.3 V at 20 uA
xcasp vdd vcasp cap_cmim w=15u l=15u ; as vcasn

* PROPORTIONAL UP SOURCE
xpups tpup vbp vdd vdd sg13_hv_pmos w=180u l=0.5u ng=30 ad=27p as=28.8p pd=207u ps=220.8u ; wide, saturated down to 0.2 V, which vc 1.4 V leaves at slow

* PROPORTIONAL UP STEERING
xpupon opup gupon tpup tpup sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=1.7p pd=9.36u ps=11.7u ; small gate keeps the drive current down
xpupoff dpup gupoff tpup tpup sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=1.7p pd=9.36u ps=11.7u ; matches its pair
xpupc vc vcasp opup vdd sg13_hv_pmos w=60u l=0.4u ng=12 ad=18p as=21p pd=67.2u ps=78.4u ; shields the pair from the output
xpupdc dump vcasp dpup vdd sg13_hv_pmos w=60u l=0.4u ng=12 ad=18p as=21p pd=67.2u ps=78.4u ; dump side equal to the output side

* INTEGRAL DOWN SOURCE
xidns tidn iref vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u ; base, two quarters of the full current
xidns0 tidn vn0 vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; icp0 adds a quarter
xidns1 tidn vn1 vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u ; icp1 adds two quarters

* INTEGRAL DOWN STEERING
xidnon oidn gdnon tidn vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u ; a tenth of the proportional pair
xidnoff didn gdnoff tidn vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u ; matches its pair
xidnc vi vcasn oidn vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u ; shields the pair from the output
xidndc dump vcasn didn vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u ; dump side equal to the output side

* INTEGRAL UP SOURCE AND STEERING
xiups tiup vbp vdd vdd sg13_hv_pmos w=18u l=0.5u ng=3 ad=7.2p as=7.2p pd=26.4u ps=26.4u ; a tenth of the proportional source
xiupon oiup gupon tiup tiup sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u ; a tenth of the proportional pair
xiupoff diup gupoff tiup tiup sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u ; matches its pair
xiupc vi vcasp oiup vdd sg13_hv_pmos w=6u l=0.4u ng=1 ad=3.6p as=3.6p pd=13.2u ps=13.2u ; shields the pair from the output
xiupdc dump vcasp diup vdd sg13_hv_pmos w=6u l=0.4u ng=1 ad=3.6p as=3.6p pd=13.2u ps=13.2u ; dump side equal to the output side

* DRIVE TAIL BIAS
* Both tails hang on diodes of their own, so their gate area stays off iref, which settles at enable.
xbn3 bdl iref vss vss sg13_lv_nmos w=3.7u l=1u ng=4 ad=0.629p as=0.944p pd=5.06u ps=7.59u ; 20 uA
xbdl bdl bdl vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.68p as=1.02p pd=4.68u ps=7.02u ; thin, matches the down tail
xbpu bun bdl vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.68p as=1.02p pd=4.68u ps=7.02u ; 20 uA into the up tail diode
xbun bun bun vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; same length as the up tail

* UP DRIVE
* Current-mode stage, DC coupled, so every gate level follows up and upb and none is held on charge.
* The tail steers into one of two rppd loads, about 1 V of swing. The loads hang 0.1 V below vdd, so
* the off gate rests just above the switch source and the gates cross where both switches still
* conduct. With the loads at vdd the up source stalled at each edge and the null moved by +10 ps.
* The thick cascodes keep vdd off the thin pair.
xutail utail bun vss vss sg13_lv_nmos w=80u l=0.5u ng=16 ad=13.6p as=14.4p pd=96u ps=104u ; about 1 mA, its loads about 1 V at every corner
xuon guponc up utail vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.2p pd=11.7u ps=14.6u ; steers fully with vddl at its gate
xuoff gupoffc upb utail vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.2p pd=11.7u ps=14.6u ; matches its pair
xuonc gupon vdd guponc vss sg13_hv_nmos w=40u l=0.45u ng=8 ad=12p as=15p pd=44.8u ps=56u ; wide, about 0.3 V at slow and 125 C
xuoffc gupoff vdd gupoffc vss sg13_hv_nmos w=40u l=0.45u ng=8 ad=12p as=15p pd=44.8u ps=56u
* A cascode whose pair is off would let its source creep to within a subthreshold drop of vdd, 1.66 V
* over a grounded gate at fast and 125 C. A bleed to vss holds each source about 0.5 V lower.
xbluon guponc vss vss rhigh w=0.5u l=40u ; about 100 kohm, on while disabled too
xbluoff gupoffc vss vss rhigh w=0.5u l=40u
xrutop vdd gutop vss rppd w=4u l=1.5u ; about 100 ohm, the off gate about 0.1 V over the switch source at slow
xruon gutop gupon vss rppd w=2u l=7.6u ; 1 kohm, with the tail about 1 V
xruoff gutop gupoff vss rppd w=2u l=7.6u

* DOWN DRIVE
* The same stage turned over. The pMOS pair has its gates at 0 and vddl, so its common source sits
* near 1.1 V and the on device works in triode, which lets the load rise to about 1 V. No node of
* this stage goes above about 1.3 V, so it needs no cascode.
xdtail dtail bdl vdd vdd sg13_lv_pmos w=150u l=1u ng=30 ad=25.5p as=28.9p pd=180u ps=197u ; about 0.85 mA, so the pair crosses near the up pair's overdrive
xdon gdnon dnb dtail dtail sg13_lv_pmos w=24u l=0.13u ng=8 ad=4.1p as=4.8p pd=27.5u ps=32u ; wide, triode at about 0.1 V
xdoff gdnoff dn dtail dtail sg13_lv_pmos w=24u l=0.13u ng=8 ad=4.1p as=4.8p pd=27.5u ps=32u ; matches its pair
xrdon gdnon vss vss rppd w=2u l=7.6u ; 1 kohm, as the up loads
xrdoff gdnoff vss vss rppd w=2u l=7.6u

* INPUT LOAD BALANCE
* Every pfd output sees one nMOS and one pMOS pair gate, so the four outputs are equally loaded.
xupdum vddl up vddl vddl sg13_lv_pmos w=24u l=0.13u ng=8 ad=4.1p as=4.8p pd=27.5u ps=32u ; as the down pair
xupbdum vddl upb vddl vddl sg13_lv_pmos w=24u l=0.13u ng=8 ad=4.1p as=4.8p pd=27.5u ps=32u
xdndum vss dn vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.2p pd=11.7u ps=14.6u ; as the up pair
xdnbdum vss dnb vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=2.2p pd=11.7u ps=14.6u

* DUMP NODE
* Every pair dumps its current here while it is off. Up and down dump currents cancel, and the
* amplifier below trims the up sources until this node sits at vc.
xcdump dump vss cap_cmim w=73u l=73u ; 8 pF, trim loop near 40 MHz by hand, soaks up unbalanced pulses

* REPLICA AMPLIFIER
* Two input pairs of opposite type, so that one of them works wherever vc lies in the window,
* each feeding mirrors that sum their current into vbp. Every device is thick oxide, because vc and
* the dump node can reach either rail.
xant ntail iref vss vss sg13_lv_nmos w=6u l=4u ng=3 ad=1.02p as=1.36p pd=7.36u ps=10.72u ; about 7.5 uA, gain and range of the trim
xan1 pa dump ntail vss sg13_hv_nmos w=20u l=1u ng=4 ad=6p as=9p pd=23u ps=34.5u ; wide, weak inversion keeps the tail in saturation
xan2 pb vc ntail vss sg13_hv_nmos w=20u l=1u ng=4 ad=6p as=9p pd=23u ps=34.5u
xapd1 pa pa vdd vdd sg13_hv_pmos w=10u l=1u ng=2 ad=3p as=6p pd=11.2u ps=22.4u ; wide, leaves the pair 0.4 V at the top of the window
xapd2 pb pb vdd vdd sg13_hv_pmos w=10u l=1u ng=2 ad=3p as=6p pd=11.2u ps=22.4u
xapt ptail bp vdd vdd sg13_hv_pmos w=3u l=1u ng=1 ad=1.8p as=1.8p pd=7.2u ps=7.2u ; about 7.5 uA
xap1 na dump ptail vdd sg13_hv_pmos w=20u l=1u ng=4 ad=6p as=9p pd=23u ps=34.5u
xap2 nb vc ptail vdd sg13_hv_pmos w=20u l=1u ng=4 ad=6p as=9p pd=23u ps=34.5u
xand1 na na vss vss sg13_hv_nmos w=10u l=1u ng=2 ad=3p as=6p pd=11.2u ps=22.4u
xand2 nb nb vss vss sg13_hv_nmos w=10u l=1u ng=2 ad=3p as=6p pd=11.2u ps=22.4u
xamb mb pb vdd vdd sg13_hv_pmos w=10u l=1u ng=2 ad=3p as=6p pd=11.2u ps=22.4u ; vc side of the nMOS pair, turned down
xambd mb mb vss vss sg13_hv_nmos w=10u l=1u ng=2 ad=3p as=6p pd=11.2u ps=22.4u
xanb ma nb vss vss sg13_hv_nmos w=10u l=1u ng=2 ad=3p as=6p pd=11.2u ps=22.4u ; vc side of the pMOS pair, turned up
xanbd ma ma vdd vdd sg13_hv_pmos w=10u l=1u ng=2 ad=3p as=6p pd=11.2u ps=22.4u
xaop1 vbp pa vdd vdd sg13_hv_pmos w=10u l=1u ng=2 ad=3p as=6p pd=11.2u ps=22.4u ; raises vbp as the dump node rises
xaop2 vbp ma vdd vdd sg13_hv_pmos w=10u l=1u ng=2 ad=3p as=6p pd=11.2u ps=22.4u
xaon1 vbp mb vss vss sg13_hv_nmos w=10u l=1u ng=2 ad=3p as=6p pd=11.2u ps=22.4u ; lowers vbp as vc rises
xaon2 vbp na vss vss sg13_hv_nmos w=10u l=1u ng=2 ad=3p as=6p pd=11.2u ps=22.4u
xaoff vbp enh vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u ; up sources off while disabled

.ends
