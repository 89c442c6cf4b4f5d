.subckt integrator VDDA VSS VG OUT P1E P1EB P2E P2EB INT_RST

* RESET COMPLEMENT
Xrstp RSTB INT_RST VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrstn RSTB INT_RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* UNITY-GAIN SWITCH
* Minimum transmission gates keep injection and leakage on VG small and still settle in a few ns.
Xunityn OUT P1E VG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xunityp OUT P1EB VG VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CINT SWITCH
Xcintn CR P2E OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcintp CR P2EB OUT VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RESET SWITCH
Xresetn CR INT_RST VG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xresetp CR RSTB VG VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CINT
Xcint1 VG CR sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xcint2 VG CR sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xcint3 VG CR sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xcint4 VG CR sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xcint5 VG CR sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xcint6 VG CR sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xcint7 VG CR sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xcint8 VG CR sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

.ends integrator
