Front-end 1:8 current ratio

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven endrive 0 pulse(0 {vdd} 1u 5n 5n 1 2)
Ren endrive en 1k

* BIAS AND FRONT END
xbias vdd 0 en iref ibias vcm bias
xfe vdd 0 en iref veh vel vbe frontend

* LOADS
* a kit pfet diode stands for the OTA bias input, MIM units for the sampler banks
xmota ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcveh veh 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcvel vel 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcvbe vbe 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

.control
set num_threads=1
save veh vel iref ibias vcm
+ @m.xfe.xmlb.msky130_fd_pr__pfet_01v8[id]
+ @m.xfe.xmh1b.msky130_fd_pr__pfet_01v8[id] @m.xfe.xmh2b.msky130_fd_pr__pfet_01v8[id]
+ @m.xfe.xmh3b.msky130_fd_pr__pfet_01v8[id] @m.xfe.xmh4b.msky130_fd_pr__pfet_01v8[id]
+ @m.xfe.xmh5b.msky130_fd_pr__pfet_01v8[id] @m.xfe.xmh6b.msky130_fd_pr__pfet_01v8[id]
+ @m.xfe.xmh7b.msky130_fd_pr__pfet_01v8[id] @m.xfe.xmh8b.msky130_fd_pr__pfet_01v8[id]
tran 50n 40u

* LAST POINT
let last = length(time) - 1
let ilow = @m.xfe.xmlb.msky130_fd_pr__pfet_01v8[id][last]
let ihigh = @m.xfe.xmh1b.msky130_fd_pr__pfet_01v8[id][last] + @m.xfe.xmh2b.msky130_fd_pr__pfet_01v8[id][last]
let ihigh = ihigh + @m.xfe.xmh3b.msky130_fd_pr__pfet_01v8[id][last] + @m.xfe.xmh4b.msky130_fd_pr__pfet_01v8[id][last]
let ihigh = ihigh + @m.xfe.xmh5b.msky130_fd_pr__pfet_01v8[id][last] + @m.xfe.xmh6b.msky130_fd_pr__pfet_01v8[id][last]
let ihigh = ihigh + @m.xfe.xmh7b.msky130_fd_pr__pfet_01v8[id][last] + @m.xfe.xmh8b.msky130_fd_pr__pfet_01v8[id][last]
let error = 100 * (ihigh / (8 * ilow) - 1)
let unit = 1e6 * abs(ilow)
let dvbe = 1e3 * (veh[last] - vel[last])
echo "error_pct = $&error"
echo "unit_ua = $&unit"
echo "dvbe_mv = $&dvbe"
let viref = iref[last]
let vcmout = vcm[last]
echo "iref_v = $&viref"
echo "vcm_v = $&vcmout"
.endc
.end
