Bias start-up on a slow supply ramp

* SUPPLY RAMP WITH EN TIED HIGH
Vdd vdd 0 pwl(0 0 100u {vdd})
Vota vdd vddota 0

* BIAS AND FRONT END
xbias vdd 0 vdd iref ibias vcm 0 vdd bias
xfe vdd 0 vdd iref veh vel vbe frontend

* LOADS
* a kit pfet diode stands for the OTA bias input, MIM units for the sampler banks
xmota ibias ibias vddota vddota sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcveh veh 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcvel vel 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcvbe vbe 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* Gear integration to avoid trapezoidal ringing in i(vota)
.options method=gear

.control
set num_threads=1
save i(vota)
tran 50n 150u

let last = length(time) - 1
let bias = 1e6 * i(vota)[last]
echo "bias_ua = $&bias"
.endc
.end
