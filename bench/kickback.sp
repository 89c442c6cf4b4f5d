Comparator kickback left on Cint, decision forced to 1 and to 0
.param dv2_on=1 dv1_on=1 dv0_on=0 vb0_on=0

* SUPPLIES AND CLOCK
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vclock clock_source 0 pulse(0 {vddd} 5u 5n 5n 4.995u 10u)
Rclock clock_source clk 1k

* ANALOG TOP LEVEL
* The blocks and wire loads of thermo_analog with EN2 low, except that the comparator's EN has its
* own kit buffer, so that its latch can be held in reset for some cycles while the rest runs on.
Xbias vdda 0 en iref ibias vcm en2 ibias2 bias
Xfrontend vdda 0 en iref veh vel vbe frontend
Xphasegen vdda 0 en clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe phasegen
Xsampler vdda 0 veh vel vbe vg p1 p2 dv5 dv4 dv3 dv2 dv1 dv0 vb1 vb0 sampler
Xota vdda 0 en vcm vg out ibias ota
Xintegrator vdda 0 vg out p1e p1eb p2e p2eb int_rst integrator
Xintegrator2 vdda 0 en2 out out2 vcm p1 p1e p2 p2e int_rst ibias2 p1eb p2eb integrator2
Xcomparator vdda 0 en_comparator out vcm strobe comp out2 vcm en2 comparator
Cvg vg 0 20f
Ctop vg 0 15f
Cveh veh 0 15f
Cvel vel 0 15f
Cvbe vbe 0 10f
Cvcm vcm 0 15f
Cout out 0 10f
Cout2 out2 0 10f

* CONTROLLER INPUT
Xload comp 0 0 vddd vddd comp_load sky130_fd_sc_hd__buf_2

* CONTROLS
* INT_RST covers the cycle from the CLK rise at 35 us. In the next cycle DV2, DV1, DV0 and VB0 set
* the level of OUT for the run. No group switches after that cycle.
* The comparator is held in reset from 73 us to 93 us, in P1, for the strobes at 80 and 90 us.
Ven en_drive 0 pwl(0 0 1u 0 1.005u {vddd})
Ven_comparator en_comparator_drive 0 pwl(0 0 1u 0 1.005u {vddd} 73u {vddd} 73.005u 0 93u 0 93.005u {vddd})
Vint_rst int_rst_drive 0 pwl(0 0 35.02u 0 35.025u {vddd} 45.02u {vddd} 45.025u 0)
Vdv2 dv2_drive 0 pwl(0 0 45.02u 0 45.025u {vddd*dv2_on} 55.02u {vddd*dv2_on} 55.025u 0)
Vdv1 dv1_drive 0 pwl(0 0 45.02u 0 45.025u {vddd*dv1_on} 55.02u {vddd*dv1_on} 55.025u 0)
Vdv0 dv0_drive 0 pwl(0 0 45.02u 0 45.025u {vddd*dv0_on} 55.02u {vddd*dv0_on} 55.025u 0)
Vvb0 vb0_drive 0 pwl(0 0 45.02u 0 45.025u {vddd*vb0_on} 55.02u {vddd*vb0_on} 55.025u 0)
Vlow off 0 0
Xbuffer_en en_drive 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
Xbuffer_en_comparator en_comparator_drive 0 0 vddd vddd en_comparator sky130_fd_sc_hd__buf_2
Xbuffer_int_rst int_rst_drive 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2
Xbuffer_dv5 off 0 0 vddd vddd dv5 sky130_fd_sc_hd__buf_2
Xbuffer_dv4 off 0 0 vddd vddd dv4 sky130_fd_sc_hd__buf_2
Xbuffer_dv3 off 0 0 vddd vddd dv3 sky130_fd_sc_hd__buf_2
Xbuffer_dv2 dv2_drive 0 0 vddd vddd dv2 sky130_fd_sc_hd__buf_2
Xbuffer_dv1 dv1_drive 0 0 vddd vddd dv1 sky130_fd_sc_hd__buf_2
Xbuffer_dv0 dv0_drive 0 0 vddd vddd dv0 sky130_fd_sc_hd__buf_2
Xbuffer_vb1 off 0 0 vddd vddd vb1 sky130_fd_sc_hd__buf_2
Xbuffer_vb0 vb0_drive 0 0 vddd vddd vb0 sky130_fd_sc_hd__buf_2
Xbuffer_en2 off 0 0 vddd vddd en2 sky130_fd_sc_hd__buf_2

* As in the integrator bench, a tight truncation tolerance keeps the steps short on the phase edges.
* The default reltol still leaves about 0.1 mV of error on a step across the P2E opening, as large as
* the figures sought, so it is tightened. At 1e-5 the figures move by under 2 uV a step.
.options trtol=1 reltol=1e-4

.control
set num_threads=1
save v(xintegrator.cr) v(vg) v(out) v(vcm) v(veh) v(vel) v(comp) v(vddd)

* RUNS
* The kick grows with the comparator's input difference, so each decision is forced at two levels
* of OUT and its charge is taken on the line through them at OUT = VCM. Runs 0 and 1 decide 1 with
* OUT at 6 and 3 units of dV / 8 above VCM. Runs 2 and 3 decide 0 with OUT at 7 and 5 units of
* dV / 8 less one unit of VBE / 8.
compose dv2_runs values 1 0 1 1
compose dv1_runs values 1 1 1 0
compose dv0_runs values 0 1 1 1
compose vb0_runs values 0 0 1 1
let runs = 4
let cycles = 6
let failures = 0
let index = 0
while index < runs
  let bit = dv2_runs[index]
  alterparam dv2_on = $&bit
  let bit = dv1_runs[index]
  alterparam dv1_on = $&bit
  let bit = dv0_runs[index]
  alterparam dv0_on = $&bit
  let bit = vb0_runs[index]
  alterparam vb0_on = $&bit
  reset
  tran 10n 113u 0 20n

  * CINT CHARGE IN EACH P1
  * Cint holds its charge in P1, with CR open, so CR - VG is read 2.5 us after every CLK fall from
  * 50 us on. Step k is the P2 that ends with the strobe at 60 + 10 k us. Steps 0, 1, 4 and 5
  * decide and steps 2 and 3 are held in reset. Both sets have the same mean time, so a steady
  * trend in the drift cancels.
  let charge = vector(cycles + 1)
  let level = vector(cycles)
  let k = 0
  while k <= cycles
    let when = 52.5e-6 + 10e-6 * k
    unlet cr_end vg_end
    meas tran cr_end find v(xintegrator.cr) at=$&when
    meas tran vg_end find v(vg) at=$&when
    let charge[k] = cr_end - vg_end
    let k = k + 1
  end

  * LEVEL AND DECISION AT EACH STROBE
  let half = v(vddd)[0] / 2
  let k = 0
  while k < cycles
    let when = 59.98e-6 + 10e-6 * k
    unlet out_end vcm_end
    meas tran out_end find v(out) at=$&when
    meas tran vcm_end find v(vcm) at=$&when
    let level[k] = out_end - vcm_end
    if k < 2 or k > 3
      let when = 61e-6 + 10e-6 * k
      unlet decision
      meas tran decision find v(comp) at=$&when
      if index < 2 and decision < half
        let failures = failures + 1
      end
      if index > 1 and decision > half
        let failures = failures + 1
      end
    end
    let k = k + 1
  end

  * KICK OF ONE DECISION
  let steps = charge[1,cycles] - charge[0,cycles - 1]
  let kick = (steps[0] + steps[1] + steps[4] + steps[5]) / 4 - (steps[2] + steps[3]) / 2
  let out_level = mean(level)
  unlet veh_mean vel_mean
  meas tran veh_mean avg v(veh) from=52.5u to=112.5u
  meas tran vel_mean avg v(vel) from=52.5u to=112.5u
  let delta_vbe = veh_mean - vel_mean
  set kick_$&index = "$&kick"
  set level_$&index = "$&out_level"
  set dv_$&index = "$&delta_vbe"
  set failed = "$&failures"
  setplot const
  let failures = $failed
  let index = index + 1
end

* FIGURES
* Charge on the nominal Cint of 8 units at 26.6 fF, as in the integrator bench. In counts the
* charge is taken against one decision's full scale in M, 8 Cu dV, which is dV across Cint.
let slope_one = ($kick_0 - $kick_1) / ($level_0 - $level_1)
let slope_zero = ($kick_2 - $kick_3) / ($level_2 - $level_3)
let kick_one = $kick_0 - slope_one * $level_0
let kick_zero = $kick_2 - slope_zero * $level_2
let delta_vbe = ($dv_0 + $dv_1 + $dv_2 + $dv_3) / 4
let cint = 8 * 26.6e-15
let one_fc = 1e15 * cint * kick_one
let zero_fc = 1e15 * cint * kick_zero
let one_counts = 128 * kick_one / delta_vbe
let zero_counts = 128 * kick_zero / delta_vbe
let difference_counts = one_counts - zero_counts
let level_fc_per_mv = 1e12 * cint * (slope_one + slope_zero) / 2
let delta_vbe_mv = 1e3 * delta_vbe
let level_high_mv = 1e3 * $level_0
let level_low_mv = 1e3 * $level_3
if failures = 0
  echo "one_fc = $&one_fc"
  echo "zero_fc = $&zero_fc"
  echo "one_counts = $&one_counts"
  echo "zero_counts = $&zero_counts"
  echo "difference_counts = $&difference_counts"
  echo "level_fc_per_mv = $&level_fc_per_mv"
  echo "delta_vbe_mv = $&delta_vbe_mv"
  echo "level_high_mv = $&level_high_mv"
  echo "level_low_mv = $&level_low_mv"
else
  echo "Error: $&failures decisions were not the forced ones"
end
.endc

.end
