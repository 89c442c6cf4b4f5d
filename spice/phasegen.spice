.subckt phasegen VDDA VSS EN CLK P1 P1B P1E P1EB P2 P2B P2E P2EB STROBE

* CLOCK GATING
* Every gate is L=0.5 or longer because a minimum-length pfet leaks about 20 nA/um
* at ff_hot, which alone would break the power-down budget.
xckgpa CKB CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xckgpb CKB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xckgna CKB CLK CKB_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckgnb CKB_STACK EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckp CK CKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xckn CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STROBE
* STROBE falls again once HOLD1 trips HOLD1B, about 70 ns after the CLK fall at tt (45 ns at ff_hot,
* 130 ns at ss_cold), so the comparator resets in P2 and its reset kick cancels the evaluation kick
* while the ota still holds OUT. A reset at the CLK rise lands on VG just as the unity-gain switch
* opens and is stored there as offset.
xstbdp HOLD1B HOLD1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstbdn HOLD1B HOLD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; low threshold sets the width
xstbpa STROBEN CKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstbpb STROBEN EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstbpc STROBEN HOLD1B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstbna STROBEN CKB STROBEN_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstbnb STROBEN_STACK EN STROBEN_STACK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstbnc STROBEN_STACK2 HOLD1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstbop STROBE STROBEN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xstbon STROBE STROBEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* P2 HOLD DELAY
* Only the falling edge of CK is slowed, by a long pull-up and then a long pull-down.
* P2 and P2E stay closed for at least 50 ns after STROBE rises, while the comparator decides.
xhold1p HOLD1 CK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow rise into 100 fF
xhold1n HOLD1 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchold1 HOLD1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xhold2p CKD HOLD1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2n CKD HOLD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow fall into 35 fF
xchold2 CKD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xreq2pa REQ2B_STACK CK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreq2pb REQ2B CKD REQ2B_STACK VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreq2na REQ2B CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreq2nb REQ2B CKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreq2ip REQ2 REQ2B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreq2in REQ2 REQ2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PHASE 2
xarm2pa ARM2B REQ2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarm2pb ARM2B GO2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarm2na ARM2B REQ2 ARM2B_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarm2nb ARM2B_STACK GO2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearly2p EARLY2 ARM2B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xearly2n EARLY2 ARM2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate2ap LATE2B EARLY2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow rise sets the P2E lead
xlate2an LATE2B EARLY2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclate2 LATE2B VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlate2bp LATE2 LATE2B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlate2bn LATE2 LATE2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2bp P2B LATE2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives the sampler gating and wire
xp2bn P2B LATE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2p P2 P2B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp2n P2 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* P2E sees P2 through two inverters so that it never rises ahead of the loaded P2.
xsense2ap SENSE2B P2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense2an SENSE2B P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense2bp SENSE2 SENSE2B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense2bn SENSE2 SENSE2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2ebpa P2EB EARLY2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp2ebpb P2EB SENSE2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp2ebna P2EB EARLY2 P2EB_STACK VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2ebnb P2EB_STACK SENSE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2ep P2E P2EB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp2en P2E P2EB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PHASE 1
xarm1pa ARM1B CKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarm1pb ARM1B GO1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarm1na ARM1B CKB ARM1B_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarm1nb ARM1B_STACK GO1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearly1p EARLY1 ARM1B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xearly1n EARLY1 ARM1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate1ap LATE1B EARLY1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow rise sets the P1E lead
xlate1an LATE1B EARLY1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclate1 LATE1B VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlate1bp LATE1 LATE1B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlate1bn LATE1 LATE1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1bp P1B LATE1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives the sampler gating and wire
xp1bn P1B LATE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1p P1 P1B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp1n P1 P1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* P1E sees P1 through two inverters so that it never rises ahead of the loaded P1.
xsense1ap SENSE1B P1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense1an SENSE1B P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense1bp SENSE1 SENSE1B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsense1bn SENSE1 SENSE1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1ebpa P1EB EARLY1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp1ebpb P1EB SENSE1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp1ebna P1EB EARLY1 P1EB_STACK VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1ebnb P1EB_STACK SENSE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1ep P1E P1EB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp1en P1E P1EB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* NON-OVERLAP FEEDBACK
* GO1 and GO2 rise slowly after the other phase has fallen, which sets the gap.
xgo1p GO1 LATE2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow rise into 75 fF
xgo1n GO1 LATE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcgo1 GO1 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xgo2p GO2 LATE1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow rise into 75 fF
xgo2n GO2 LATE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcgo2 GO2 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* WIRE LOADS
* P1 and P2 run past the eight sampler groups, about 200 um of metal2 each
cwirep1 P1 VSS 20f
cwirep2 P2 VSS 20f
* early phases run to the integrator switches, about 100 um each
cwirep1e P1E VSS 10f
cwirep1eb P1EB VSS 10f
cwirep2e P2E VSS 10f
cwirep2eb P2EB VSS 10f
* STROBE runs to the comparator, about 100 um
cwirestrobe STROBE VSS 10f

.ends phasegen
