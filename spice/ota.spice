.subckt ota VDDA VSS EN INP INM OUT IBIAS

* ENABLE
Xenp ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-DOWN CLAMPS
Xoffbp1 IBIAS EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoffbp2 VBP2 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoffmir MIRROR EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoffbn1 VBN1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoffbn2 VBN2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REFERENCE DIODE
Xref1 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pMOS unit of 0.125 uA, gm/ID 20
Xref2 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAIL
Xtail1 TAIL IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four units, 0.5 uA
Xtail2 TAIL IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail3 TAIL IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail4 TAIL IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
* The body is tied to the source and L is short to hold VSG near 0.9 V at ss_cold, because the
* tail has under 0.2 V left there. The offset is sampled every cycle, so matching is not the limit.
Xinp FOLDL INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; weak inversion, gm/ID 20
Xinm FOLDR INM TAIL TAIL sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* SINKS
Xsinkl1 FOLDL VBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nMOS unit of 0.125 uA, L=8 for output resistance
Xsinkl2 FOLDL VBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsinkl3 FOLDL VBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsinkl4 FOLDL VBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsinkr1 FOLDR VBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsinkr2 FOLDR VBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsinkr3 FOLDR VBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsinkr4 FOLDR VBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CASCODES
Xcasnl MIRROR VBN2 FOLDL VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 25, L=2 for gain
Xcasnr OUT VBN2 FOLDR VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcaspl MIRROR VBP2 TOPL VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 18, short to keep the mirror pole high
Xcaspr OUT VBP2 TOPR VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TOP MIRROR
Xtopl TOPL MIRROR VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.25 uA, small gate area for the mirror pole
Xtopr TOPR MIRROR VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CASCODE BIAS
* The narrow long diodes run at about 40 times the density of the cascodes, which leaves 0.15 to 0.2 V
* across the sinks and the top mirror in weak inversion.
Xfeedbn1 VBN1 IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiobn1 VBN1 VBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfeedbn2 VBN2 IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiobn2 VBN2 VBN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xfeedbp2 VBP2 VBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdiobp2 VBP2 VBP2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ota
