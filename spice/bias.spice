.subckt bias VDDA VSS EN IREF IBIAS VCM

* ENABLE COMPLEMENT
xmeninvp ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmeninvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BETA MULTIPLIER PMOS MIRROR
* gm/ID about 16 at L=4, which keeps PG high enough for the M2 drains at ss_cold
xmp1 NG PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BETA MULTIPLIER NMOS, K = 8
* weak inversion (gm/ID about 22), L=4 for output resistance
xmn1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2a PG NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2b PG NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2c PG NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2d PG NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2e PG NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2f PG NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2g PG NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2h PG NG SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdeg SRC VSS VSS sky130_fd_pr__res_high_po_0p35 l=281 ; about 280 kOhm

* OUTPUT SINKS
xmiref1 IREF NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmiref2 IREF NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmibias IBIAS NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMMON-MODE REFERENCE
xmp3 VCM PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
* The NG copy is long (L=8) so that the kick outlasts the loop's own start and
* drives IREF past its final value, which cuts the front-end wake-up by a third or more.
xmspreset SENSEB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcsense SENSEB VDDA sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 50 fF
xmssense SENSEB NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmskick PG SENSEB KICK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsgate KICK EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* POWER-DOWN CLAMPS
xmoffpg PG EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffng NG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffvcm VCM ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
* NG reaches the eight M2 units and the three output sinks (about 80 um).
cwng NG VSS 10f

.ends bias
