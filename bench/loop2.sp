Second OTA loop gain in its integrating and hold phases

* The loop is broken between the ota and the network, which only the cell's own file holds.
.include $ROOT/spice/integrator2.spice

.subckt loopstage2 VDDA OTAOUT OUT2 P1 P1E P1EB P2 P2E P2EB

* BIAS SINK
Bref VDDA NREF I = 0.25u*(temper+273.15)/300.15
Xref NREF NREF 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink IBIAS2 NREF 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ven2 EN2SRC 0 {vdd}
Ren2 EN2SRC EN2 1k
Vcm VCMSRC 0 0.55
Rcm VCMSRC VCM 10k
Ccm VCM 0 2p

* FIRST OTA OUTPUT
* In P1 the first ota holds OUT1 in unity gain, and in P2 in its integrating loop. Near this loop's
* crossing either output impedance lies far below that of C21, so OUT1 is a source here.
Vout1 OUT1 0 0.55

* AMPLIFIER AND NETWORK
Xota2 VDDA 0 EN2 VCM VG2 OTAOUT IBIAS2 ota
Xnetwork VDDA 0 EN2 OUT1 OUT2 VG2 VCM P1 P1E P2 P2E 0 P1EB P2EB integrator2_network

* DC PATH
* VG2 holds only capacitors, so a huge inductor sets its operating point at the unity-gain level
* without touching the loop above 1 Hz.
Ldc OUT2 VG2 1e12

* COMPARATOR INPUT
* A pfet gate stands for the comparator's second input device.
Xcomp VDDA OUT2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.45 l=0.5 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* WIRE LOADS
* Same estimates as the analog top level
Cout2 OUT2 0 10f
Cvcm VCM 0 15f

.ends loopstage2

Vdd VDDA 0 {vdd}
Vhigh HIGH 0 {vdd}

* INTEGRATING PHASE
Xintv VDDA INTV_OTA INTV_OUT HIGH HIGH 0 0 0 HIGH loopstage2
Vinjint INTV_OUT INTV_OTA dc 0 ac 1
Xinti VDDA INTI_OTA INTI_OUT HIGH HIGH 0 0 0 HIGH loopstage2
Vsenseint INTI_OUT INTI_OTA dc 0
Iinjint 0 INTI_OUT dc 0 ac 1

* HOLD PHASE
Xholdv VDDA HOLDV_OTA HOLDV_OUT 0 0 HIGH HIGH HIGH 0 loopstage2
Vinjhold HOLDV_OUT HOLDV_OTA dc 0 ac 1
Xholdi VDDA HOLDI_OTA HOLDI_OUT 0 0 HIGH HIGH HIGH 0 loopstage2
Vsensehold HOLDI_OUT HOLDI_OTA dc 0
Iinjhold 0 HOLDI_OUT dc 0 ac 1

.control
set num_threads=1
save INTV_OTA INTV_OUT HOLDV_OTA HOLDV_OUT vsenseint#branch vsensehold#branch
op
let out_dc = v(intv_out)
echo "out_dc_v = $&out_dc"
ac dec 40 10 1g

* Middlebrook voltage and current ratios combined into the loop gain
let tvint = -v(INTV_OTA)/v(INTV_OUT)
let tiint = i(vsenseint)/(1 - i(vsenseint))
let integrating = (tvint*tiint - 1)/(tvint + tiint + 2)
let tvhold = -v(HOLDV_OTA)/v(HOLDV_OUT)
let tihold = i(vsensehold)/(1 - i(vsensehold))
let hold = (tvhold*tihold - 1)/(tvhold + tihold + 2)

let integrating_db = db(integrating)
let integrating_deg = 180/pi*cph(integrating)
let hold_db = db(hold)
let hold_deg = 180/pi*cph(hold)
set wr_singlescale
set wr_vecnames
wrdata integrating.dat integrating_db integrating_deg
wrdata hold.dat hold_db hold_deg
.endc

.end
