Integrator charge per cycle with the sampler idle

* SUPPLY AND ENABLE
Vdd VDDA 0 {vdd}
Vota VDDA OTAVDD 0
Ven ENSRC 0 PWL(0 {vdd} 122u {vdd} 122.005u 0)
Ren ENSRC EN 1k
Venb ENBSRC 0 PWL(0 0 122u 0 122.005u {vdd})

* BIAS SINK
Bref VDDA NREF I = 0.25u*(temper+273.15)/300.15*v(ENSRC)/{vdd}
Xref NREF NREF 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrefoff NREF ENBSRC 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsink IBIAS NREF 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vcm VCMSRC 0 0.55
Rcm VCMSRC VCM 10k
Ccm VCM 0 2p

* PHASES
* CLK rises at 5 us and falls at 10 us in every 10 us cycle. P2E opens 50 ns after the fall, and P1E
* closes 40 ns after that, and P1E opens at the rise, 40 ns before P2E closes.
Vp1e P1ESRC 0 PULSE({vdd} 0 5u 5n 5n 5.085u 10u)
Rp1e P1ESRC P1E 1k
Vp1eb P1EBSRC 0 PULSE(0 {vdd} 5u 5n 5n 5.085u 10u)
Rp1eb P1EBSRC P1EB 1k
Vp2e P2ESRC 0 PULSE(0 {vdd} 5.04u 5n 5n 5.005u 10u)
Rp2e P2ESRC P2E 1k
Vp2eb P2EBSRC 0 PULSE({vdd} 0 5.04u 5n 5n 5.005u 10u)
Rp2eb P2EBSRC P2EB 1k
* INT_RST is registered on the CLK rise, so it falls in the gap after P1E opens.
Vrst RSTSRC 0 PWL(0 {vdd} 15.02u {vdd} 15.025u 0)
Rrst RSTSRC RST 1k

* AMPLIFIER AND INTEGRATOR
Xota OTAVDD 0 EN VCM VG OUT IBIAS ota
Xint VDDA 0 VG OUT P1E P1EB P2E P2EB RST integrator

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
Xcomp VDDA OUT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
Cvg VG 0 20f
Cout OUT 0 10f
Cvcm VCM 0 15f

.control
set num_threads=1
save OUT VG VCM vota#branch
tran 2n 140u 0 20n

* END OF P2 AFTER RESET AND TEN CYCLES LATER
meas tran out_first find v(OUT) at=20u
meas tran out_last find v(OUT) at=120u
meas tran vcm_first find v(VCM) at=20u
meas tran vg_p1 find v(VG) at=114.99u
meas tran vcm_p1 find v(VCM) at=114.99u
meas tran supply_on avg i(vota) from=110u to=120u
meas tran supply_off avg i(vota) from=130u to=140u

let cint = 8*@c.xint.xcint1.c1[capacitance]
let charge = cint*(out_last - out_first)/10*1e15
let reset_offset = (out_first - vcm_first)*1e3
let offset = (vg_p1 - vcm_p1)*1e3
let running = supply_on*1e6
let off = supply_off*1e9
let cint_ff = cint*1e15
echo "charge_fc = $&charge"
echo "reset_offset_mv = $&reset_offset"
echo "offset_mv = $&offset"
echo "cint_ff = $&cint_ff"
echo "ota_current_ua = $&running"
echo "ota_off_na = $&off"
.endc

.end
