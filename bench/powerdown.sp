* analog supply current powered down, whole and per block
.include $ROOT/spice/thermo_analog.spice

* SUPPLIES AND CONTROLS
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vclock clock_source 0 pulse(0 {vddd} 5u 5n 5n 4.995u 10u)
Rclock clock_source clk 1k
Xanalog vdda 0 en clk int_rst dv5 dv4 dv3 dv2 dv1 dv0 vb1 vb0 comp en2 thermo_analog
Vlow low 0 0
Xbuffer_en low 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
Xbuffer_int_rst low 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2
Xbuffer_dv5 low 0 0 vddd vddd dv5 sky130_fd_sc_hd__buf_2
Xbuffer_dv4 low 0 0 vddd vddd dv4 sky130_fd_sc_hd__buf_2
Xbuffer_dv3 low 0 0 vddd vddd dv3 sky130_fd_sc_hd__buf_2
Xbuffer_dv2 low 0 0 vddd vddd dv2 sky130_fd_sc_hd__buf_2
Xbuffer_dv1 low 0 0 vddd vddd dv1 sky130_fd_sc_hd__buf_2
Xbuffer_dv0 low 0 0 vddd vddd dv0 sky130_fd_sc_hd__buf_2
Xbuffer_vb1 low 0 0 vddd vddd vb1 sky130_fd_sc_hd__buf_2
Xbuffer_vb0 low 0 0 vddd vddd vb0 sky130_fd_sc_hd__buf_2
Xbuffer_en2 low 0 0 vddd vddd en2 sky130_fd_sc_hd__buf_2

* PER BLOCK
* The same blocks wired as in thermo_analog, each on its own supply, so that the split adds up.
Vs_bias s_bias 0 {vdd}
Vs_frontend s_frontend 0 {vdd}
Vs_phasegen s_phasegen 0 {vdd}
Vs_sampler s_sampler 0 {vdd}
Vs_ota s_ota 0 {vdd}
Vs_integrator s_integrator 0 {vdd}
Vs_integrator2 s_integrator2 0 {vdd}
Vs_comparator s_comparator 0 {vdd}
Xs_bias s_bias 0 en s_iref s_ibias s_vcm en2 s_ibias2 bias
Xs_frontend s_frontend 0 en s_iref s_veh s_vel s_vbe frontend
Xs_phasegen s_phasegen 0 en clk s_p1 s_p1b s_p1e s_p1eb s_p2 s_p2b s_p2e s_p2eb s_strobe phasegen
Xs_sampler s_sampler 0 s_veh s_vel s_vbe s_vg s_p1 s_p2 dv5 dv4 dv3 dv2 dv1 dv0 vb1 vb0 sampler
Xs_ota s_ota 0 en s_vcm s_vg s_out s_ibias ota
Xs_integrator s_integrator 0 s_vg s_out s_p1e s_p1eb s_p2e s_p2eb int_rst integrator
Xs_integrator2 s_integrator2 0 en2 s_out s_out2 s_vcm s_p1 s_p1e s_p2 s_p2e int_rst s_ibias2 s_p1eb s_p2eb integrator2
Xs_comparator s_comparator 0 en s_out s_vcm s_strobe s_comp s_out2 s_vcm en2 comparator

.control
set num_threads=1
save i(vdda) i(vs_bias) i(vs_frontend) i(vs_phasegen) i(vs_sampler) i(vs_ota) i(vs_integrator) i(vs_integrator2) i(vs_comparator)
tran 10n 100u 0 100n
meas tran whole avg i(vdda) from=80u to=100u
meas tran bias avg i(vs_bias) from=80u to=100u
meas tran frontend avg i(vs_frontend) from=80u to=100u
meas tran phasegen avg i(vs_phasegen) from=80u to=100u
meas tran sampler avg i(vs_sampler) from=80u to=100u
meas tran ota avg i(vs_ota) from=80u to=100u
meas tran integrator avg i(vs_integrator) from=80u to=100u
meas tran integrator2 avg i(vs_integrator2) from=80u to=100u
meas tran comparator avg i(vs_comparator) from=80u to=100u
let current_na = -whole * 1e9
let bias_na = -bias * 1e9
let frontend_na = -frontend * 1e9
let phasegen_na = -phasegen * 1e9
let sampler_na = -sampler * 1e9
let ota_na = -ota * 1e9
let integrator_na = -integrator * 1e9
let integrator2_na = -integrator2 * 1e9
let comparator_na = -comparator * 1e9
echo "current_na = $&current_na"
echo "bias_na = $&bias_na"
echo "frontend_na = $&frontend_na"
echo "phasegen_na = $&phasegen_na"
echo "sampler_na = $&sampler_na"
echo "ota_na = $&ota_na"
echo "integrator_na = $&integrator_na"
echo "integrator2_na = $&integrator2_na"
echo "comparator_na = $&comparator_na"
.endc
.end
