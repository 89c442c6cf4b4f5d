Front-end wake-up from enable

* SUPPLIES AND ENABLE
* The blocks take their supplies through 0 V sources to give each block its own current.
Vdd vdd 0 {vdd}
Vbias vdd vddbias 0
Vfe vdd vddfe 0
Ven endrive 0 pulse(0 {vdd} 50u 5n 5n 1 2)
Ren endrive en 1k

* BIAS AND FRONT END
xbias vddbias 0 en iref ibias vcm 0 vdd bias
xfe vddfe 0 en iref veh vel vbe frontend

* LOADS
* a kit pfet diode stands for the OTA bias input, MIM units for the sampler banks
xmota ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcveh veh 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcvel vel 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcvbe vbe 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* Gear integration, because trapezoidal ringing in the supply currents reaches 2 %.
.options method=gear

.control
set num_threads=1
save en i(vbias) i(vfe)
tran 10n 100u 0 10n

* POWER-DOWN AND RUNNING CURRENTS
meas tran ioffbias avg i(vbias) from=40u to=50u
meas tran iofffe avg i(vfe) from=40u to=50u
meas tran ionbias avg i(vbias) from=90u to=100u
meas tran ionfe avg i(vfe) from=90u to=100u
let offna = 1e9 * (ioffbias + iofffe)
let onbias = 1e6 * ionbias
let onfe = 1e6 * ionfe
echo "idd_off_na = $&offna"
echo "idd_bias_ua = $&onbias"
echo "idd_frontend_ua = $&onfe"

* WAVEFORM FOR THE SETTLING MEASURE
wrdata wakeup.dat i(vfe) en
.endc
.end
