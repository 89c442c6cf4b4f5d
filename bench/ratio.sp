Front-end 1:8 current ratio

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven endrive 0 pulse(0 {vdd} 1u 5n 5n 1 2)
Ren endrive en 1k

* BIAS AND FRONT END
* The bias block is not drawn, so its schematic feeds IREF to the extracted core.
.include $ROOT/spice/bias.spice
xbias vdd 0 en iref ibias vcm 0 vdd bias
xfe vdd 0 en iref veh vel vbe frontend

* OUTPUT AMMETERS
* VEH and VEL are held at 0.3 V, where the pnps carry under 1e-4 of a unit even at 60 C, so
* the sources read the mirror currents alone. The ports are all that an extracted core offers.
Vheld_high veh 0 0.3
Vheld_low vel 0 0.3

* LOADS
* a kit pfet diode stands for the OTA bias input, a MIM unit for the VBE bank
xmota ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcvbe vbe 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* Gear integration, because trapezoidal steps left the held drains' currents 50 % above their
* operating point after 400 us.
.options method=gear

.control
set num_threads=1
save i(vheld_high) i(vheld_low) iref vcm vbe
tran 50n 40u

* LAST POINT
let last = length(time) - 1
let ihigh = i(vheld_high)[last]
let ilow = i(vheld_low)[last]
if ilow <= 0
  echo "no current in the VEL mirror unit"
  quit 1
end
let error = 100 * (ihigh / (8 * ilow) - 1)
let unit = 1e6 * ilow
echo "error_pct = $&error"
echo "unit_ua = $&unit"
let viref = iref[last]
let vcmout = vcm[last]
let vbeout = vbe[last]
echo "iref_v = $&viref"
echo "vcm_v = $&vcmout"
echo "vbe_v = $&vbeout"
.endc
.end
