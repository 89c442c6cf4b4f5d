phase generator timing, sampler charge and supply current

.param veh=0.62 vel=0.674 vbe=0.674 vcm=0.55
.csparam veh={veh} vel={vel} vbe={vbe}

* SUPPLIES
vdd VDD 0 {vdd}
vphase VDDP 0 {vdd}
vsample VDDS 0 {vdd}

* CLOCK AND ENABLE
* CLK rises at 5 us and every 10 us after. EN falls in P1 of the tenth cycle.
vclk CLKSRC 0 pulse(0 {vdd} 5u 5n 5n 5u 10u)
rclk CLKSRC CLK 1k
ven ENSRC 0 pwl(0 {vdd} 102u {vdd} 102.005u 0)
ren ENSRC EN 1k

* GROUP ENABLES
* One group is enabled in each of the first eight cycles, set 3 ns after the CLK
* rise as the controller does. The ninth cycle has none.
vdv0 DV0SRC 0 pwl(0 0 5.003u 0 5.005u {vdd} 15.003u {vdd} 15.005u 0)
rdv0 DV0SRC DV0 1k
vdv1 DV1SRC 0 pwl(0 0 15.003u 0 15.005u {vdd} 25.003u {vdd} 25.005u 0)
rdv1 DV1SRC DV1 1k
vdv2 DV2SRC 0 pwl(0 0 25.003u 0 25.005u {vdd} 35.003u {vdd} 35.005u 0)
rdv2 DV2SRC DV2 1k
vdv3 DV3SRC 0 pwl(0 0 35.003u 0 35.005u {vdd} 45.003u {vdd} 45.005u 0)
rdv3 DV3SRC DV3 1k
vdv4 DV4SRC 0 pwl(0 0 45.003u 0 45.005u {vdd} 55.003u {vdd} 55.005u 0)
rdv4 DV4SRC DV4 1k
vdv5 DV5SRC 0 pwl(0 0 55.003u 0 55.005u {vdd} 65.003u {vdd} 65.005u 0)
rdv5 DV5SRC DV5 1k
vvb0 VB0SRC 0 pwl(0 0 65.003u 0 65.005u {vdd} 75.003u {vdd} 75.005u 0)
rvb0 VB0SRC VB0 1k
vvb1 VB1SRC 0 pwl(0 0 75.003u 0 75.005u {vdd} 85.003u {vdd} 85.005u 0)
rvb1 VB1SRC VB1 1k

* FRONT END AND VIRTUAL GROUND
veh VEHSRC 0 {veh}
reh VEHSRC VEH 1k
vel VELSRC 0 {vel}
rel VELSRC VEL 1k
vbe VBESRC 0 {vbe}
rbe VBESRC VBE 1k

* TOP sits on 100 pF, so a group's charge moves it by 10 uV a fC and the charge
* is read from a voltage difference instead of an integrated spike current.
vtop TOPSRC 0 {vcm}
rtop TOPSRC TOP 100meg
ctop TOP 0 100p

* DEVICES
xphase VDDP 0 EN CLK P1 P1B P1E P1EB P2 P2B P2E P2EB STROBE phasegen
xsample VDDS 0 VEH VEL VBE TOP P1 P2 DV5 DV4 DV3 DV2 DV1 DV0 VB1 VB0 sampler
vcmp CMPM 0 {vcm}
vcmpp CMPP CMPM 0.01
xcompare VDD 0 EN CMPP CMPM STROBE Q CMPM CMPM 0 comparator

* INTEGRATOR SWITCHES
* Three transmission gates stand for the integrator's P1E and P2E switches.
xunityn VGSTAND P1E INTOUT 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunityp VGSTAND P1EB INTOUT VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcintoutn CINTB P1E VGSTAND 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcintoutp CINTB P1EB VGSTAND VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcintn CINTB P2E INTOUT 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcintp CINTB P2EB INTOUT VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vintout INTOUT 0 {vcm}
vvgstand VGSTAND 0 {vcm}

* Tighter truncation error keeps the time step well under a nanosecond on the
* phase edges, which the timing measure interpolates.
.options trtol=1

.control
set num_threads=1
save v(vddp) v(clk) v(p1) v(p1e) v(p2) v(p2e) v(strobe) v(top) i(vphase) i(vsample)
tran 10n 130u
wrdata phases.dat v(vddp) v(clk) v(p1) v(p1e) v(p2) v(p2e) v(strobe)

* CHARGE MOVED BY EACH GROUP
* TOP's own 100 pF plus about 1.1 pF of sampler units
let ctotal = 101.1e-12
* The window runs from 0.5 us before the CLK rise to 0.5 us before its fall, so
* it holds the move into P2 with its switch injection.
meas tran q_dv0_start find v(top) at=4.5u
meas tran q_dv0_stop find v(top) at=9.5u
let q_dv0 = ctotal * (q_dv0_stop - q_dv0_start)
meas tran q_dv1_start find v(top) at=14.5u
meas tran q_dv1_stop find v(top) at=19.5u
let q_dv1 = ctotal * (q_dv1_stop - q_dv1_start)
meas tran q_dv2_start find v(top) at=24.5u
meas tran q_dv2_stop find v(top) at=29.5u
let q_dv2 = ctotal * (q_dv2_stop - q_dv2_start)
meas tran q_dv3_start find v(top) at=34.5u
meas tran q_dv3_stop find v(top) at=39.5u
let q_dv3 = ctotal * (q_dv3_stop - q_dv3_start)
meas tran q_dv4_start find v(top) at=44.5u
meas tran q_dv4_stop find v(top) at=49.5u
let q_dv4 = ctotal * (q_dv4_stop - q_dv4_start)
meas tran q_dv5_start find v(top) at=54.5u
meas tran q_dv5_stop find v(top) at=59.5u
let q_dv5 = ctotal * (q_dv5_stop - q_dv5_start)
meas tran q_vb0_start find v(top) at=64.5u
meas tran q_vb0_stop find v(top) at=69.5u
let q_vb0 = ctotal * (q_vb0_stop - q_vb0_start)
meas tran q_vb1_start find v(top) at=74.5u
meas tran q_vb1_stop find v(top) at=79.5u
let q_vb1 = ctotal * (q_vb1_stop - q_vb1_start)
meas tran q_none_start find v(top) at=84.5u
meas tran q_none_stop find v(top) at=89.5u
let q_none = ctotal * (q_none_stop - q_none_start)
let step_dv = vel - veh
let step_vb = vbe
let charge_dv0_fc = 1e15 * q_dv0
echo "charge_dv0_fc = $&charge_dv0_fc"
let charge_dv1_fc = 1e15 * q_dv1
echo "charge_dv1_fc = $&charge_dv1_fc"
let charge_dv2_fc = 1e15 * q_dv2
echo "charge_dv2_fc = $&charge_dv2_fc"
let charge_dv3_fc = 1e15 * q_dv3
echo "charge_dv3_fc = $&charge_dv3_fc"
let charge_dv4_fc = 1e15 * q_dv4
echo "charge_dv4_fc = $&charge_dv4_fc"
let charge_dv5_fc = 1e15 * q_dv5
echo "charge_dv5_fc = $&charge_dv5_fc"
let charge_vb0_fc = 1e15 * q_vb0
echo "charge_vb0_fc = $&charge_vb0_fc"
let charge_vb1_fc = 1e15 * q_vb1
echo "charge_vb1_fc = $&charge_vb1_fc"
let charge_none_fc = 1e15 * q_none
echo "charge_none_fc = $&charge_none_fc"
let unit_ff = 1e15 * vector(8)
let unit_ff[0] = 1e15 * q_dv0 / (1 * step_dv)
let unit_ff[1] = 1e15 * q_dv1 / (2 * step_dv)
let unit_ff[2] = 1e15 * q_dv2 / (4 * step_dv)
let unit_ff[3] = 1e15 * q_dv3 / (8 * step_dv)
let unit_ff[4] = 1e15 * q_dv4 / (8 * step_dv)
let unit_ff[5] = 1e15 * q_dv5 / (16 * step_dv)
let unit_ff[6] = 1e15 * q_vb0 / (1 * step_vb)
let unit_ff[7] = 1e15 * q_vb1 / (2 * step_vb)
let unit_mean = mean(unit_ff)
let unit_spread_pct = 100 * (vecmax(unit_ff) - vecmin(unit_ff)) / unit_mean
echo "unit_mean_ff = $&unit_mean"
echo "unit_spread_pct = $&unit_spread_pct"

* SUPPLY CURRENT
meas tran iphase_run avg i(vphase) from=10u to=90u
meas tran isample_run avg i(vsample) from=10u to=90u
meas tran iphase_off avg i(vphase) from=110u to=130u
meas tran isample_off avg i(vsample) from=110u to=130u
let idd_run_ua = -1e6 * iphase_run
let idd_sampler_run_ua = -1e6 * isample_run
let idd_off_na = -1e9 * iphase_off
let idd_sampler_off_na = -1e9 * isample_off
echo "idd_run_ua = $&idd_run_ua"
echo "idd_sampler_run_ua = $&idd_sampler_run_ua"
echo "idd_off_na = $&idd_off_na"
echo "idd_sampler_off_na = $&idd_sampler_off_na"

* STATE WITH EN LOW
let supply = v(vddp)[0]
meas tran p1_off min v(p1) from=110u to=130u
meas tran p1e_off min v(p1e) from=110u to=130u
meas tran p2_off max v(p2) from=110u to=130u
meas tran p2e_off max v(p2e) from=110u to=130u
meas tran strobe_off max v(strobe) from=110u to=130u
let high_ok = (p1_off gt 0.95 * supply) and (p1e_off gt 0.95 * supply)
let low_ok = (p2_off lt 0.05 * supply) and (p2e_off lt 0.05 * supply) and (strobe_off lt 0.05 * supply)
let off_state_ok = high_ok and low_ok
echo "off_state_ok = $&off_state_ok"
.endc

.end
