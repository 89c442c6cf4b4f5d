.subckt sampler VDDA VSS VEH VEL VBE TOP P1 P2 DV5 DV4 DV3 DV2 DV1 DV0 VB1 VB0

* Each group's first-node switch is on in P1 or while its bit is low, and its
* second-node switch in P2 while its bit is high. A bit that changes in the gap
* therefore only reconnects a plate to the node it already holds.
* Switches are 0.42/0.15 transmission gates. The front end's source resistance,
* not the switch, sets the settling, and small gates take little charge from it.

* PHASE COMPLEMENT
xp1invp P1N P1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1invn P1N P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* GROUP DV5, 16 CU
xdv5s1pa FIRST_DV5 P1N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv5s1pb FIRST_DV5 DV5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv5s1na FIRST_DV5 P1N FIRST_DV5_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv5s1nb FIRST_DV5_STACK DV5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv5s1ip FIRSTB_DV5 FIRST_DV5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv5s1in FIRSTB_DV5 FIRST_DV5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv5s2pa SECONDB_DV5 P2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv5s2pb SECONDB_DV5 DV5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv5s2na SECONDB_DV5 P2 SECONDB_DV5_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv5s2nb SECONDB_DV5_STACK DV5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv5s2ip SECOND_DV5 SECONDB_DV5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv5s2in SECOND_DV5 SECONDB_DV5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv5t1n BOT_DV5 FIRST_DV5 VEH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv5t1p BOT_DV5 FIRSTB_DV5 VEH VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv5t2n BOT_DV5 SECOND_DV5 VEL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv5t2p BOT_DV5 SECONDB_DV5 VEL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdv5_0 TOP BOT_DV5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv5_1 TOP BOT_DV5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv5_2 TOP BOT_DV5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv5_3 TOP BOT_DV5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv5_4 TOP BOT_DV5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv5_5 TOP BOT_DV5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv5_6 TOP BOT_DV5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv5_7 TOP BOT_DV5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv5_8 TOP BOT_DV5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv5_9 TOP BOT_DV5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv5_10 TOP BOT_DV5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv5_11 TOP BOT_DV5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv5_12 TOP BOT_DV5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv5_13 TOP BOT_DV5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv5_14 TOP BOT_DV5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv5_15 TOP BOT_DV5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* GROUP DV4, 8 CU
xdv4s1pa FIRST_DV4 P1N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv4s1pb FIRST_DV4 DV4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv4s1na FIRST_DV4 P1N FIRST_DV4_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv4s1nb FIRST_DV4_STACK DV4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv4s1ip FIRSTB_DV4 FIRST_DV4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv4s1in FIRSTB_DV4 FIRST_DV4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv4s2pa SECONDB_DV4 P2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv4s2pb SECONDB_DV4 DV4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv4s2na SECONDB_DV4 P2 SECONDB_DV4_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv4s2nb SECONDB_DV4_STACK DV4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv4s2ip SECOND_DV4 SECONDB_DV4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv4s2in SECOND_DV4 SECONDB_DV4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv4t1n BOT_DV4 FIRST_DV4 VEH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv4t1p BOT_DV4 FIRSTB_DV4 VEH VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv4t2n BOT_DV4 SECOND_DV4 VEL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv4t2p BOT_DV4 SECONDB_DV4 VEL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdv4_0 TOP BOT_DV4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv4_1 TOP BOT_DV4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv4_2 TOP BOT_DV4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv4_3 TOP BOT_DV4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv4_4 TOP BOT_DV4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv4_5 TOP BOT_DV4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv4_6 TOP BOT_DV4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv4_7 TOP BOT_DV4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* GROUP DV3, 8 CU
xdv3s1pa FIRST_DV3 P1N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv3s1pb FIRST_DV3 DV3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv3s1na FIRST_DV3 P1N FIRST_DV3_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv3s1nb FIRST_DV3_STACK DV3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv3s1ip FIRSTB_DV3 FIRST_DV3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv3s1in FIRSTB_DV3 FIRST_DV3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv3s2pa SECONDB_DV3 P2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv3s2pb SECONDB_DV3 DV3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv3s2na SECONDB_DV3 P2 SECONDB_DV3_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv3s2nb SECONDB_DV3_STACK DV3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv3s2ip SECOND_DV3 SECONDB_DV3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv3s2in SECOND_DV3 SECONDB_DV3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv3t1n BOT_DV3 FIRST_DV3 VEH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv3t1p BOT_DV3 FIRSTB_DV3 VEH VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv3t2n BOT_DV3 SECOND_DV3 VEL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv3t2p BOT_DV3 SECONDB_DV3 VEL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdv3_0 TOP BOT_DV3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv3_1 TOP BOT_DV3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv3_2 TOP BOT_DV3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv3_3 TOP BOT_DV3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv3_4 TOP BOT_DV3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv3_5 TOP BOT_DV3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv3_6 TOP BOT_DV3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv3_7 TOP BOT_DV3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* GROUP DV2, 4 CU
xdv2s1pa FIRST_DV2 P1N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv2s1pb FIRST_DV2 DV2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv2s1na FIRST_DV2 P1N FIRST_DV2_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv2s1nb FIRST_DV2_STACK DV2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv2s1ip FIRSTB_DV2 FIRST_DV2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv2s1in FIRSTB_DV2 FIRST_DV2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv2s2pa SECONDB_DV2 P2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv2s2pb SECONDB_DV2 DV2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv2s2na SECONDB_DV2 P2 SECONDB_DV2_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv2s2nb SECONDB_DV2_STACK DV2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv2s2ip SECOND_DV2 SECONDB_DV2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv2s2in SECOND_DV2 SECONDB_DV2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv2t1n BOT_DV2 FIRST_DV2 VEH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv2t1p BOT_DV2 FIRSTB_DV2 VEH VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv2t2n BOT_DV2 SECOND_DV2 VEL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv2t2p BOT_DV2 SECONDB_DV2 VEL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdv2_0 TOP BOT_DV2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv2_1 TOP BOT_DV2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv2_2 TOP BOT_DV2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv2_3 TOP BOT_DV2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* GROUP DV1, 2 CU
xdv1s1pa FIRST_DV1 P1N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv1s1pb FIRST_DV1 DV1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv1s1na FIRST_DV1 P1N FIRST_DV1_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv1s1nb FIRST_DV1_STACK DV1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv1s1ip FIRSTB_DV1 FIRST_DV1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv1s1in FIRSTB_DV1 FIRST_DV1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv1s2pa SECONDB_DV1 P2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv1s2pb SECONDB_DV1 DV1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv1s2na SECONDB_DV1 P2 SECONDB_DV1_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv1s2nb SECONDB_DV1_STACK DV1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv1s2ip SECOND_DV1 SECONDB_DV1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv1s2in SECOND_DV1 SECONDB_DV1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv1t1n BOT_DV1 FIRST_DV1 VEH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv1t1p BOT_DV1 FIRSTB_DV1 VEH VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv1t2n BOT_DV1 SECOND_DV1 VEL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv1t2p BOT_DV1 SECONDB_DV1 VEL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdv1_0 TOP BOT_DV1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdv1_1 TOP BOT_DV1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* GROUP DV0, 1 CU
xdv0s1pa FIRST_DV0 P1N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv0s1pb FIRST_DV0 DV0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv0s1na FIRST_DV0 P1N FIRST_DV0_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv0s1nb FIRST_DV0_STACK DV0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv0s1ip FIRSTB_DV0 FIRST_DV0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv0s1in FIRSTB_DV0 FIRST_DV0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv0s2pa SECONDB_DV0 P2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv0s2pb SECONDB_DV0 DV0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv0s2na SECONDB_DV0 P2 SECONDB_DV0_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv0s2nb SECONDB_DV0_STACK DV0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv0s2ip SECOND_DV0 SECONDB_DV0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdv0s2in SECOND_DV0 SECONDB_DV0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv0t1n BOT_DV0 FIRST_DV0 VEH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv0t1p BOT_DV0 FIRSTB_DV0 VEH VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv0t2n BOT_DV0 SECOND_DV0 VEL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv0t2p BOT_DV0 SECONDB_DV0 VEL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdv0_0 TOP BOT_DV0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* GROUP VB1, 2 CU
xvb1s1pa FIRST_VB1 P1N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvb1s1pb FIRST_VB1 VB1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvb1s1na FIRST_VB1 P1N FIRST_VB1_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb1s1nb FIRST_VB1_STACK VB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb1s1ip FIRSTB_VB1 FIRST_VB1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvb1s1in FIRSTB_VB1 FIRST_VB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb1s2pa SECONDB_VB1 P2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvb1s2pb SECONDB_VB1 VB1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvb1s2na SECONDB_VB1 P2 SECONDB_VB1_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb1s2nb SECONDB_VB1_STACK VB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb1s2ip SECOND_VB1 SECONDB_VB1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvb1s2in SECOND_VB1 SECONDB_VB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb1t1n BOT_VB1 FIRST_VB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb1t1p BOT_VB1 FIRSTB_VB1 VSS VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb1t2n BOT_VB1 SECOND_VB1 VBE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb1t2p BOT_VB1 SECONDB_VB1 VBE VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcvb1_0 TOP BOT_VB1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcvb1_1 TOP BOT_VB1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* GROUP VB0, 1 CU
xvb0s1pa FIRST_VB0 P1N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvb0s1pb FIRST_VB0 VB0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvb0s1na FIRST_VB0 P1N FIRST_VB0_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb0s1nb FIRST_VB0_STACK VB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb0s1ip FIRSTB_VB0 FIRST_VB0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvb0s1in FIRSTB_VB0 FIRST_VB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb0s2pa SECONDB_VB0 P2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvb0s2pb SECONDB_VB0 VB0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvb0s2na SECONDB_VB0 P2 SECONDB_VB0_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb0s2nb SECONDB_VB0_STACK VB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb0s2ip SECOND_VB0 SECONDB_VB0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvb0s2in SECOND_VB0 SECONDB_VB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb0t1n BOT_VB0 FIRST_VB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb0t1p BOT_VB0 FIRSTB_VB0 VSS VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb0t2n BOT_VB0 SECOND_VB0 VBE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb0t2p BOT_VB0 SECONDB_VB0 VBE VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcvb0_0 TOP BOT_VB0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

.ends sampler
