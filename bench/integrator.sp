Integrator drift with no group switching, whole modulator
.include $ROOT/spice/thermo_analog.spice

* SUPPLIES AND CLOCK
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vclock clock_source 0 pulse(0 {vddd} 5u 5n 5n 4.995u 10u)
Rclock clock_source clk 1k
Xanalog vdda 0 en clk int_rst dv5 dv4 dv3 dv2 dv1 dv0 vb1 vb0 comp en2 thermo_analog

* CONTROLS
* INT_RST covers the cycle from the CLK rise at 15 us, 14 us after EN and after the bias has woken,
* so cycle 0 is the P2 that starts at 25 us.
Ven en_drive 0 pwl(0 0 1u 0 1.005u {vddd})
Vint_rst int_rst_drive 0 pwl(0 0 15.02u 0 15.025u {vddd} 25.02u {vddd} 25.025u 0)
Vlow low 0 0
Xbuffer_en en_drive 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
Xbuffer_int_rst int_rst_drive 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2
Xbuffer_dv5 low 0 0 vddd vddd dv5 sky130_fd_sc_hd__buf_2
Xbuffer_dv4 low 0 0 vddd vddd dv4 sky130_fd_sc_hd__buf_2
Xbuffer_dv3 low 0 0 vddd vddd dv3 sky130_fd_sc_hd__buf_2
Xbuffer_dv2 low 0 0 vddd vddd dv2 sky130_fd_sc_hd__buf_2
Xbuffer_dv1 low 0 0 vddd vddd dv1 sky130_fd_sc_hd__buf_2
Xbuffer_dv0 low 0 0 vddd vddd dv0 sky130_fd_sc_hd__buf_2
Xbuffer_vb1 low 0 0 vddd vddd vb1 sky130_fd_sc_hd__buf_2
Xbuffer_vb0 low 0 0 vddd vddd vb0 sky130_fd_sc_hd__buf_2
Xbuffer_en2 low 0 0 vddd vddd en2 sky130_fd_sc_hd__buf_2

* The default truncation error lets the solver step across the slow P2E edge in one step, which
* moved the figure by about 1 fC. Tighter control keeps the step short on every phase edge.
.options trtol=1

.control
set num_threads=1
save v(xanalog.out) v(xanalog.vcm)
tran 10n 100u 0 20n

* OUT MINUS VCM AT THE END OF EACH P2
* Eight samples, 20 ns before the CLK falls at 30 us, 40 us and so on.
let cycles = 8
let level = vector(cycles)
let cycle = 0
while cycle < cycles
  let when = 29.98e-6 + 10e-6 * cycle
  unlet out_end vcm_end
  meas tran out_end find v(xanalog.out) at=$&when
  meas tran vcm_end find v(xanalog.vcm) at=$&when
  let level[cycle] = out_end - vcm_end
  let cycle = cycle + 1
end

* LEAST-SQUARES LINE
let index = vector(cycles)
let index_mean = mean(index)
let level_mean = mean(level)
let slope = mean((index - index_mean) * (level - level_mean)) / mean((index - index_mean) ^ 2)
let intercept = level_mean - slope * index_mean

* Nominal Cint of 8 units at 26.6 fF, so the charge compares with the full-scale step at every corner.
let cint = 8 * 26.6e-15
let charge_fc = 1e15 * cint * slope
let reset_offset_mv = 1e3 * intercept
let last_offset_mv = 1e3 * level[cycles - 1]
echo "charge_fc = $&charge_fc"
echo "reset_offset_mv = $&reset_offset_mv"
echo "last_offset_mv = $&last_offset_mv"
.endc

.end
