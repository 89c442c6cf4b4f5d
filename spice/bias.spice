.subckt bias VDDA VSS EN IREF IBIAS VCM EN2 IBIAS2

* ENABLE COMPLEMENT
xmeninvp ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic, L=0.5 against leakage
xmeninvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic, L=0.5 against leakage

* PMOS MIRROR
* The mirror's own copies of PG are single L=20 devices in strong inversion. At L=4 the threshold mismatch of
* this mirror set most of each chip's unit current spread, and a stacked L=40 mirror woke up too
* slowly with the larger PG capacitance.
xmp1 NG PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 10, VSG 1.28 V at ss_cold leaves PG 0.34 V
xmp2 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmp1
xmp4 NR PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmp2, feeds the sink reference
* The kit's pfet bin for W=1 and L of 6 to 20 has a negative Pclm at ss, which ngspice's model
* check rejects, so the small copies are 0.84 wide.
xmp3 VCM PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small gate on PG, sized for VCM as with one unit
xmp5 VNC PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small gate on PG, VNC needs no accuracy

* BETA MULTIPLIER NMOS, K = 8
xmn1a NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 21, two units for a 0.42 mV threshold sigma
xmn1b NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xmn1a
xmn2a D2 NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M2 unit, gm/ID 24
xmn2b D2 NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M2 unit
xmn2c D2 NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M2 unit
xmn2d D2 NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M2 unit
xmn2e D2 NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M2 unit
xmn2f D2 NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M2 unit
xmn2g D2 NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M2 unit
xmn2h D2 NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M2 unit
xmn2i D2 NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M2 unit
xmn2j D2 NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M2 unit
xmn2k D2 NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M2 unit
xmn2l D2 NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M2 unit
xmn2m D2 NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M2 unit
xmn2n D2 NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M2 unit
xmn2o D2 NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M2 unit
xmn2p D2 NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M2 unit
xrdeg SRC VSS VSS sky130_fd_pr__res_high_po_0p35 l=281 ; about 280 kOhm for 0.25 uA at 27 C

* M2 CASCODE
* PG follows VDDA, and M2's drain on PG moved the unit current by 2 % over the supply range.
xmc2a PG VNC D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds D2 near 0.19 V, M2 at about 5 VT
xmc2b PG VNC D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xmc2a
xmc2c PG VNC D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xmc2a
xmc2d PG VNC D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xmc2a

* CASCODE BIAS
xmnc VNC VNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gm/ID 9, VNC about 0.74 V

* SINK REFERENCE
* The sinks copy a branch of their own, not M1. M1 would then need eight times its area to keep
* its own mismatch out of IREF.
xmrefc NR VNC XR VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches the sink cascodes
xmref XR NR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; gm/ID 20, area for a 0.3 mV threshold sigma

* OUTPUT SINKS
* IREF sits only 0.17 V above VSS at 1.62 V. The cascodes then run in triode and the sink drains
* drop from 0.16 to 0.14 V, which moves IREF by under 1 %. The reference branch has the same
* stack, so the copy is exact once the cascodes saturate.
xmiref1c IREF VNC XI1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 22, wide for a small VDS
xmiref1 XI1 NR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xmref
xmiref2c IREF VNC XI2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xmiref1c
xmiref2 XI2 NR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xmref
xmibiasc IBIAS VNC XB VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xmiref1c
xmibias XB NR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xmref

* SECOND OTA SINK
* The second ota has a sink of its own, so the two otas share no reference diode, and its power-down
* clamp on IBIAS2 never reaches IBIAS. The sink copies the VCM diode, and its gate joins VCM only
* while EN2 is high. A copy of NR slowed the wake-up from 11.3 to 14.3 us at tt, and a gate left on
* VCM moved the first integrator's drift by 0.02 fC a cycle. When EN2 rises after EN, the gate takes
* 75 mV from VCM, which is back within 0.1 mV 10 us later at tt, so EN2 must rise by the start of
* the reset cycle. The second ota's tail takes about as long to wake.
xmen2invp EN2B EN2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic, L=0.5 against leakage
xmen2invn EN2B EN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic, L=0.5 against leakage
xmvcm2n VCM EN2 VCM2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small, its junction is all that VCM sees with EN2 low
xmvcm2p VCM EN2B VCM2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmvcm2n
xmoffvcm2 VCM2 EN2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic, L=0.5 against leakage
xmibias2 IBIAS2 VCM2 VSS VSS sky130_fd_pr__nfet_01v8 w=9.2 l=16 ad=2.668 as=2.668 pd=18.98 ps=18.98 ; one unit from ss_cold to ff_hot: xmvcm carries 1.09 units, and IBIAS2 sits above VCM

* COMMON-MODE REFERENCE
xmvcm VCM VCM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; VGS about 0.55 V at one unit
xcvcm1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 ; 0.5 pF each
xcvcm2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcvcm3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcvcm4 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* START-UP
* SENSEB is preset to VDDA while EN is low, and follows VDDA through its MIM
* during a supply ramp. While it is high the kick pulls PG down. Once the loop
* runs, the NG copy discharges SENSEB and then carries no current, so the branch
* draws nothing after start-up. The EN switch keeps the kick off in power-down.
* The kick is weak (L=6) and ends early (L=1 copy), because the L=20 mirror recovers
* slowly from a PG held near VSS, and the sinks' overshoot then pulled IREF far below
* its final level.
xmspreset SENSEB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic, L=0.5 against leakage
xcsense SENSEB VDDA sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 50 fF
xmssense SENSEB NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; ends the kick within about 2 us
xmskick PG SENSEB KICK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weaker than xmp2 at full overdrive
xmsgate KICK EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic, L=0.5 against leakage

* POWER-DOWN CLAMPS
xmoffpg PG EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic, L=0.5 against leakage
xmoffng NG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic, L=0.5 against leakage
xmoffnr NR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic, L=0.5 against leakage
xmoffvnc VNC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic, L=0.5 against leakage
xmoffvcm VCM ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic, L=0.5 against leakage

* WIRE LOADS
* NG reaches two M1 and sixteen M2 units (about 150 um), NR the reference and three sinks.
cwng NG VSS 15f
cwnr NR VSS 10f
cwpg PG VSS 10f

.ends bias
