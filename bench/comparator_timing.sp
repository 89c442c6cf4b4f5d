comparator decision time and supply current

.param vcm=0.55 diff=0 preset=-0.06 toggle=0 enable=1 strobe=1 width=1u period=5u

* SUPPLIES
vdd VDD 0 {vdd}
vcomp VDDC 0 {vdd}

* ENABLE AND STROBE
ven ENSRC 0 {enable*vdd}
ren ENSRC EN 1k
vstrobe STBSRC 0 pulse(0 {strobe*vdd} 0.5u 5n 5n {width} {period})
rstrobe STBSRC STROBE 1k

* INPUTS
* INM is VCM from the bias diode (about 160 kOhm) on its 2 pF MIM. INP is the
* OTA output, about 20 kOhm in feedback, loaded by the integrator output node.
vcm VCMSRC 0 {vcm}
rcm VCMSRC INM 160k
xcvcm INM 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
vdiff STEP VCMSRC pwl(0 {preset} 1.6u {preset} 1.7u {diff})
vtoggle INPSRC STEP pulse({-toggle} {toggle} 0 5n 5n 10u 20u)
rinp INPSRC INP 20k
xcout INP 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* DEVICE
* The second pair sits on INM with EN2 low, as in the first-order mode.
xdut VDDC 0 EN INP INM STROBE Q INM INM 0 comparator

* CONTROLLER INPUT
xloadp QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xloadn QB Q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.options reltol=1e-5

.control
set num_threads=1
save v(q) v(strobe) v(vdd) i(vcomp)

* OFFSET BY BISECTION
* Each trial starts from a fresh operating point, strobes once at -60 mV and then
* once at the trial difference, so the previous decision is always the same.
* The default reltol resolves only about 0.5 mV on these nodes, so it is tightened.
* Mismatch spreads the threshold by about 9 mV sigma, so the window is +/-60 mV, and
* a threshold at its edge is an error.
set low = -0.06
set high = 0.06
let step = 0
while step < 15
  let middle = ($low + $high) / 2
  alterparam diff = $&middle
  reset
  tran 0.5n 5.8u
  let half = v(vdd)[0] / 2
  let qfinal = v(q)[length(v(q)) - 1]
  if qfinal > half
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  setplot const
  let step = step + 1
end
let offset = ($low + $high) / 2
let offset_mv = 1000 * offset
if abs(offset) > 0.0599
  echo "Error: threshold at the edge of the bisection window, $&offset_mv mV"
end

* DECISION WITH 1 MV OVERDRIVE
let over = offset + 0.001
alterparam preset = -0.02
alterparam diff = $&over
reset
tran 0.5n 5.8u
let half = v(vdd)[0] / 2
meas tran rise_s trig v(strobe) val=half rise=2 targ v(q) val=half rise=1 td=5u
set rise_time = "$&rise_s"
let under = offset - 0.001
alterparam preset = 0.02
alterparam diff = $&under
reset
tran 0.5n 5.8u
let half = v(vdd)[0] / 2
meas tran fall_s trig v(strobe) val=half rise=2 targ v(q) val=half fall=1 td=5u
let decision_ns = 1e9 * $rise_time
if fall_s > $rise_time
  let decision_ns = 1e9 * fall_s
end
echo "decision_ns = $&decision_ns"

* CURRENT AT 100 KHZ
* The input swings +/-10 mV about the offset, so Q toggles every cycle.
alterparam preset = $&offset
alterparam diff = $&offset
alterparam toggle = 0.01
alterparam width = 5u
alterparam period = 10u
reset
tran 2n 60u
meas tran iavg_run avg i(vcomp) from=20u to=60u
let idd_run_ua = -1e6 * iavg_run
echo "idd_run_ua = $&idd_run_ua"

* CURRENT WITH EN LOW
alterparam enable = 0
alterparam strobe = 0
reset
tran 10n 20u
meas tran iavg_off avg i(vcomp) from=10u to=20u
let idd_off_na = -1e9 * iavg_off
echo "idd_off_na = $&idd_off_na"
.endc

.end
