Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. Each finding below names its failing case, the fix that went into the
plan, and the test or run that covers it now. The cascoded bias was reviewed in the same way, with
the requirements and the changed bias alone, and R16 and R17 are its findings. The plan of the
second-order modes was reviewed with the requirements and that plan alone, and F1 to F5 are its
findings. G1 to G7 come from a review of the landed second-order modes, made on a clean clone run
as CI runs it, and S1 to S5 from a review of the drawn sampler's plan with its netlist. Runs that
do not exist yet are said so in the last
column, and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - R1
     - high
     - All 42 units step from VCM to VCM + Vos each cycle, so 1 mV of OTA offset moved the
       density by 0.12 in M, and near 7 C neither M nor L gave a valid count.
     - Offset-compensated (correlated double sampling) integrator. The model takes the reset level
       and the drift per cycle from a simulation of the whole modulator with no input.
     - ``integrator`` bench (charge per cycle with no input, every corner); the conversion bench's
       own idle-modulator run that feeds the model. Row ``integrator_mismatch`` runs the bench on
       30 fixed-seed mismatch samples at tt in ``make test``. Its sigma may be 0.060 fC, which the
       comment beside the row derives from the error budget. The sign-off run of commit 20e8a9a,
       with the extracted front end, gave 0.0204 fC. The model bench draws each chip's drift per
       cycle with the row's bound as its sigma at every corner, and ``make corner-mismatch`` gave
       0.0165 fC at ss_cold and 0.0302 fC at ff_hot.
   * - R2
     - high
     - Chopping set at the rising edge changed the nodes of cycle 64 between P1 and P2.
     - Chopping dropped. P1 depends on no control input.
     - ``logic`` bench: DV and VB may change only at a rising clock edge.
   * - R3
     - medium
     - With chopping the quantization window was 3 counts wide.
     - Chopping dropped. The model follows the circuit's reset level and comparator threshold.
     - ``tests/test_model.py`` (count against a known density, start and threshold within one
       count); conversion rows.
   * - R4
     - high
     - The sampler's load lowered the 1:8 ratio to 7.74 and moved counts by 7 against a model fed
       by an unloaded front end.
     - VBE from its own centre device Q_B, Cu of 25 fF, and a model front end carrying the
       sampler's average load.
     - The model takes delta-VBE and VBE at the sampling instants from a run of the whole analog
       part with each sub-range's groups switching, one run a sub-range at the middle of its core
       (``bench/runners/blocks.py``, in the conversion and model benches). The emitters settle
       within each phase, so the sampled levels lie within about 0.02 mV of the unloaded ones at
       tt, and moved by under 0.03 mV over -20 to 60 C in a run at three temperatures; conversion
       rows.
   * - R5
     - high
     - About 13 mirror gates on one diode at one unit gave a 2.1 us time constant at ss_cold and a
       wake-up near 20 us.
     - The front-end mirror has its own 2-unit diode fed from IREF. The start-up kick is gated by
       EN.
     - ``wakeup`` row at every corner, measured on the front-end current.
   * - R6
     - medium
     - Without overlap between sub-ranges the reading alternated at 34 C.
     - Cores overlap by 2 C, which gives each move 2 C of hysteresis.
     - ``logic`` bench readings around each boundary. The ``model`` bench prints each guarded
       span's density at every corner (``density_low`` and ``density_high``, 0.195 and 0.859 at
       tt); no row gates them, because a goal can only bound the figures of rows.
   * - R7
     - medium
     - A reading at 50 C ended in H, and the next START ran in H although the first conversion
       after wake-up should start in M.
     - Wake-up in that rule means ENABLE rising or reset.
     - ``logic`` bench: the first reading after ENABLE and a later START.
   * - R8
     - medium
     - Five conversions in one bench run took over 15 minutes.
     - The three temperatures run as three single-thread ngspice runs side by side. Later, with
       two conversions in each run at -20 and 60 C, CI took 41.5 min on 8 cores and 134 min on 2,
       so no run now holds more than one 128-cycle conversion. The readings at -20 and 60 C start in
       L and H, where the co-simulation wrapper sets the controller's sub-range, and a fourth run
       converts the overloaded first conversion in M, resets and stops 8 cycles into the repeat,
       at -20 C at tt in CI, and at -20 C at ss_cold and 60 C at ff_hot in ``make overloads``.
       Every run waits for a free core, the 128-cycle conversions first; CI on commit 2401fbf
       took 27.9 min on 8 cores.
     - The conversion bench prints the CPU time of each run and, for the overload, OUT - VCM and
       the first decisions of the repeat beside those of the run that started in L or H. It
       fails if the overload does not run M outside the window and then the neighbour.
       CI time by bench in the README.
   * - R9
     - medium
     - A straight-line decode per sub-range left 0.47 C after trim.
     - Second-order decode per sub-range.
     - ``temp_error`` row (model with mismatch, 1000 chips, every corner); ``tests/test_model.py``
       (decode inverts the model's mean count, fixed-point READING within half a step).
   * - R10
     - medium
     - About 90 static gates leak 25 to 35 nA at ff_hot, and an ungated start-up branch kicks in
       power-down.
     - Start-up gated by EN. Budget 60 nA, printed per block.
     - ``powerdown`` bench, whole and per block.
   * - R11
     - medium
     - The comparator evaluated at the clock fall, as P2E only started to open.
     - STROBE with the clock fall, and P2E at least 50 ns later.
     - ``phasegen`` bench: non-overlap gap, early opening and strobe lead, at every corner.
   * - R12
     - high
     - One set of decode constants must serve every chip, yet ``temp_error`` could pass with
       constants refitted at each corner. A chip with its bias resistor 14 % high and its pnp
       saturation current 19 % high has VBE about 0.3 kT/q low, about 0.5 C after the trim at
       -20 C. The kit's corners move IS only together with the resistors (IS scales as
       197/sw_rdp), which nearly cancels in VBE, and its process Monte Carlo on sheet resistances
       evaluates to zero in ngspice, so no corner run shows that chip.
     - Thresholds and decode constants come once from the typical corner (``make params``, now on
       the extracted front end) into ``model/thresholds.toml`` and ``rtl/thermo_subranges.svh``,
       which the model and the controller both read. The model bench draws sw_rdp and the
       res_high_po sheet resistance independently per chip, taking the kit's corner values as
       3 sigma (sw_rdp normal about 197 with sigma 31/3, res_high_po a split normal about 325 with
       sigma 45/3 above and 48/3 below). Each chip takes the front end interpolated on a 3 x 3 grid
       of DC sweeps of the bias and front end at low, nominal and high values of both, with the
       sampled-load shift, drift and threshold of the corner's own runs. The values are written
       into an inlined copy of the kit's ``parameters_res_*.spice``, because a ``.param`` after
       ``models_global.spice`` left VBE unchanged.
     - ``temp_error`` (model bench, model with block runs on the extracted front end) judges the
       error with process spread. In the sign-off run of commit 20e8a9a the grid moved VBE by
       0.997 to 1.005 times VT ln(sw_rdp/197) at every corner. The worst of 1000 chips was 0.94 C
       with process spread at tt, ss_cold and ff_hot, and 0.88, 0.94 and 0.75 C without, so the
       spread adds 7, 0 and 20 % of the worst. Before the bias was cascoded (commit d15ba95) the
       figures were 0.94, 1.06 and 1.06 C with spread and 0.81, 1.00 and 0.81 C without.
       ``tests/test_process.py`` covers the interpolation, the split-normal draw, the IS check and
       the share.
   * - R13
     - high
     - Comparator kickback onto OUT while Cint is still connected is only partly absorbed by the
       OTA before P2E opens, so each decision could leave charge on Cint worth several counts over
       128 cycles.
     - STROBE is a short pulse inside P2, and the comparator resets while the OTA still holds OUT,
       so the reset kick undoes most of the evaluation kick. The rest hardly depends on the
       decision, and the model takes it with the drift per cycle.
     - ``kickback`` bench (every corner, in ``make review``, with the extracted front end). It
       compares the Cint charge of cycles that decide with cycles whose latch is held in reset,
       forces each decision at two levels of OUT and takes the charge at OUT = VCM. In ``make
       review`` on commit ebcce95, at tt, ss_cold and ff_hot, a decision forced to 1 leaves -0.144,
       -0.046 and -0.248 fC (-1.59, -0.60 and -2.47 counts over 128 cycles of M), and one forced
       to 0 leaves -0.141, -0.037 and -0.243 fC (-1.56, -0.49 and -2.42 counts). The
       decision-dependent part is -0.04, -0.11 and -0.05 counts, under the half count at which the
       phase scheme would have to change. Conversion rows (``conversion`` bench, extracted front
       end against the model, in the sign-off run of commit 20e8a9a): count error 1, 1 and 2 at
       tt, ss_cold and ff_hot.
   * - R14
     - medium
     - Found in a conversion run, not in the plan's review. In the 128-cycle conversion at tt and
       27 C the comparator's latch swapped 12 of its decisions 64 to 74 ns after the clock fall,
       while STROBE was still high, so the controller registered the other value. Each followed
       a one.
     - The latch was not at fault. Each reversal happened within one trapezoidal time step of 5
       to 6 ns before the reset began, with nothing at the comparator's inputs moving, and the
       same deck with Gear integration or with steps of at most 5 ns reversed none. The
       conversion deck now integrates with Gear. The comparator and the phase timing are
       unchanged (``doc/failures.rst``).
     - The conversion bench counts, at each temperature, the STROBE periods in which OUTP - OUTN
       of the latch passes half the supply both ways (``decision_swaps``, ``bench/counts.py``,
       ``tests/test_counts.py``), and fails on any. A slow decision passes it one way only.
       With Gear, ``signoff sim signoff/thermo.toml conversion`` (extracted front end) gave none
       at tt and ff_hot with an earlier count that read COMP halfway through STROBE, and the same
       counts against the model as before. At ss_cold that count took a decision that settled
       84 ns into STROBE at -20 C for a reversal, which led to the count on OUTP and OUTN. In
       the sign-off run of commit 20e8a9a (``.ci/run``, extracted front end) that count gave no
       reversal in any of the four runs at tt, ss_cold and ff_hot, the overload runs included.
   * - R15
     - medium
     - Found in ``make supply`` and the model bench's mismatch samples, not in the plan's review.
       From 1.62 to 1.98 V at tt and 27 C the front end's unit rose 6.6 % and the reading moved by
       -0.45 C, because the beta multiplier's mirror and the IREF and IBIAS sinks saw the supply
       on their drains. The bias's own mismatch gave VBE a spread of 7.5 % of VT at ss_cold, which
       the trim at 27 C in M leaves partly in L and H, where the worst error sat (1.06 and 1.00 C).
     - Cascodes on M2 and on every sink, an L=20 pMOS mirror, and sinks that copy a reference
       branch of their own, with the start-up kick weakened and shortened and EN low clamping
       the new gate lines (``spice/bias.spice``, ``doc/failures.rst``).
     - Row ``supply_shift`` (``supply`` bench, tt, limit 0.15 C), 0.049 C in the sign-off run of
       commit 20e8a9a, and ``make supply`` -0.004 C from the model's block runs. The model bench's
       VBE spread was 1.84, 2.15 and 1.64 % of VT at tt, ss_cold and ff_hot in that run. The
       wake-up, start-up and power-down rows were met (14.4 us, 0.199 uA and 0.47 nA at their
       worst).
   * - R16
     - medium
     - At ss with the resistors and capacitors low, 60 C and 1.62 V, the front end's reference
       diode leaves IREF 0.117 V above VSS. The IREF cascode has 13 mV across it against a
       saturation voltage of 136 mV, the unit is 5.3 % lower than at 1.98 V, and the reading
       moves by 0.40 C, against the 0.15 C that the supply row allows.
     - None yet. The headroom must come from the front end's reference diode, which is drawn.
       Three changes of the bias alone (no IREF cascode, a lower VNC, a lower cascode bias of the
       sinks' own) left 0.21 to 0.45 C or cost M2 its cascode margin (``doc/failures.rst``).
     - Crossing ss_hot_passives_low of ``make crossings`` with the ``supply`` bench, 0.4021 C
       (``doc/crossings.rst``), and the row ``supply-shift-crossing`` in ``signoff/pending``.
   * - R17
     - low
     - The cascoded bias draws 1.26 uA at tt (three loop branches of 0.25 uA, VCM 0.27 uA and the
       cascode bias 0.24 uA) against its budget line of 1.0 uA, and 1.56 uA at ff_hot, in DC runs
       of the review on the schematic bias.
     - The macro's total stays inside its budget, so the bias budget is taken as 1.3 uA.
     - Row ``power``, 10.93 uW at tt in the sign-off run of commit 20e8a9a, against the 11 uW of
       the budget and the stretch 12 uW. ``signoff sim signoff/thermo.toml power`` gave 14.90 uW
       at ff_hot.
   * - F1
     - high
     - The second OTA hung on the one IBIAS unit, so in the fast mode both OTAs ran at half
       current, and in mode 0 the second OTA's power-down clamp would pull IBIAS to VDDA and stop
       the first. C21's switches also loaded OUT in mode 0.
     - IBIAS2, a bias unit of its own gated by EN and EN2, and C21's switches gated by EN2
       (``spice/bias.spice``, ``spice/integrator2.spice``).
     - Row ``ota_tails`` (``tails`` bench, both tails from a transient with EN2 low, high and low
       again, every corner): 0.74 to 1.67 % in the sign-off run of commit 3bd60c0. The planted fault ``second_ota_on_ibias`` reads
       100 % there. Every first-order row runs on the top level that holds the new blocks with EN2
       low, and every one was met in that run.
   * - F2
     - high
     - A plain copy of the OTA in the second integrator sees a feedback factor near 0.5 to 0.9 and a
       light load, a loop 5 to 19 times faster than the first OTA's with 20 to 50 degrees of margin.
     - A load on OUT2 (1.15 pF, because 0.9 pF left the hold phase faster than the first OTA) and
       55 degrees asked in the hold phase as well.
     - Rows ``phase_margin2_integrating`` and ``phase_margin2_hold`` (``loop2`` bench, every
       corner): at least 84.5 deg in the sign-off run of commit 3bd60c0. The conversion bench's fast readings at tt print how far
       OUT2 moves within each STROBE pulse, at most 0.16 mV in that run.
   * - F3
     - high
     - 32 cycles give a step of 1/528 but a peak error of 2.48 R units, only 1.8 times better than
       mode 0 in C.
     - The fast mode is taken as a 0.1 C step with 0.24 C of peak quantization, and the fine mode
       of 128 cycles added.
     - ``tests/test_loop2.py``: the ideal loop's largest difference from its own line over
       densities 0.1 to 0.9 is 2.58 R (fast) and 2.66 R (fine), and within 2.5 over the 0.19 to
       0.87 that the guarded spans reach. R follows (N + 1) (N + 2) D / 2, so the test of the
       bound against N (N + 1) D / 2 fails and stays in as a listed miss
       (``second-order-quantization`` in ``signoff/pending``). Row ``temp_error_fast``.
   * - F4
     - medium
     - Cycle k weighs k in R, so kT/C noise is about 1.45 R rms (0.14 C), and a trim from one fast
       reading doubles it into the error after trim.
     - Noise budget 0.14 C rms, and the fast mode trims from the mean of 8 fast readings.
     - Row ``temp_error_fast`` (``model`` bench, every corner, that trim and seeded kT/C noise):
       at most 0.94 C in the sign-off run of commit 3bd60c0, and a noise estimate of 0.106 C rms at tt.
   * - F5
     - medium
     - OUT carries the first OTA's offset in P2, and C21 sampled against VCM, so the loop moved R by
       about 0.6 units a millivolt, absent from mode 0.
     - C21 dumps against OUT in P1, where OUT is the first OTA's virtual ground, and the second OTA's
       offset and injection are modelled per chip. Each mode has its own trim.
     - ``make modes`` runs a fast reading at tt and 27 C with the kit's mismatch from seed 1,
       reads both OTAs' offsets from its own waveforms and gives them to the model
       (``doc/modes.rst``): on commit 3bd60c0 the seeded run read R 374 against the model's 377, given the 1.42 and
       1.95 mV of offset that its waveforms showed, and the nominal run 375 against 376.
   * - G1
     - high
     - Block runs were kept under a key of their deck and copied by another bench of the same
       sign-off run, or by a planted fault's rerun, so a fault that reached a deck through anything
       the key did not read was judged on the unfaulted run.
     - The store, its key, its counters and their tests are removed (commit 08fd612). Every bench
       and every fault's rerun makes its own runs.
     - The closing CI run on a clean clone of commit 3aaa516 (README, CI time), with every bench
       making its own runs: 124.6 min and 913 CPU-min on 8 cores, on a machine 3.5 to 4 times
       slower than the one of commit 2401fbf, where the conversion bench did not finish.
   * - G2
     - high
     - The overloaded first reading ran in CI at tt alone, so CI did not show the railed OTA's
       recovery at ss_cold, where it is slowest.
     - The conversion bench runs the overloaded first reading at every corner, cut short: its
       co-simulation wrapper moves the controller's cycle counter, and the count of ones with it,
       from cycle 48 to 124 at tt and ss_cold and from 104 to 124 at ff_hot, once the integrator
       has railed. rtl/ is unchanged, and the run fails if OUT still moved more than 1 mV a cycle
       before the skip.
     - ``make overloads`` compared each corner's short run with its full-length run once (commits
       60fbee2 and a8f4089, table in ``doc/failures.rst``, Whole converter): OUT - VCM and VG - VCM
       at the end of M equal within 0.01 mV, the same first 8 decisions of the repeat, and at most
       0.026 mV apart after the reset. The closing CI run stopped the conversion bench at 120 min before it printed the short runs'
       figures (``conversion-not-finished`` in ``signoff/pending``).
   * - G3
     - high
     - With G1 and G2 repaired, CI would take about 240 CPU-min on 8 cores, and a later machine may
       have 2 cores, where CI has 120 min.
     - The fault ``unity_switch_wide`` is aimed at the new row ``integrator_drift`` (the integrator
       deck's nominal charge per cycle at every corner, -0.61 to 0.07 fC) in place of the model
       bench, and the sign-off configurations run side by side.
     - The closing CI run (README, CI time): 124.6 min and 913 CPU-min on 8 cores, exit 2, so the
       bound is unmet (``ci-time`` in ``signoff/pending``); the fault's rerun took 5.9 CPU-min
       there against 19.0 in the run of 2401fbf. No run on 2 cores was made (``ci-two-cores``).
   * - G4
     - medium
     - The fine readings at tt read L 34 R below the model at -20 C, and the fast readings at
       ff_hot 1 to 6 R below it, while mode 0 agrees within 1 count.
     - One recorded try (``doc/failures.rst``, Second-order blocks): with EN2 high the first
       integrator's drift per cycle hardly moves with temperature (-0.089, -0.097 and -0.077 mV at
       -20, 27 and 60 C), while the model takes mode 0's drift, which moves from +0.085 to -0.178
       mV. With the measured drift the model reads -9, -4 and -11 R from the transistors, so L
       improves and H worsens, and 0.03 to 0.10 mV a cycle stay unexplained. Not put in the model.
     - ``signoff sim signoff/thermo.toml fine --corner tt`` on commit 42e0e94. The fast readings at
       ff_hot were not rerun, and two more tries remain (``fast-conversion-corners`` in
       ``signoff/pending``).
   * - G5
     - medium
     - The integrator deck reset the modulator 14 us after EN, while the cascoded bias wakes in
       14.4 us at ss_cold.
     - The reset stays at 14 us. With the reset 34 us after EN the deck read -0.0500 fC against
       -0.0540 fC at ss_cold, a move no larger than the -0.1512 against -0.1464 fC at tt, where
       the bias has long settled, and the later reset cost 21 % more CPU time. The model takes its
       drift from its own idle runs, which reset 30 us after EN.
     - ``signoff sim signoff/thermo.toml integrator --samples 0`` at tt, ss_cold and ff_hot with both
       resets (commits 97aa38d and 00a9a6b, ``doc/failures.rst``, CI time).
   * - G6
     - medium
     - No run said which mechanism set the fine mode's 0.75 to 0.81 C after trim, and the decode
       constants were fitted with the integrator's drift at 27 C alone.
     - The model bench prints each mode's worst error after trim with one mechanism at a time and
       with all of them, and the nominal chip's error (datasheet, Error after trim by mechanism).
       The decode constants of every mode are fitted with the drift and the loop's levels at each
       temperature, and ``integrator_mismatch`` is tightened from 0.060 to 0.040 fC.
     - Model bench of the closing CI run (commit 3aaa516): the worst error after trim is 0.94 to 1.00 C
       in mode 0, 0.75 to 0.81 C fast and 0.62 to 0.69 C fine, against 0.31 to 0.38, 0.19 to 0.31
       and 0.06 to 0.12 C for the nominal chip, with process spread, the delta-VBE ratio and kT/C
       noise the largest lines. The fine mode stays unmet
       (``signoff/pending``).
   * - G7
     - low
     - The README's results table was split by a blank line, and the quantization test compared R
       with N (N + 1) D / 2, where the loop follows (N + 1) (N + 2) D / 2.
     - One results table, and the long paragraphs moved to ``doc/runs.rst``. The test keeps its
       listed miss and gains one against the loop's own line.
     - README; ``tests/test_loop2.py``, where the loop's own line gives 2.58 R fast and 2.66 R fine
       against the 2.5 R of the plan, a second listed miss (``second-order-quantization``).
   * - S1
     - high
     - H took b = 3 from VB1 and VB0, so the trim in M left VB0's mismatch, and the part of VB1's
       that H weighs differently, in H.
     - H takes b = 2 from VB1 as L and M do, with a0 = 25 and a1 = 18 refitted (commit 2dfe4aa).
       VB0 serves no sub-range.
     - The capacitor line of the error budget at tt (model, first, fast and fine mode): 0.625,
       0.438 and 0.312 C before, from the model bench's arithmetic on the block runs of commit
       42e0e94, and 0.500, 0.312 and 0.125 C after, ``signoff sim signoff/thermo.toml model`` on
       2dfe4aa.
   * - S2
     - high
     - One largest deviation in percent weighs every group alike, although 0.1 % costs 0.05 C on a
       VBE group and 0.002 C on DV0.
     - The sampler's row is the move of the worst error after trim from -20 to 60 C that the
       extracted groups' capacitances cause against the schematic's, at most 0.05 C, and the model
       weighs each group by its unit counts (``model/sampler.py``).
     - Row ``reading_shift`` (``signoff/sampler.toml``): 0.0159, 0.0134 and 0.0180 C at tt, ss_cold and ff_hot in ``signoff run signoff/sampler.toml`` on commit 9e72144 (SIGNOFF PASS). ``tests/test_sampler.py``
       checks a change of 0.1 % on VB1 and on DV5 with both signs, and that a missing group fails.
   * - S3
     - high
     - Control and phase lines that couple to TOP add to a group's effective capacitance about 33
       times over, and a step on the bottom plates alone never shows it.
     - No control, phase or bit wire runs beside or under TOP. The row's bench drives each switch
       cell with P1, P2 and its bit through kit buffers, holds TOP at VCM and integrates the charge
       of each P2.
     - Row ``reading_shift``; the fixed injection with every group off read at most 0.08 aC at every corner in that run.
   * - S4
     - medium
     - Magic's plane order may let TOP's met4 couple to a unit's bottom plate through capm, about
       84 aF/um2, so unequal met4 cover reads as a ratio error.
     - Every unit and dummy carries the same met4, and TOP's fingers and trunk lie off the units.
     - One unit extracted with full met4 cover and with met4 over its vias alone: 1.351 against
       0.564 fF from TOP to the bottom plate, 0.786 fF apart (``doc/failures.rst``, Sampler
       layout).
   * - S5
     - medium
     - A unit moved between groups changes the device counts, so LVS fails first and the row is
       never shown to catch anything.
     - The planted fault ``dv1_track_under_top`` runs DV1's bottom-plate track on under TOP's met4
       finger. It passes DRC and LVS.
     - ``signoff run signoff/sampler.toml`` on commit 9e72144: the fault is caught by ``reading_shift`` alone, 0.0644, 0.0555 and 0.0768 C at tt, ss_cold and ff_hot. ``signoff run signoff/sampler.toml --only drc,lvs`` on the patched copy passed both.
