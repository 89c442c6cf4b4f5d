OTA loop gain in the integrating phase and in unity gain

.subckt loopstage VDDA OTAOUT OUT P1E P1EB P2E P2EB RST

* BIAS SINK
Bref VDDA NREF I = 0.25u*(temper+273.15)/300.15
Xref NREF NREF 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink IBIAS NREF 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ven ENSRC 0 {vdd}
Ren ENSRC EN 1k
Vcm VCMSRC 0 0.55
Rcm VCMSRC VCM 10k
Ccm VCM 0 2p

* AMPLIFIER AND INTEGRATOR
Xota VDDA 0 EN VCM VG OTAOUT IBIAS ota
Xint VDDA 0 VG OUT P1E P1EB P2E P2EB RST integrator

* DC PATH
* VG holds only capacitors in the integrating phase, so a huge inductor sets its operating point at the
* unity-gain level without touching the loop above 1 Hz.
Ldc OUT VG 1e12

* SAMPLING CAPACITORS
* Each group sits on its first node through an on minimum transmission gate, as the idle sampler holds it.
Veh VEH 0 0.65
Xdv5n B16 VDDA VEH 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdv5p B16 0 VEH VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdv4n B8A VDDA VEH 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdv4p B8A 0 VEH VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdv3n B8B VDDA VEH 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdv3p B8B 0 VEH VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdv2n B4 VDDA VEH 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdv2p B4 0 VEH VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdv1n B2 VDDA VEH 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdv1p B2 0 VEH VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdv0n B1 VDDA VEH 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdv0p B1 0 VEH VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xvb1n BV2 VDDA 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xvb1p BV2 0 0 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xvb0n BV1 VDDA 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xvb0p BV1 0 0 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xc16_1 VG B16 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc16_2 VG B16 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc16_3 VG B16 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc16_4 VG B16 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc16_5 VG B16 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc16_6 VG B16 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc16_7 VG B16 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc16_8 VG B16 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc16_9 VG B16 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc16_10 VG B16 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc16_11 VG B16 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc16_12 VG B16 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc16_13 VG B16 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc16_14 VG B16 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc16_15 VG B16 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc16_16 VG B16 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc8a_1 VG B8A sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc8a_2 VG B8A sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc8a_3 VG B8A sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc8a_4 VG B8A sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc8a_5 VG B8A sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc8a_6 VG B8A sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc8a_7 VG B8A sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc8a_8 VG B8A sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc8b_1 VG B8B sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc8b_2 VG B8B sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc8b_3 VG B8B sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc8b_4 VG B8B sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc8b_5 VG B8B sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc8b_6 VG B8B sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc8b_7 VG B8B sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc8b_8 VG B8B sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc4_1 VG B4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc4_2 VG B4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc4_3 VG B4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc4_4 VG B4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc2_1 VG B2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc2_2 VG B2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xc1_1 VG B1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xcv2_1 VG BV2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xcv2_2 VG BV2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xcv1_1 VG BV1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* COMPARATOR INPUT
* A pfet gate of about 17 fF in inversion stands for the StrongARM input device.
Xcomp VDDA OUT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
* Same estimates as the analog top level: VG runs across the capacitor array, OUT to the comparator.
Cvg VG 0 20f
Cout OUT 0 10f
Cvcm VCM 0 15f

.ends loopstage

Vdd VDDA 0 {vdd}
Vhigh HIGH 0 {vdd}

* INTEGRATING PHASE
Xp2v VDDA P2V_OTA P2V_OUT 0 HIGH HIGH 0 0 loopstage
Vinjp2 P2V_OUT P2V_OTA dc 0 ac 1
Xp2i VDDA P2I_OTA P2I_OUT 0 HIGH HIGH 0 0 loopstage
Vsensep2 P2I_OUT P2I_OTA dc 0
Iinjp2 0 P2I_OUT dc 0 ac 1

* UNITY GAIN
Xp1v VDDA P1V_OTA P1V_OUT HIGH 0 0 HIGH 0 loopstage
Vinjp1 P1V_OUT P1V_OTA dc 0 ac 1
Xp1i VDDA P1I_OTA P1I_OUT HIGH 0 0 HIGH 0 loopstage
Vsensep1 P1I_OUT P1I_OTA dc 0
Iinjp1 0 P1I_OUT dc 0 ac 1

.control
set num_threads=1
save xp2v.vg P2V_OTA P2V_OUT P1V_OTA P1V_OUT vsensep2#branch vsensep1#branch
op
let out_dc = v(p2v_out)
let vg_dc = v(xp2v.vg)
echo "out_dc_v = $&out_dc"
echo "vg_dc_v = $&vg_dc"
ac dec 40 10 1g

* Middlebrook voltage and current ratios combined into the loop gain
let tvp2 = -v(P2V_OTA)/v(P2V_OUT)
let tip2 = i(vsensep2)/(1 - i(vsensep2))
let loop = (tvp2*tip2 - 1)/(tvp2 + tip2 + 2)
let tvp1 = -v(P1V_OTA)/v(P1V_OUT)
let tip1 = i(vsensep1)/(1 - i(vsensep1))
let follower = (tvp1*tip1 - 1)/(tvp1 + tip1 + 2)

let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let follower_db = db(follower)
let follower_deg = 180/pi*cph(follower)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop_db loop_deg
wrdata follower.dat follower_db follower_deg
.endc

.end
