Tail currents of both otas with EN2 low and high, against one ota on its own bias
.include $ROOT/spice/thermo_analog.spice

* SUPPLIES AND CLOCK
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vclock clock_source 0 pulse(0 {vddd} 5u 5n 5n 4.995u 10u)
Rclock clock_source clk 1k
Xanalog vdda 0 en clk int_rst dv5 dv4 dv3 dv2 dv1 dv0 vb1 vb0 comp en2 thermo_analog

* ONE-OTA REFERENCE
* A bias block with EN2 low and one ota in unity gain, as the first-order design has them. A pfet
* diode stands for the front end's reference on IREF.
Xbias_single vdda 0 en iref_single ibias_single vcm_single 0 vdda bias
Xiref_single iref_single iref_single vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xota_single vdda 0 en vcm_single out_single out_single ibias_single ota

* CONTROLS
* Wake-up for three cycles and one reset cycle in the first-order mode, then EN2 with a second
* reset cycle from 55 us, and EN2 low again from 85 us. The groups switch as in the busiest pattern
* of M.
Ven en_drive 0 pwl(0 0 1u 0 1.005u {vddd})
Ven2 en2_drive 0 pwl(0 0 55.02u 0 55.025u {vddd} 85.02u {vddd} 85.025u 0)
Vint_rst int_rst_drive 0 pwl(0 0 35.02u 0 35.025u {vddd} 45.02u {vddd} 45.025u 0 55.02u 0 55.025u {vddd} 65.02u {vddd} 65.025u 0)
Vdv_toggle dv4_drive 0 pulse({vddd} 0 45.02u 5n 5n 9.995u 20u)
Vhigh high 0 {vddd}
Vlow low 0 0
Xbuffer_en en_drive 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
Xbuffer_en2 en2_drive 0 0 vddd vddd en2 sky130_fd_sc_hd__buf_2
Xbuffer_int_rst int_rst_drive 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2
Xbuffer_dv5 high 0 0 vddd vddd dv5 sky130_fd_sc_hd__buf_2
Xbuffer_dv4 dv4_drive 0 0 vddd vddd dv4 sky130_fd_sc_hd__buf_2
Xbuffer_dv3 low 0 0 vddd vddd dv3 sky130_fd_sc_hd__buf_2
Xbuffer_dv2 high 0 0 vddd vddd dv2 sky130_fd_sc_hd__buf_2
Xbuffer_dv1 low 0 0 vddd vddd dv1 sky130_fd_sc_hd__buf_2
Xbuffer_dv0 high 0 0 vddd vddd dv0 sky130_fd_sc_hd__buf_2
Xbuffer_vb1 high 0 0 vddd vddd vb1 sky130_fd_sc_hd__buf_2
Xbuffer_vb0 low 0 0 vddd vddd vb0 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save @m.xanalog.xota.xtail1.msky130_fd_pr__pfet_01v8[id] @m.xanalog.xota.xtail2.msky130_fd_pr__pfet_01v8[id]
save @m.xanalog.xota.xtail3.msky130_fd_pr__pfet_01v8[id] @m.xanalog.xota.xtail4.msky130_fd_pr__pfet_01v8[id]
save @m.xanalog.xintegrator2.xota2.xtail1.msky130_fd_pr__pfet_01v8[id]
save @m.xanalog.xintegrator2.xota2.xtail2.msky130_fd_pr__pfet_01v8[id]
save @m.xanalog.xintegrator2.xota2.xtail3.msky130_fd_pr__pfet_01v8[id]
save @m.xanalog.xintegrator2.xota2.xtail4.msky130_fd_pr__pfet_01v8[id]
save @m.xota_single.xtail1.msky130_fd_pr__pfet_01v8[id] @m.xota_single.xtail2.msky130_fd_pr__pfet_01v8[id]
save @m.xota_single.xtail3.msky130_fd_pr__pfet_01v8[id] @m.xota_single.xtail4.msky130_fd_pr__pfet_01v8[id]
tran 10n 105.1u 0 50n

* TAIL CURRENTS
let first = abs(@m.xanalog.xota.xtail1.msky130_fd_pr__pfet_01v8[id] + @m.xanalog.xota.xtail2.msky130_fd_pr__pfet_01v8[id] + @m.xanalog.xota.xtail3.msky130_fd_pr__pfet_01v8[id] + @m.xanalog.xota.xtail4.msky130_fd_pr__pfet_01v8[id])
let second = abs(@m.xanalog.xintegrator2.xota2.xtail1.msky130_fd_pr__pfet_01v8[id] + @m.xanalog.xintegrator2.xota2.xtail2.msky130_fd_pr__pfet_01v8[id] + @m.xanalog.xintegrator2.xota2.xtail3.msky130_fd_pr__pfet_01v8[id] + @m.xanalog.xintegrator2.xota2.xtail4.msky130_fd_pr__pfet_01v8[id])
let single = abs(@m.xota_single.xtail1.msky130_fd_pr__pfet_01v8[id] + @m.xota_single.xtail2.msky130_fd_pr__pfet_01v8[id] + @m.xota_single.xtail3.msky130_fd_pr__pfet_01v8[id] + @m.xota_single.xtail4.msky130_fd_pr__pfet_01v8[id])

* ONE CYCLE IN EACH MODE
* First order from 45 us, second order from 75 us, 10 us after its reset, and first order again
* from 95 us.
meas tran first_low avg first from=45.1u to=55.1u
meas tran second_low avg second from=45.1u to=55.1u
meas tran single_low avg single from=45.1u to=55.1u
meas tran first_high avg first from=75.1u to=85.1u
meas tran second_high avg second from=75.1u to=85.1u
meas tran single_high avg single from=75.1u to=85.1u
meas tran first_again avg first from=95.1u to=105.1u
meas tran single_again avg single from=95.1u to=105.1u

* WORST DEPARTURE
let errors = vector(4)
let errors[0] = first_low / single_low - 1
let errors[1] = first_high / single_high - 1
let errors[2] = second_high / single_high - 1
let errors[3] = first_again / single_again - 1
let tail_error_pct = 100 * vecmax(abs(errors))
let single_ua = 1e6 * single_low
let first_low_ua = 1e6 * first_low
let first_high_ua = 1e6 * first_high
let second_high_ua = 1e6 * second_high
let second_low_na = 1e9 * second_low
echo "single_ua = $&single_ua"
echo "first_low_ua = $&first_low_ua"
echo "first_high_ua = $&first_high_ua"
echo "second_high_ua = $&second_high_ua"
echo "second_low_na = $&second_low_na"
echo "tail_error_pct = $&tail_error_pct"
.endc
.end
