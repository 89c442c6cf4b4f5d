* analog supply power over 20 converting cycles in sub-range M
.include $ROOT/spice/thermo_analog.spice

* SUPPLIES AND CLOCK
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vclock clock_source 0 pulse(0 {vddd} 5u 5n 5n 4.995u 10u)
Rclock clock_source clk 1k
Xanalog vdda 0 en clk int_rst dv5 dv4 dv3 dv2 dv1 dv0 vb1 vb0 comp en2 thermo_analog

* CONTROLS
* Wake-up for three cycles, one reset cycle, then a0 = 29 and a1 = 21 units in turn, the
* busiest pattern of M (group 8 toggles every cycle), with b = 2.
Ven en_drive 0 pwl(0 0 1u 0 1.005u {vddd})
Vint_rst int_rst_drive 0 pwl(0 0 35.02u 0 35.025u {vddd} 45.02u {vddd} 45.025u 0)
Vdv_toggle dv4_drive 0 pulse({vddd} 0 45.02u 5n 5n 9.995u 20u)
Vhigh high 0 {vddd}
Vlow low 0 0
Xbuffer_en en_drive 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
Xbuffer_int_rst int_rst_drive 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2
Xbuffer_dv5 high 0 0 vddd vddd dv5 sky130_fd_sc_hd__buf_2
Xbuffer_dv4 dv4_drive 0 0 vddd vddd dv4 sky130_fd_sc_hd__buf_2
Xbuffer_dv3 low 0 0 vddd vddd dv3 sky130_fd_sc_hd__buf_2
Xbuffer_dv2 high 0 0 vddd vddd dv2 sky130_fd_sc_hd__buf_2
Xbuffer_dv1 low 0 0 vddd vddd dv1 sky130_fd_sc_hd__buf_2
Xbuffer_dv0 high 0 0 vddd vddd dv0 sky130_fd_sc_hd__buf_2
Xbuffer_vb1 high 0 0 vddd vddd vb1 sky130_fd_sc_hd__buf_2
Xbuffer_vb0 low 0 0 vddd vddd vb0 sky130_fd_sc_hd__buf_2
Xbuffer_en2 low 0 0 vddd vddd en2 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save i(vdda) v(vdda)
tran 10n 245.1u 0 50n
meas tran supply avg i(vdda) from=45.1u to=245.1u
meas tran supply_v avg v(vdda) from=45.1u to=245.1u
let power_uw = -supply * supply_v * 1e6
echo "power_uw = $&power_uw"
.endc
.end
