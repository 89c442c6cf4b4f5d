.subckt integrator2 VDDA VSS EN2 OUT1 OUT2 VCM P1 P1E P2 P2E INT_RST IBIAS2 P1EB P2EB

* SECOND OTA
Xota2 VDDA VSS EN2 VCM VG2 OUT2 IBIAS2 ota

* SWITCHES AND CAPACITORS
Xnetwork VDDA VSS EN2 OUT1 OUT2 VG2 VCM P1 P1E P2 P2E INT_RST P1EB P2EB integrator2_network

.ends integrator2

* The network is a subcircuit of its own so that the loop bench can break the loop between it and the
* ota, as it does for the first integrator.
.subckt integrator2_network VDDA VSS EN2 OUT1 OUT2 VG2 VCM P1 P1E P2 P2E INT_RST P1EB P2EB

* ENABLE AND RESET COMPLEMENTS
xen2invp EN2B EN2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic, L=0.5 against leakage
xen2invn EN2B EN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic, L=0.5 against leakage
xrstinvp RSTB INT_RST VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrstinvn RSTB INT_RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SAMPLE GATE
* SAMPLE is P2E with EN2, so C21's far plate leaves VCM on the early edge, ahead of its input switch.
xsamplepa SAMPLE_STACK P2EB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsamplepb SAMPLE EN2B SAMPLE_STACK VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsamplena SAMPLE P2EB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsamplenb SAMPLE EN2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsampleip SAMPLEB SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsamplein SAMPLEB SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DUMP GATE
* DUMP is P1E with EN2. It opens while OUT1 is still VG, so its injection does not depend on the state.
xdumppa DUMP_STACK P1EB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdumppb DUMP EN2B DUMP_STACK VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdumpna DUMP P1EB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpnb DUMP EN2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpip DUMPB DUMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdumpin DUMPB DUMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CONNECT GATE
* C21 stays on OUT1 through P1 and P2 and leaves it in the gaps, where the first ota is open-loop.
xgappa GAP_STACK P1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgappb GAP P2 GAP_STACK VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgapna GAP P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgapnb GAP P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xconnectpa CONNECT_STACK GAP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xconnectpb CONNECT EN2B CONNECT_STACK VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xconnectna CONNECT GAP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xconnectnb CONNECT EN2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xconnectip CONNECTB CONNECT VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xconnectin CONNECTB CONNECT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* C21 SWITCHES
* Minimum transmission gates, as in the first integrator. With EN2 low every one is open, so OUT1
* sees only a junction.
xconnectn OUT1 CONNECT A21 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xconnectp OUT1 CONNECTB A21 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsamplen B21 SAMPLE VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsamplep B21 SAMPLEB VCM VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdumpn B21 DUMP VG2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdumpp B21 DUMPB VG2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RESET SWITCH
xresetn VG2 INT_RST OUT2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xresetp VG2 RSTB OUT2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* C21, 4 CU
* Half of Cint2, so the second state gains half the first each cycle.
xc21_1 B21 A21 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xc21_2 B21 A21 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xc21_3 B21 A21 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xc21_4 B21 A21 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* CINT2, 8 CU
xcint2_1 VG2 OUT2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcint2_2 VG2 OUT2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcint2_3 VG2 OUT2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcint2_4 VG2 OUT2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcint2_5 VG2 OUT2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcint2_6 VG2 OUT2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcint2_7 VG2 OUT2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcint2_8 VG2 OUT2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* OUTPUT LOAD
* The feedback factor here is 0.5 to 0.9, against 0.16 for the first ota, so the load slows this loop
* to the first one's crossing. At 0.9 pF the hold phase still crossed at 0.67 MHz against 0.55 MHz.
xcload OUT2 VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24 ; about 1.15 pF

* WIRE LOADS
* The C21 switch sits on OUT1's run to the comparator, so OUT1 gains no wire. VG2 runs across the
* capacitors to the ota.
cwvg2 VG2 VSS 10f

.ends integrator2_network
