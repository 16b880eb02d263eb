.subckt tspc_div8 vddl vss ck out

* STAGE 1
* Sized to toggle at 5.1 GHz at the slow corner. Each stage feeds its inverted output
* back to its own input latch.
xmp1_1 n1_1 d_1 vddl vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; two pMOS in series, so wide
xmp2_1 a_1 ck n1_1 vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; two pMOS in series, so wide
xmn1_1 a_1 d_1 vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; falls while the clock is high too
xmp3_1 b_1 ck vddl vddl sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; precharge in half a period
xmn2_1 b_1 a_1 n2_1 vss sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; fast fall of b
xmn3_1 n2_1 ck vss vss sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; fast fall of b
xmp4_1 d_1 b_1 vddl vddl sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; drives d and the buffer
xmn4_1 d_1 ck n3_1 vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; drives d and the buffer
xmn5_1 n3_1 b_1 vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; drives d and the buffer
xmpo_1 q_1 d_1 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clock for stage 2
xmno_1 q_1 d_1 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; clock for stage 2

* STAGE 2
xmp1_2 n1_2 d_2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; near minimum, 2.6 GHz or less
xmp2_2 a_2 q_1 n1_2 vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; near minimum, 2.6 GHz or less
xmn1_2 a_2 d_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; near minimum, 2.6 GHz or less
xmp3_2 b_2 q_1 vddl vddl sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; near minimum, 2.6 GHz or less
xmn2_2 b_2 a_2 n2_2 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; near minimum, 2.6 GHz or less
xmn3_2 n2_2 q_1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; near minimum, 2.6 GHz or less
xmp4_2 d_2 b_2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; near minimum, 2.6 GHz or less
xmn4_2 d_2 q_1 n3_2 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; near minimum, 2.6 GHz or less
xmn5_2 n3_2 b_2 vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; near minimum, 2.6 GHz or less
xmpo_2 q_2 d_2 vddl vddl sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; clock for the next stage
xmno_2 q_2 d_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; clock for the next stage

* STAGE 3
* Near-minimum devices. The dynamic nodes hold for 4 ns at 125 C on the reference chain.
xmp1_3 n1_3 d_3 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; near minimum, 2.6 GHz or less
xmp2_3 a_3 q_2 n1_3 vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; near minimum, 2.6 GHz or less
xmn1_3 a_3 d_3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; near minimum, 2.6 GHz or less
xmp3_3 b_3 q_2 vddl vddl sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; near minimum, 2.6 GHz or less
xmn2_3 b_3 a_3 n2_3 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; near minimum, 2.6 GHz or less
xmn3_3 n2_3 q_2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; near minimum, 2.6 GHz or less
xmp4_3 d_3 b_3 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; near minimum, 2.6 GHz or less
xmn4_3 d_3 q_2 n3_3 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; near minimum, 2.6 GHz or less
xmn5_3 n3_3 b_3 vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; near minimum, 2.6 GHz or less
xmpo_3 qo d_3 vddl vddl sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives the output buffer
xmno_3 qo d_3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; drives the output buffer

* OUTPUT BUFFER
xmpb out qo vddl vddl sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; about 10 fF of fb pins
xmnb out qo vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; about 10 fF of fb pins

.ends tspc_div8
