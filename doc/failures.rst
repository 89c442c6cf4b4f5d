Design failures
===============

Each entry names what went wrong, why, and what was changed. Entries are grouped by block.

Bias and front end
------------------

* **Wake-up measure never settled.** Trapezoidal ringing made the front-end current alternate by
  about 2 % from step to step. Fix: ``.options method=gear`` in the wake-up and start-up decks.
* **Ratio sigma too large.** A single L=16 mirror unit gave 0.93 % sigma over 30 samples and L=20
  gave 0.75 %, and changing W did not help. Fix: two stacked L=20 devices a unit (0.36 %).
* **Start-up switch on the source side.** The EN switch's turn-on lifted the sense node to
  0.75 V and weakened the kick. Fix: the switch moved to the drain side, and the scheme was then
  replaced (next entry).
* **Start-up failed a 100 us supply ramp.** The sense node rose with VDDA through the kick
  device's gate capacitance, and the bias stayed at 2 pA. Fix: an nMOS kick referenced to VSS,
  with its gate node preset high and coupled to VDDA by a MIM.
* **Diode start-up stalled.** Two nMOS diodes from PG to NG turned off at 0.9 V while the loop
  was still at nA levels, and the loop stayed stuck for over 50 us. Fix: dropped.
* **Slow wake-up after a short kick.** IREF slewed down from VDDA at 0.5 uA, giving 15 to 17 us.
  Fix: a longer NG copy (L=8) lengthens the kick, now 5 to 10 us.
* **Stacked mirror gates slowed wake-up.** W=2 stacks woke in 13.6 us at ss_cold. Fix: W=1.5
  with the longer kick.
* **Ratio deck read half as much current again.** With VEH and VEL held by ammeter sources, which an
  extracted core needs because its device names are gone, trapezoidal steps left each held drain's
  current 50 % above its operating point 400 us after EN, while the device's own current was right.
  Fix: ``.options method=gear`` in the ratio deck, which then gives the same 0.356 % sigma as the
  device currents did.

Bias supply and matching
------------------------

* **Reading moved by 0.41 C with the supply.** From 1.62 to 1.98 V at tt the unit current rose
  6.5 % (``supply`` bench on the old bias). With the bias and the front end on separate supplies,
  4.1 % came from the front end's side, where the IREF sink's drain follows VDDA, and 2.4 % from
  the bias's own supply. Once the mirror was long, all of the latter came from M2's drain on PG.
  Fix: cascodes on M2 and on every sink (next entries).
* **Long sinks still moved with their drain.** An L=16 or L=20 sink changed by 2.5 % as its drain
  went from 0.18 to 0.52 V, nearly as much as the L=4 sink (4.0 %). Fix: a cascode on each sink.
* **No room for a saturated cascode on IREF.** The front end's reference diode leaves IREF only
  0.17 V above VSS at 1.62 V. Narrow cascodes (W=1 or 2, in moderate inversion) that held the sink
  drains at 0.02 to 0.09 V starved at the low supply, and the shift was 0.15 to 0.37 C.
  Fix: wide cascodes (W=4, L=4) that hold the sinks near 0.15 V and run in triode at 1.62 V, with
  the sink reference built as the same stack, so the copy does not depend on the sinks' drain.
  The shift is 0.049 C.
* **VBE spread of 7.5 % of VT at ss_cold.** Threshold sensitivities of the old bias at ss_cold
  gave 5.6 % from the L=4 pMOS mirror (gm/ID 17), 3.2 % from M1, which set both the loop and the
  sinks' gate, 1.5 % from the sinks and 0.4 % from M2. Fix: an L=20 mirror (gm/ID 10), a sink
  reference of its own fed by a fourth mirror device, sinks of 8/16, and M1 and M2 as 2 and 16
  units of 4/8. The same arithmetic gives 1.8 %, and the model bench's samples 2.1 %.
* **Stacked L=40 mirror woke up in 36 us.** Two stacked 4/20 devices a copy put 2.8 pF on PG at a
  gm/ID near 5, and PG recovered from the kick with a time constant of 2 to 3 us (32 us at tt).
  Fix: small devices for the VCM and VNC copies (28 us), then single 4/20 devices (18 us).
* **Kick pulled IREF far below its final level.** The L=1 kick held PG near VSS for 2 us against
  the weaker L=20 diode, so the sinks ran at many times their current and IREF fell to 0.05 V at
  ss_cold, where the front end's reference recovers with a time constant of about 3 us. Fix: a
  kick of L=6 and an NG copy of L=1, which ends it about 2 us after EN (14.4 us at ss_cold).
* **Model bench stopped at ss_cold.** The small copies were first 1 um wide. The kit's pfet bin for
  W=1 and L of 6 to 20 has a negative Pclm at ss, and the mismatch sample runs, which do not turn
  off ngspice's model check, stopped with a fatal error. Fix: the small copies are 0.84 um wide.
* **Reading moved by 0.40 C with the supply at ss, res low and 60 C.** Found in the review of the
  cascoded bias and kept as the crossing ss_hot_passives_low of ``make crossings``, whose
  ``supply`` run reads 0.4021 C against the 0.15 C that the ``supply_shift`` row holds at tt. The
  front end's 2-unit reference diode leaves IREF only 0.117 V above VSS there at 1.62 V, so the
  IREF cascode has 13 mV across it against a saturation voltage of 136 mV, the sink's drain sits
  at 0.103 V against the reference's 0.188 V, and the unit is 5.3 % lower than at 1.98 V. Three
  changes of the bias alone were tried, each through the ``supply`` bench's deck and decode at
  that crossing and at tt:

  - IREF cascodes removed: 0.45 C at the crossing, 0.20 C at tt.
  - VNC lowered (its diode 4 um wide): 0.21 C and 0.14 C, but the unit fell 18 % because M2's
    cascode lost its margin.
  - a cascode bias of its own for the sinks, lower than VNC: 0.37 C and 0.31 C with a 4 um diode,
    0.44 C and 0.10 C with a 16 um one.

  Not fixed. The headroom must come from the front end's reference diode, which is drawn, so the
  miss stays in ``signoff/pending``. The same crossing at -20 C (ss_cold_passives_low) reads
  0.148 C.

Front-end layout
----------------

* **Contacts with no metal above.** The dummy strips' drain contacts got the same mcons as the
  others, but the dummies are strapped to the ring on li alone, so KLayout (m1.4) and Magic
  (met1.4) found mcons with no m1. Fix: mcons only where a drain drops to its bus.
* **Centre strips too far from a tap.** Magic's LU.3 found the middle diffusions of the L and B
  strips 16.5 um from the tap ring, which reaches the drains and sources but not the middle of a
  40 um stack. Fix: a tap column down the middle of the row, with each gate band split in two and
  the strip pitch raised from 2.3 to 2.45 um so that the gap holds the tap 0.27 um from both strips.
* **Poly contacts near p-diffusion.** The dummies' gate contacts sat 0.19 um from their strips,
  the plain poly-contact spacing, and Magic asks for 0.235 um next to p-diffusion (licon.9 with
  psdm.5a). Fix: those contacts, and the clamp's gate contact drawn the same way, moved to 0.235 um.

OTA and integrator
------------------

* **Loop bench railed.** VG has only capacitors in P2, so the operating point railed the OTA and
  the loop gain read -84 dB. Fix: a 1e12 H bench inductor from OUT to VG sets the operating point
  without touching the loop above 1 Hz.
* **OTA gain 69 dB.** nMOS cascodes at L=1 and sinks at L=4 had too little gm times ro. Fix:
  cascodes at L=2 and sinks at L=8 (75 to 76 dB).
* **Top mirror out of saturation at ss_cold.** The VBP2 diode at L=8 left 0.125 V across it.
  Fix: the diode at L=16 (0.2 V).
* **Gain falls at the low end of the output range.** The sink and cascode need about 0.2 V, so
  the gain is 57 to 64 dB at OUT = 0.25 V. Lowering VBN2 cost mid-range gain. Not fixed; normal
  operation stays within VCM +/- 0.1 V.
* **Part of each step undone.** Bottom plates that returned 35 ns before P2E opened undid 6 % of
  the step. Fix (timing rule): P2 falls only after P2E, which the phase generator keeps.

Phase generator, comparator and sampler
---------------------------------------

* **Comparator offset unresolved.** The default reltol resolves only about 0.5 mV on 0.55 V nodes,
  and strobes 1 us apart left INM with memory. Fix: ``reltol=1e-5`` and strobes further apart in
  the comparator decks.
* **Comparator offset of -5 mV.** TAIL rising kicks INP through Cgs, and INP's 200 fF sees ten
  times the step that INM's 2 pF does. Fix: input pair halved to W=1 and a TAIL reset device. The
  remaining -0.5 to -5.5 mV is deterministic and is a model parameter.
* **P1E seemed to rise before P1.** The L=8 gate of the GO stage loaded P1, and 7 ns time steps
  blurred the edges. Fix: GO driven from LATE, the AND gate takes the phase through two inverters,
  and the phase deck uses ``trtol=1``.
* **Group charge read wrong by 1 fC.** Stand-in integrator switches injected onto TOP, and
  integrating current spikes over coarse steps was inaccurate. Fix: charge read as a voltage
  step on 100 pF.
* **Gap of 23 ns at ff_hot.** Fix: a 0.42/8 pull-up into a 6x6 MIM in the gap stage (34 ns).
* **Minimum-length pfets leak 21 nA/um at ff_hot.** Fix: L=0.5 or longer on every logic device.
* **Comparator threshold near the edge of the bisection.** Mismatch spreads the threshold by
  8.8 mV sigma, and one of 30 samples lay at -19.4 mV, inside the +/-20 mV bisection window and
  0.6 mV from the -20 mV preset strobe that fixes the previous decision. Fix: a +/-60 mV window
  in 15 steps with the preset at -60 mV, and an error when the threshold reaches the window's edge.
  The 30 samples moved by under 1 uV.
* **Kickback lost in the solver's error.** At the default reltol the step across the P2E opening
  left up to about 0.1 mV of error on Cint in a cycle, and the first cycle held in reset showed a
  false 0.12 mV memory of the last decision. Fix: ``reltol=1e-4`` in the kickback bench. At 1e-5
  a cycle moves by under 2 uV.
* **Kickback read as decision-dependent.** With a decision forced to 1 at OUT 41 mV above VCM and
  to 0 at 39 mV below, the charges differed by 0.46 counts at tt. Cause: the kick grows with the
  comparator's input difference, by about 0.0024 of OUT - VCM each cycle, and at tt and ff_hot
  both decisions lie on one line within 4 uV. Fix: each decision is forced at two levels of OUT
  and taken at OUT = VCM, which leaves 0.04 counts at tt.
* **Decision time not measured beyond a 20 mV threshold.** In 30 mismatch samples at ss_cold
  (sample 27, threshold 21.8 mV) and ff_hot (samples 14 and 30, -21.3 mV) the comparator deck's
  1 mV-overdrive measure found no edge, so ``comparator_mismatch`` read "not measured" there. The
  deck presets the previous decision at -20 and +20 mV, which lie on the wrong side of a
  threshold beyond 20 mV. Not fixed: every sample's threshold was read, and the row runs at tt,
  where no sample reaches 20 mV. Presetting at the threshold plus and minus 20 mV would remove it.
  The measure has since moved to the nominal deck ``bench/comparator_timing.sp``, so the mismatch
  samples no longer run it.

* **Latch reverses some decisions before its reset.** In the tt 27 C conversion (extracted front
  end), COMP 30 ns after the clock fall differed from the value that the controller registered in
  12 of the 128 cycles, six each way. A rerun of the same deck with the latch's nodes saved
  reversed 11, the first at 350 us. Cause: trapezoidal integration, not the latch. Every reversal
  happened inside a single time step of 5 to 6 ns that ended 60 to 66 ns after the clock fall,
  while STROBE was high, the reset switches were off and OUT and VCM moved by under 2 mV. Both
  latches turned over within that step. Around it the supply current alternated by about 10 uA
  from step to step, which is trapezoidal ringing. The same deck with ``method=gear``, and with
  trapezoidal steps of at most 5 ns, took the same first 35 decisions and reversed none of them.
  A comparator whose tail turns off before its reset switches turn on (RESET and a delayed copy
  through a NAND and a NOR) still reversed one decision in the full conversion, so the overlap of
  tail and reset was not the cause. An isolated comparator with 10 ps steps and STROBE falls of
  0.5 to 20 ns reversed none. ``xmu=0.45`` reversed 7 of the first 35 and changed the decisions.
  Fix: the conversion deck integrates with Gear, and the conversion bench counts the reversed
  decisions at every temperature (``decision_swaps``) and fails on any. The comparator is
  unchanged. Gear costs about 25 % more CPU time in a conversion.
* **Reversed decisions counted where there were none.** The first count read COMP 30 ns after the
  clock fall, and at ss_cold and -20 C it found 68 reversals. Each was a single decision that
  settled 31 to 50 ns after the clock fall, well before STROBE fell. Fix: COMP is read halfway
  through STROBE, which the conversion deck now saves. The original trapezoidal run still gives
  the same 11 reversals.
* **A slow decision counted as a reversal.** Read halfway through STROBE, COMP still found one
  reversal at ss_cold and -20 C (Gear). It was a decision near the threshold that took 84 ns of
  a 133 ns STROBE, and COMP held the previous zero until then. COMP alone can't tell the two
  apart, because the SR latch keeps the last decision until a new one arrives. Fix: the
  conversion deck saves OUTP and OUTN, and a reversal is a STROBE period in which OUTP - OUTN
  passes half the supply both ways. On the saved runs at tt and 27 C this finds 10 reversals in
  the first 1.5 ms with trapezoidal integration, 7 with ``xmu=0.45``, one with the comparator
  whose tail and reset switches did not overlap, and none in the first 360 us with Gear.

Whole converter
---------------

* **Controller silently missing.** The first conversion run named the compiled controller by a
  relative path, ngspice could not open it, and the run went on with the controller's outputs
  stuck. Fix: an absolute path, and the run fails on ngspice's "unable to open".
* **Icarus crashed on the testbench.** vvp 13 segfaults on a queue passed as a task argument.
  Fix: the expected sub-ranges are passed as a string of letters.
* **A finished reading counted as a failed run.** ``stop when VALID`` interrupts the transient,
  which the run checker took for a failure. Fix: an interruption is accepted where ngspice reports
  that the stop condition was met.
* **Integrator drift of a quarter of full scale.** With no group switching, the modulator's output
  rose by 8.5 mV a cycle with the first phase generator and by 13.7 mV with the second, against
  54 mV for the full-scale step. The unity-gain switch's injection on P1E pulls VG down in the gap,
  and the OTA returns that charge through Cint in P2. At 27 C the first conversion in M read 103,
  above M's core, and repeated in H. The model followed the circuit to one count, but the densities
  left their window.
* **Model counts 2 to 4 below the transistors.** The model's front end carried the sampler as the
  average resistors of its switched groups. The counts on transistors were 2 at
  tt and 4 at ss_cold above the model, all of the same sign. Cause: each pnp emitter settles within
  about 100 ns of a group's switching, so the levels that the capacitors take at the end of a phase
  are the unloaded ones; the average load shifted delta-VBE by about 0.4 mV, worth about 3 counts,
  where the circuit has under 0.01 mV. Fix: the model takes delta-VBE and VBE at the sampling
  instants from a run of the whole analog part with each sub-range's groups switching, and the DC
  sweep only gives their shape in temperature.
* **Conversion stalled at its first time step.** With TRIM and READING added to the controller's
  vectors (13 inputs, 35 outputs), ngspice did not get past t = 0 at any corner, while the same
  controller behind 5 inputs and 23 outputs ran. Cause: ngspice's Icarus shim holds each Verilog
  port in one 32-bit word, and at the first output change of a wider port its bit loop never
  ends. In decks that hold the controller alone, a 33-bit or 35-bit output port hangs while a
  32-bit one runs, as does TRIM on a 13-bit input port, and gdb found ngspice spinning in the
  shim's ``step()``. Fix: READING leaves the wrapper on a 12-bit output port of its own behind the
  23-bit one, so d_cosim still drives 35 outputs, and TRIM is tied to 0 inside the wrapper.
* **Comparator latch could power up half way.** The SR latch had no defined state with EN low, so an
  operating point could leave Q near mid-supply. Fix: EN low forces Q low through a third input
  on the latch's output gate.
* **Controller ran at twice the clock rate.** Input bridges with two thresholds (30 % and 70 % of
  the supply) give X between them, and Icarus takes both 0 to X and X to 1 as rising edges, so
  every conversion lasted 64 cycles and failed the count read-back at every corner. Fix: one
  threshold at half the supply.
* **Comparator threshold off the model's ramp.** Kickback gives a threshold of -3 mV at tt, beyond
  the model's first +/-3 mV ramp. Fix: a ramp of +/-20 mV over 400 strobes with ``reltol=1e-5``.
* **Density goals could not be read.** Goals on the model bench's ``density_low`` and
  ``density_high`` failed the sign-off run, because a goal only sees the figures of rows. Fix:
  the goals were dropped; the model bench prints both figures at every corner.
* **Overload recovery shown at tt only.** The overload runs of ss_cold and ff_hot had moved to
  ``make overloads``, outside CI, so CI no longer showed the railed ota's recovery where it is
  slowest. Fix: the conversion bench runs the overload run at every corner again, cut short. Once
  the integrator has railed, the co-simulation wrapper moves the controller's cycle count on to 124
  and adds the skipped cycles to its count of ones, each as a repeat of the last decision, so the
  controller judges the count of the whole conversion and ``rtl/`` is unchanged. The bench fails if
  OUT - VCM still moved by more than 1 mV a cycle over the 4 cycles before the skip. In the
  full-length runs OUT - VCM moved by about 18 mV a cycle at -20 C and lay within 0.1 mV of its
  rail (-487 mV at tt, -497 mV at ss_cold) from cycle 41 on. At 60 C at ff_hot it moved by 15 to
  17 mV a cycle up to cycle 70 and reached its rail of +1326 mV only near cycle 95. A skip from
  cycle 48 at every corner would have failed the check there, so ff_hot skips from cycle 104 and
  the other corners from cycle 48.

  ``make overloads`` runs each corner's overload run at full length and cut short, and compares
  them. At tt and ss_cold it ran on the working tree of commit 60fbee2 with the skip from cycle 48,
  and at ff_hot ``signoff sim signoff/thermo.toml overloads --corner ff_hot`` ran on commit a8f4089,
  extracted front end, all under load:

  ============================================  ==================  ==================  ==================
  figure                                        tt, -20 C           ss_cold, -20 C      ff_hot, 60 C
  ============================================  ==================  ==================  ==================
  M count, full and short                       0, 0                0, 0                128, 128
  OUT - VCM at the end of M, full (mV)          -487.07             -497.43             1326.49
  OUT - VCM at the end of M, short (mV)         -487.07             -497.43             1326.48
  VG - VCM at the end of M, full (mV)           3.270               3.236               -2.443
  VG - VCM at the end of M, short (mV)          3.270               3.236               -2.443
  first 8 decisions of the repeat, both runs    L 10100010          L 10010010          H 11111101
  largest difference after the reset (mV)       0.019               0.015               0.026
  OUT - VCM move before the skip (mV a cycle)   0.010               0.015               0.017
  CPU of the full run, under load (min)         36.40               37.16               34.64
  CPU of the short run, under load (min)        16.75               17.09               29.21
  short against full                            0.460               0.460               0.843
  ============================================  ==================  ==================  ==================

  The short runs' ends of M differ from the full runs' by at most 0.0067 mV in OUT - VCM and
  0.0003 mV in VG - VCM. No comparator decision was reversed in any of the six runs.

Second-order blocks
-------------------

Figures in this section come from ``signoff sim signoff/thermo.toml BENCH --corner tt`` (``--samples
0`` for the integrator and comparator benches), schematic blocks with the extracted front end, with
EN2 low unless a figure is of the second ota. The first-order figures before any of these changes
were a drift of -0.150 fC a cycle, a comparator threshold of -3.27 mV and a wake-up of 11.25 us.

* **Second ota's sink on NR slowed the wake-up.** A copy of the IBIAS sink (w=8, l=16 on NR) added
  a fifth to the gate area on NR, and the wake-up went from 11.25 to 14.26 us. A copy of the VCM
  diode with a cascode still gave 11.58 us, through the cascode's gate on VNC. Without the cascode
  and with its gate always on VCM, the copy moved the first integrator's drift to -0.172 fC a
  cycle. Fix: the sink copies VCM without a cascode, and its gate joins VCM through a switch only
  while EN2 is high (11.25 us, and the drift as without the sink).
* **Second ota's tail 3 % low at ss_cold.** The VCM branch carries 1.09 units, and the copy scaled
  by that alone (w=9) left the second tail 2.95, 1.20 and 0.55 % below one ota on its own bias at
  ss_cold, tt and ff_hot (``tails``), because IBIAS2 sits above VCM by an amount that grows with the
  supply. Fix: w=9.2.
* **Second comparator pair moved the first-order mode.** With its drains on NP and NM and only its
  tail switched off, the drift went from -0.150 to -0.077 fC a cycle (0.8 count over a conversion
  in M) and the threshold from -3.27 to -3.09 mV. The pair's overlap coupled the rise of NP and NM
  onto VCM. Transmission gates 0.84 wide in its drains brought the drift back to -0.143 fC. Fix:
  switches in its drains and its source that open with EN2 low.
* **Second comparator pair's weight moved with the corner.** With a tail and a latch clock of its
  own, the weight of the second pair (the threshold's shift over the difference on its inputs, 20
  mV in a copy of the comparator bench with EN2 high) was 0.23 at tt for half the first pair's
  width. Wider pairs, switches and clocks brought tt to 0.49, but that design read 0.31 at ss_cold
  and 0.74 at ff_hot, so its own tail and drain switches, not the widths, set its share.
  Fix: the pair shares the first pair's tail through a pMOS switch, with transmission gates in
  its drains, which gives 0.51, 0.56 and 0.51 at tt, ss_cold and ff_hot. Their junctions leave the
  first-order threshold at -2.97 mV and the drift at -0.146 fC a cycle.
* **Wire on OUT1.** The C21 switch with 5 fF of wire on OUT1 moved the drift by 0.009 fC a cycle.
  Fix: the switch sits on OUT1's run to the comparator, and the wire load was dropped.
* **Second loop faster than the first.** With 0.9 pF on OUT2 the hold phase crossed at 0.67 MHz
  with 83.9 deg, against 0.55 MHz for the first ota in P2 (``loop2``). Fix: 1.15 pF, which crosses
  at 0.52 MHz with 85.3 deg.
* **Fast reading reversed decided comparator decisions.** In the fast reading at tt and 60 C of the
  conversion bench (``signoff sim signoff/thermo.toml conversion --corner tt``), 3 of 37 STROBE
  periods held both signs of OUTP - OUTN. Each time the latch had decided a one within 5 ns and
  held it for about 50 ns with every comparator node at its level. It then turned over within a
  single step of 1.9 to 2.0 ns, 56 to 59 ns after the CLK fall, while OUT and OUT2 moved by under
  3 mV and P2 was still closed. The step before was about 15 ns long each time, and OUT2 - VCM was
  71 to 157 mV. Cause: the integration, not the circuit. The next step would have crossed the
  STROBE fall (71 ns), so it was rejected and retried, and the short retry could settle in either
  latch state. A deck of the comparator and the phase generator alone, with ideal sources giving
  OUT and OUT2 the reading's levels at 34 of its STROBE rises, reversed 6 decisions with EN2 high
  and none with EN2 low. With a maximum step of 20 ns it still reversed 3, and with 5 ns none, with
  the same decisions. ``itl4=30`` changed nothing. The second pair's source is left at 0.17 to
  0.55 V through the reset, because its pMOS switch can't pull it lower. A reset switch on it
  brought the count to 3, and reset switches on its drains as well to 1, so the count follows the
  steps rather than the sizes. A copy of the 60 C reading's deck stopped at 115 us reversed the
  decision at 110 us again. With a maximum step of 5 ns it took the same ten decisions and
  reversed none, in about 2.5 times the CPU time. Fix: the second-order decks hold an unloaded
  source with a breakpoint every 5 ns from each CLK fall to 160 ns after it (past the STROBE fall
  at ss_cold), which keeps those steps under 2.7 ns. The circuits and the first-order decks are
  unchanged. The copy to 115 us then took the same decisions and reversed none, in 17 % more time
  steps. The fast bench (``signoff sim signoff/thermo.toml fast --corner tt``) then reversed no
  decision, in 25 to 27 % more time steps than the fast readings before.

  =====  ================  ================  =========================
  temp   R error           reversed          largest OUT2 - VCM (mV)
         (before, after)   (before, after)   (before, after)
  =====  ================  ================  =========================
  -20 C  -3, -2            0, 0              36.6, 35.4
  27 C   -1, -1            0, 0              32.3, 32.3
  60 C   -1, 0             3, 0              195.5, 100.1
  =====  ================  ================  =========================

  Both runs are schematic blocks with the extracted front end, and the R errors are against the
  model's R for the same reading. The 60 C reading took another path once its three decisions
  stood, so OUT2 - VCM no longer reached 195.5 mV.

* **Fine readings in L below the model.** ``signoff sim signoff/thermo.toml fine --corner tt``
  (circuits and constants of commit 42e0e94, H still on b = 3) read R 2510, 5605 and 6964 at -20,
  27 and 60 C against the model's 2544, 5609 and 6964 (-34, -4 and 0 R). It took 142 CPU-min and
  42 min on a loaded machine (``/usr/bin/time``). OUT - VCM and OUT2 - VCM were read at each STROBE
  rise and set beside the model's x1 and x2, driven with the same decisions (a script outside the
  project, not a recorded bench).

  - x1's change in a cycle is one value after a 0 and one after a 1, within 0.016 mV rms at every
    temperature, so it depends on neither state nor on the decisions before. It was 17.102 and
    -40.126 mV at -20 C (model 17.384 and -40.023), 36.241 and -18.023 mV at 27 C (36.385 and
    -18.050) and 62.485 and -12.776 mV at 60 C (62.712 and -12.826). Taken as a common gain and an
    offset, the gain is -0.31, -0.31 and -0.37 %, which leaves the density as it is, and the offset
    -0.228, -0.030 and +0.003 mV a cycle, which over the feedback step gives -33, -4.5 and +0.3 R,
    the errors read.
  - x2's change is 0.499 x1 plus a step within 0.03 mV rms. The step was -0.19, -0.15 and
    -0.27 mV against the model's -0.081 mV, worth under 1 R.

  Try 1, x1's drift with EN2 high at each temperature. The model takes x1's drift from the
  first-order idle runs (-0.54, -0.72 and -0.80 mV a cycle at -20, 27 and 60 C) shifted by the
  difference that the second-order idle run gives at 27 C, so +0.085, -0.097 and -0.178 mV. The
  same idle deck run at all three temperatures gave -0.089, -0.097 and -0.077 mV, with x1 starting
  at 2.157, 2.297 and 2.336 mV and x2's step at -0.017, -0.081 and -0.060 mV: with EN2 high the
  drift hardly moves with temperature. With these levels the model gives 2519, 5609 and 6975, so
  the readings lie -9, -4 and -11 R from it. This accounts for -0.174 of the -0.228 mV at -20 C
  but leaves offsets of about -0.06, -0.03 and -0.10 mV a cycle that no run has explained, and it
  moves H from 0 to -11 R. Not taken into the model, because it meets 8 R in none of L and H and
  adds two idle runs a corner (2.6 CPU-min each in the loaded model run) to a CI that is short of
  CPU. The fast readings at ff_hot were not run again.

Controller
----------

* **READING wrapped at its 12-bit limits.** The decode and TRIM were added in 12 bits, so a decode
  of 1921 with TRIM 127 read -2048. The counts of a 128-cycle conversion keep the decode between
  -526 and 1117 (1/16 C), so no reading reached the limits, and the ``trim_ends`` case forces the
  decoded value to reach them. Fix: the rounded decode is kept in 13 bits, and READING saturates
  at -2048 and 2047.
* **Testbench cases that could not fail.** Of 15 copies of the controller with one rule broken,
  the old bench passed six: ENABLE or RST_N leaving the first-reading flag clear, RST_N setting
  the sub-range to H, no repeat of a first conversion in a guard band, a START in the decode
  restarting the reading, and READING wrapping. Every first reading after wake-up left M's window,
  so the guard-band repeat never ran. The ENABLE case read 50 C, where the window repeat runs M
  then H whatever ENABLE did, and the RST_N case never read again. Fix: first readings at 5 and
  36 C, and the ENABLE and RST_N cases cut short a reading that follows one ended in H, then read
  36 C, where only a restored sub-range and flag give M then H. The new bench fails on all 15
  copies, and each of its cases on at least one.
* **Analog controls decoded by gates.** EN, INT_RST, DV and VB were decoded from the state and the
  registered decision, and in the routed netlist of commit 4887a6b EN came from an xor2 and DV
  from nor gates. The step from JUDGE to RESET changes two state bits, so a glitch at that clock
  edge could reach the bias clamps and the switches. Fix: every control, EN2 with them, is a
  flip-flop loaded from the next state, so it changes at the same edge as before. A lockstep test
  (``tests/test_controller.py``) runs the signed-off controller beside the new one in modes 0
  and 3 and finds no output that moves at another time.

Model
-----

* **Sheet resistance set after the model files did nothing.** A ``.param sw_rdp=228`` added at
  the end of the corner header left VBE unchanged to the last printed digit at -20, 27 and 60 C,
  because ``models_global.spice`` derives sw_func_rdp, and with it the pnp's IS, from sw_rdp as
  it is read. Fix: the model bench writes both sheet resistances into an inlined copy of the
  kit's ``parameters_res_*.spice`` where the header includes it, and stops unless VBE then moves
  by VT ln(sw_rdp/197) within 5 % (0.997 to 1.005 times at tt).
* **Mismatch samples drew other values than the sign-off samples.** The ratio deck run by the
  model bench at seed 1 gave a ratio error of 0.658 %, where the sign-off command's sample 1
  gave 0.437 %. Cause: the sign-off command's deck runs use ngspice's HSPICE compatibility mode,
  which draws other values from a seed. Fix: the model's sample runs set ``ngbehavior=hsa`` in
  their own ``.spiceinit``, and seed 1 then gave 0.437272 %, the sign-off sample's value.
* **Pelgrom estimate of VBE mismatch 17 times low.** The model drew VBE's error from the mirror
  unit of Q_B and its pnp alone, 0.39 % of VT at tt, while 30 samples of the bias schematic and
  the extracted front end gave 6.4 % (1.65 mV). The mirror unit's current in the same samples
  has a sigma of 6.4 %, so the bias block's own mismatch, which the Pelgrom draw left out, sets
  nearly all of it. Fix: the model takes the front end's mismatch from the samples.
* **Front-end errors taken as PTAT.** The model added VT times a fixed ln-ratio error to
  delta-VBE and VBE. In the 30 samples both errors are nearly constant in volts instead (the
  sigma of the delta-VBE error is 117 uV at -25 C and 123 uV at 60 C, where a PTAT error would
  grow by 34 %). Fix: each sample's errors are fitted by a line in temperature about 27 C, and
  the chips draw the four line coefficients with the samples' covariance.
* **Second-order thresholds would sit N D low.** The plan takes R as close to N (N + 1) / 2 times
  the density. With the controller's count the first cycle's packet follows the cleared decision,
  and the last decision is counted but never fed back, so R is the fed-back sum of N + 1 cycles and
  follows (N + 1) (N + 2) / 2 D, which is 561 D in the fast mode and 8385 D in the fine mode.
  Thresholds placed at N (N + 1) / 2 D would sit 32 D and 128 D low. Fix: ``make params`` takes
  each mode's thresholds and decode from the model's mean R, with the reset levels and both
  integrators' drift. Against that line the ideal loop's peak error over densities 0.1 to 0.9 is
  2.58 R units in the fast mode and 2.66 in the fine mode (model test), where the plan allows 2.5,
  and 2.20 and 2.37 over the densities 0.19 to 0.87 that the guarded spans reach. The review's 2.48
  is that of R over 31 cycles, which holds 32 fed-back decisions.
* **Fine mode over its 0.5 C after trim.** ``signoff sim signoff/thermo.toml model`` on commits
  fb2aaef (tt) and 435de7f (ss_cold, ff_hot), model with the placeholder levels of integrator2,
  gave 0.75, 0.81 and 0.75 C at tt, ss_cold and ff_hot (worst of 1000 chips, in L), where the
  first-order mode gave 0.94 C in the same runs. The fine mode's quantization is 0.02 C, so the
  front end's process spread and mismatch, which every mode shares, set what is left. Fix: open.
* **A fine-mode trim word does not serve mode 0.** The model bench of the sign-off run of commit
  3bd60c0 gave mode 0 a worst error of 1.19, 1.50 and 0.94 C at tt, ss_cold and ff_hot when its
  trim word came from one fine reading at 27 C, with each chip's difference between the modes
  modelled, against 0.94, 1.00 and 0.94 C with mode 0's own trim. Cause: mode 0's decode reads a
  nominal chip about 0.25 C higher than the fine mode's across M's core. A constant shift of the
  fine trim word by 6 steps gave 0.875 C at tt in a one-off script, which is not a recorded run.
  Fix: mode 0 keeps its own one-point trim, and each mode is trimmed on its own.
* **One comparator threshold for every mode.** The model takes the comparator threshold of the
  first-order bench, with EN2 low, in the fast and fine modes as well. With EN2 high the threshold
  read -2.12 mV against -2.97 mV at tt in a copy of the comparator bench (not a recorded run). The
  fast readings on transistors still lay within 2 R of the model at tt. Fix: open.
* **kT/C noise from the capacitor sizes.** The second-order model sizes its seeded noise from kT/C
  of the sampled capacitors, an estimate, and no .noise run of the switched-capacitor loop was
  made. The OTAs' own noise is left out. Fix: open.

* **Decode fitted with the drift of 27 C alone.** ``make params`` fitted every decode with the
  integrator's drift at 27 C, while the idle runs give -0.54, -0.72 and -0.80 mV a cycle at -20, 27
  and 60 C (tt), and the second-order fit took the loop's levels at 27 C as well. A nominal chip
  then read up to 0.125 C off after the fine mode's trim and 0.25 C after the fast mode's (model
  bench at tt). Fix: the fit follows the drift and every loop level over temperature, and mode 0
  was refitted with them (``PYTHONPATH=bench python3 -m runners.params --first-order``), which
  moves M's linear term by 0.46 %. The model bench prints the nominal chip's error after trim
  beside the worst. On the same block runs of tt the fine mode's nominal chip went to 0.000 C and
  the fast mode's to 0.1875 C, and with the constants that ``runners.params`` writes from its own
  typical-corner runs the bench gave 0.0625, 0.1875 and 0.375 C in the fine, fast and first-order
  modes.
* **H took its VBE units from two groups.** With b = 3 (VB1 and VB0) in H and b = 2 (VB1) in L and
  M, the trim in M left VB0's mismatch in H. The capacitor line of the model bench at tt (1000
  chips, capacitors alone) read 0.625, 0.438 and 0.312 C in the first-order, fast and fine modes.
  Fix: H takes b = 2 from VB1 with a0 = 25 and a1 = 18 (densities 0.266 to 0.867 over 31 to 62 C,
  cores 39 to 106 counts), and the line read 0.500, 0.312 and 0.125 C. The integrator's line fell
  from 0.625, 0.500 and 0.312 C to 0.500, 0.312 and 0.125 C with it, because a drift that the
  model does not follow shifts the reading as T / b, which the trim in M now removes in every
  sub-range alike.
* **Error budget by mechanism.** The model bench draws each mechanism alone (every other draw
  nominal, no noise, the nominal front end) and all of them together, in every mode. At tt the
  worst chip lies in L (and in H as well in the first-order mode), and process spread (0.75, 0.56 and 0.44 C alone), the
  delta-VBE ratio (0.63, 0.50 and 0.44 C) and kT/C noise (0.69, 0.56 and 0.31 C) lead, against
  0.375, 0.1875 and 0.0625 C for the nominal chip. The fine mode still reads 0.625, 0.6875
  and 0.625 C at tt, ss_cold and ff_hot (commit 2dfe4aa). The integrator
  row's bound of 0.060 fC, three times the 0.0201 fC of its samples, was tightened to 0.040 fC.
  The comparator row's 12 mV leaves 0.05 C and stays.

Planted faults
--------------

* **Mirror fault no longer seen.** Once the front end was simulated from its extraction, a patch
  to ``spice/frontend.spice`` (one Q_H mirror unit on VEL) changed nothing that the model bench
  simulates: the ratio bench gave 0.002 % with the patch applied. Fix: the slip moved into the
  drawn core as the layout fault, and the model's circuit fault moved to a schematic block.
* **Bias resistor slip absorbed by the trim.** A 28.1 um bias resistor in place of 281 um raised
  the PTAT unit several times over, yet ``temp_error`` read 1.6, 1.4 and 2.0 C at tt, ss_cold and
  ff_hot, so the row still held. VBE moves by nearly the same count in every sub-range, and the
  one-point trim takes most of it out. Fix: the model's fault is a 4.2 um nMOS in the unity-gain
  switch, whose drift of 3.5 fC a cycle moves the counts of M, L and H by different amounts
  (10.9 C after trim at tt).

CI time
-------

Every try below is one 128-cycle conversion at tt and 27 C with the conversion bench's deck
(``bench/conversion.py``, extracted front end), one ngspice thread, run at the same time as the
unchanged deck on the same machine. CPU time is that of the ngspice process, which also runs the
controller. The unchanged deck took 759 to 851 s of CPU time in five runs
and read M 84 in each, with 83924 accepted and 24543 rejected time points and 417887 Newton
iterations. Runs marked 250 us stop after the first 19 conversion cycles.

Because one count can hide a shift of most of a count, the tries with OUT saved were also read
for their charge balance: the decisions applied plus the change of OUT - VCM over the conversion,
in units of the step that one decision makes, with OUT - VCM read 20 ns ahead of each clock fall.
The unchanged deck gives 83.61 counts and steps of +35.48 mV after a zero and -18.87 mV after a
one.

Where the unchanged deck spends its time:

* 73 % of the analysis time is device load, 13 % matrix factoring and 5 % solving (ngspice's
  ``rusage``). The co-simulated controller, Icarus and the bridges take under 0.3 % of the CPU
  time (perf).
* A clock period holds about 595 accepted steps. About 200 sit at the 50 ns maximum step in the
  quiet part of each phase. About 390 fall within 250 ns of the clock edges, in clusters of 20 to
  50 steps of 30 to 100 ps at each phase-generator edge, which ``trtol=1`` resolves.
* 23 % of the attempted steps are rejected, every one by truncation error: ``itl4=30`` left every
  step and iteration as it was, so no step failed to converge.
* The 18 cycles of decoding after the last decision, with the analog part off, hold 5 % of the
  accepted steps.

Tries:

* **Maximum step of 200 ns (earlier).** Saved 12 % and was not taken.
* **Other truncation tolerance and KLU (earlier).** No gain, and no figures were kept. Note that
  the default ``trtol`` moves the integrator's charge per cycle by about 1 fC (idle run).
* **Maximum step of 200 ns.** 759 s against 837 s and 791 s against 851 s (9 and 7 %), M 84,
  charge balance 83.62. Not taken, under 15 %.
* **Maximum step of 1 us.** 795 s against 851 s (7 %), M 84, charge balance 83.64, 12 % fewer
  Newton iterations. Not taken, under 15 %.
* **Device bypass** (``.options bypass=1``). 691 s against 837 s and 600 s against 794 s (17 and
  24 %), M 84. Not taken: the step after a one moved to -19.09 mV and the step after a zero to
  +35.15 mV, which lowers the charge balance to 83.01. The residue at the end of the conversion
  took up the difference, so the count stayed at 84. In the model's runs the sampled delta-VBE of
  M (20.5 C) moved by 0.017 mV and the idle drift at 27 C by 0.008 fC.
* **Bypass with a maximum step of 200 ns.** 561 s against 759 s (26 %), M 83. Not taken.
* **Bypass with a maximum step of 1 us.** 537 s against 759 s and 491 s against 794 s (29 and
  38 %), M 84, charge balance 83.03. Not taken, for the same shift as bypass alone.
* **Gear integration** (250 us). 224 s against 177 s, with 26 % more iterations. Not taken for
  its time, and later taken because trapezoidal ringing reversed decided comparator decisions
  (the entry "Latch reverses some decisions before its reset").
* **KLU** (250 us). 148 s against 146 s. No gain.
* **Kit buffers replaced by the bridges** (250 us). 105 s against 124 s (15 %), with 1970
  equations in place of 2290 and 3 % more iterations. Not taken, because the buffers are part of
  the macro and the model's runs hold them as well. No whole conversion was run.
* **Bridge edges of 5 ns in place of 1 ns** (250 us). 124 s against 124 s, 0.5 % fewer
  iterations. No gain.
* **``itl4=30``** (250 us). The same steps and iterations as the unchanged deck. No gain.
* **Model and flow benches timed out in CI.** The sign-off run of a clean clone of commit 7822372
  shared the machine with a second whole run (load near 37 on 8 cores) and took 86.7 min. The
  model bench, now about 16 CPU-min a corner with its sheet grid and mismatch samples, and the
  OpenROAD flow both passed their 20-minute time-outs, so ``temp_error`` and the flow rows gave no
  value and the model fault was judged unable to catch anything. Fix: both time-outs are 60
  minutes. The next whole run, on a clean clone of commit 7158ef3 with nothing else on the
  machine, passed in 44.0 minutes, with the model bench at 6.5 to 6.9 CPU-min a corner.

The model bench (``bench/accuracy.py``) was timed at tt with ``signoff sim signoff/thermo.toml
model --corner tt -j 3`` on an otherwise idle machine, model with the extracted front end and three
ngspice runs at a time. The groups are the bench's own CPU breakdown. The unchanged bench took
5.61 CPU-min and 114 s of wall time, well under the 12 to 16 CPU-min of loaded CI runs, and the
bench with the two changes taken below took 4.81 CPU-min and 98 s. Every figure it prints, every
chip's worst error and the comparator thresholds came out the same.

=========================  ====  ==============  =============
group                      runs  before (min)    after (min)
=========================  ====  ==============  =============
idle                       3     2.09            2.09
sampled                    3     1.68            1.72
comparator                 3     0.97            0.43
sheets                     9     0.42            0.12
ratio samples              31    0.22            0.22
live front-end samples     31    0.15            0.16
frontend_dc                1     0.05            0.05
model arithmetic                 0.03            0.02
total                            5.61            4.81
=========================  ====  ==============  =============

Where the unchanged bench spends its time:

* Loading the kit's models takes about 0.15 s a run (``rusage``), so the 81 runs pay about 12 s
  for it together. The six runs of the analog top level spend a further 2.7 s each expanding
  subcircuits and parameters.
* The idle run at 27 C takes 38 s for 11377 accepted steps, 6255 of them at its 20 ns maximum
  step, and 74 % of its analysis time is device load. The sampled run in M takes 32 s.
* A comparator ramp takes 20 s for 80235 accepted steps over 400 strobes, although the threshold
  lies near strobe 170 at tt.
* Under the sign-off command's HSPICE compatibility mode, each DC sweep of the front end falls back
  to gmin stepping at 89 of its 91 temperatures and needs 14621 iterations (459 in the default
  mode), so a sheet-grid run takes 2.7 s. The same run swept every 5 C takes 0.74 s.

Tries:

* **Comparator ramp stopped after the first one.** A ``stop when`` on Q after the first strobe
  halts the ramp, and a second stop four strobes later ends it after ``resume``. The threshold
  stays the same to the last bit at tt at -20, 27 and 60 C, and with the headers of
  ``runners.ngspice.corner_header`` at ss, -20 C (0.048 mV) and ff, 60 C (-13.15 mV). A first
  version that stopped one strobe after the first one failed at ff, where a zero followed the
  first one, so only a ramp that runs to its end must now close on a one. The comparator group
  went from 0.97 to 0.43 CPU-min. Taken.
* **Sheet grid swept every 5 C.** Each grid run sweeps 19 temperatures in place of 91, and its
  difference from the corner's own 1 C sweep is interpolated onto every degree. Levels at the
  shared temperatures agreed to 2e-11 V. Rebuilt from the unchanged bench's 1 C runs, the grid
  moved by at most 0.012 uV, except that the 1 C run at sw_rdp 228 and res_high_po 370 holds a
  6.5 uV step in delta-VBE at 33 C, one DC point that converged elsewhere, which the rebuilt
  grid smooths. A 10 C step gave the same figures as well. The sheets group went from 0.42 to
  0.12 CPU-min, and the IS scaling ratios moved by at most 7e-8. Taken.
* **Ratio deck and live sweep in one ngspice process** (sample 7, the live deck sourced from the
  ratio deck's control block). Same ``error_pct`` and the same live data to the last bit, in
  0.67 s against 0.40 and 0.28 s. The second circuit loads the kit's models again, so nothing is
  saved. Not taken. For the same reason nine grid runs in one process would save about 1 s.
* **Corner's DC sweep made twice.** At tt the centre run of the 1 C grid was the same deck as the
  corner's own sweep and gave the same data to the last bit. With the 5 C grid that run costs
  0.8 s, so it stays. Not taken.
* **Maximum step of 50 ns and 100 ns in the idle run** (27 C, in place of 20 ns). 35.2 and 32.6 s
  against 41.1 s. The drift per cycle moved from -0.700 to -0.708 and -0.700 mV and the reset
  level by 10.6 and 6.6 uV, so the 50 ns run prints -0.71 mV. Not taken.
* **Six idle cycles in place of eight**, read from the unchanged bench's data. Each cycle's level
  scatters by up to 64 uV about the fitted line, and the drift per cycle at -20 C moved from
  -0.553 to -0.563 mV. Not taken.
* **Four sampled cycles in place of eight**, read from the unchanged bench's data. VBE moved by
  7 uV in L and H, where the shift is printed to 1 uV. Not taken.

The conversion bench and the integrator and comparator decks were timed next, each with ``signoff
sim`` at one corner and the extracted front end, while other simulations kept two to four more
cores of the machine busy. A bench's CPU time is the user and system time of its ``signoff sim``,
and the conversion bench now also prints the CPU time of each of its ngspice runs.

The conversion bench ran three readings at a corner, each on one ngspice thread, and those at -20
and 60 C held two 128-cycle conversions each, the first in M and the repeat in L or H. It now has
four ngspice runs of at most one conversion each, and the model's block runs on a fifth thread:

* a reading at 27 C, whose first conversion is in M as before,
* readings at -20 and 60 C that start in L and H, where the co-simulation wrapper deposits the
  controller's sub-range and a repeat count of 1 once START has been taken (``-DSTART_RANGE``),
* an overload run at one end, which converts in M, resets and stops 8 cycles into the repeat.

A reading that does not finish within one conversion fails the bench, and so does an overload run
whose first conversion is not a whole one in M outside the window, followed by L below it or H
above it. M is overloaded at -20 C at tt and ss_cold and at 60 C at ff_hot. The bench prints OUT -
VCM at the end of P2 in the reset cycle and in the first 8 repeat cycles of the overload run, beside
the same cycles of the reading that started in L or H, and the first 8 decisions of both.

Runs of ``signoff sim signoff/thermo.toml conversion --corner CORNER``, extracted front end:

============================================  =================  =================  =================
figure                                        tt                 ss_cold            ff_hot
============================================  =================  =================  =================
overloaded M, count                           0 at -20 C         0 at -20 C         128 at 60 C
counts at -20, 27 and 60 C                    L 37, M 84, H 105  L 39, M 85, H 106  L 36, M 83, H 105
count_error (counts)                          1                  0                  1
decision_swaps in every run                   0                  0                  0
OUT - VCM after the reset, both runs (mV)     0.022              -0.015             -0.005
largest difference in the repeat cycles (mV)  0.020              0.020              0.061
first 8 repeat decisions                      the same           the same           the same
CPU of each conversion run (min)              8.76 to 9.28       8.99 to 9.41       8.74 to 9.52
CPU of the model's block runs (min)           4.46               4.66               4.76
whole bench, CPU and wall (min)               40.6 and 9.4       41.7 and 9.8       41.7 and 9.6
============================================  =================  =================  =================

Every count_error and decoded temperature is the one in the sign-off run of commit 7158ef3, and
every READING equals the model's decode. An earlier run at tt, before the bench printed the CPU
time of each run, gave the same figures in 38.0 CPU-min and 8.9 min. A copy of the unchanged bench
at tt, run the same way on the same machine, gave the same counts in 44.5 CPU-min and 16.4 min of
wall time. Its runs at -20 and 60 C took 16.3 and 15.4 CPU-min and its run at 27 C 8.3, and its
model block runs 4.4. The bench's wall time is now that of one conversion, and its CPU time fell
by 9 to 15 % at tt. Taken.

Tries:

* **Trapezoidal integration with** ``xmu=0.495`` (400 us at tt and 27 C, 101.6 s of CPU). The
  latch reversed 2 of the first 34 decisions, at 180 and 280 us, and the decisions differed from
  those of Gear from the 13th on. Not taken.
* **Integrator reset 14 us after EN.** The integrator deck reset the modulator 34 us after EN and
  fitted 12 cycles over 160 us. With the reset cycle starting 14 us after EN, later than the
  slowest wake-up at any crossing (11.6 us), and the same 12 cycles over 140 us, 30 samples at tt
  gave a sigma of 0.0254 fC against 0.0243 fC from the unchanged deck in the same session, with
  22.4 CPU-min against 25.3. Sample by sample, charge_fc moved by 0.0046 fC sigma (at most
  0.011 fC) with a mean shift of -0.0004 fC. The nominal run read -0.1546 fC against -0.1537 fC,
  and reset_offset_mv 2.144 against 2.107. Taken with the next change.
* **Eight fitted cycles.** From the 140 us runs' levels, the first 8 cycles give a sigma of
  0.02541 fC against 0.02542 fC from 12, and move each sample by 0.0027 fC sigma (at most
  0.0069 fC). Six cycles gave 0.02506 and four 0.02410. The level step of a cycle scatters by
  about 42 uV about its sample's mean, which sets this spread. The deck now stops at 100 us. The
  30 samples at tt gave a sigma of 0.02541 fC in 17.5 CPU-min (25.3 before), and the nominal run
  read -0.1508 fC, reset_offset_mv 2.096 and last_offset_mv -2.90 (now the eighth cycle's level),
  in 42 s against 56 s. The nominal runs of the other corners moved by as much as that scatter
  allows. At ss_cold the deck read -0.0566 fC, against -0.0479 fC from the unchanged deck and
  -0.0518 fC with the early reset and 12 cycles, and at ff_hot -0.2435 fC against -0.2477 fC.
  reset_offset_mv moved from 1.003 to 1.147 and from 3.448 to 3.402. The 30 samples at ss_cold,
  where the bias wakes slowest, gave a sigma of 0.0194 fC in 16.3 CPU-min, against 0.0193 fC from
  ``make corner-mismatch`` with the unchanged deck. Taken.
* **Comparator offset in 12 bisection steps** in place of 15. The nominal threshold at tt moved
  from -3.2574 to -3.2666 mV, within the 0.029 mV that 12 steps resolve. The deck with the offset
  alone took 24.1 s with 15 steps and 20.0 s with 12, against 36.0 s for the unchanged deck. The
  30 samples at tt gave a sigma of 8.800 mV (8.80 before) in 10.4 CPU-min. Taken.
* **Decision time and supply currents in a nominal deck.** They took a third of each sample's
  time. ``bench/comparator_timing.sp`` keeps the unchanged deck's 15-step bisection and prints
  decision_ns 6.2505, idd_run_ua 0.0092231 and idd_off_na 0.035338 at tt, the same as before, in
  36.0 s. ``make review`` and ``make crossings`` run it, and no row does. Taken.
* **Binary output** (not tried). A reading run's ASCII data holds 27 vectors at about 110000 time
  points in 107 MB, and the bench reads it in 0.6 s of CPU time.
* **Faster clock while decoding** (not tried). The 17 cycles after the judgement hold 3.7 % of a
  reading run's time points at tt, and the 55 us before the first decision 3.3 %.

The next tries changed one option of the 27 C reading's deck at tt, taken from a run of the conversion
bench made before the bias was cascoded, with OUT and VCM saved as well. Each ran as one ngspice
thread beside two to six other simulations. The unchanged deck took 644.9 s of user time and read M 84
with no reversed decision. The charge balance of a run is its count plus the change of OUT - VCM over
the conversion, read 20 ns ahead of each clock fall, over the difference of the mean steps after a
zero and after a one. It was 82.923 counts, with steps of +35.479 and -18.858 mV.

* **Truncation tolerance with Gear** (``trtol=3`` and ``trtol=7`` in place of 1). The data files
  were the same as the unchanged deck's to the byte, in 638.1 and 678.4 s. Under Gear the option
  moves no step of this deck. No gain.
* **Maximum step of 200 ns** in place of 50 ns. 543.5 s (16 % less), M 84, no reversal, 19 % fewer
  time points. One marginal decision went the other way, so the later levels differ by up to one
  step, and the charge balance read 82.927 with steps of +35.481 and -18.857 mV. Not taken, since
  the next try saved more and moved nothing.
* **Maximum step of 500 ns.** 517.9 s (20 % less), M 84, no reversal, 22 % fewer time points. Every
  decision was the same, OUT - VCM at each clock fall lay within 0.10 mV of the unchanged deck's
  (mean -8.7 uV), and the charge balance and steps were the same to the last digit. Taken for every
  run of the conversion bench.

With these changes and the cascoded bias, ``.ci/run`` on a clean clone of commit 20e8a9a took
29.4 min of wall time and 216.3 CPU-min on 8 cores, against 41.5 min and 297 CPU-min on d15ba95.
The conversion bench took 136.4 CPU-min of it, 9.4 to 10.2 CPU-min a run under the load of the
whole run against 8.6 for the same deck with few runs beside it, because the three corners'
fifteen threads and the other benches shared the 8 cores. The aim of 180 CPU-min was missed. The
largest parts left are the conversion runs (12 readings and 3 overload runs), the model bench and
its rerun under the planted fault ``unity_switch_wide`` (39.3 CPU-min together), and the
integrator's 30 samples (21.6). No run on 2 cores was made on this state.

* **Second-order blocks in every first-order run.** ``.ci/run`` on a clean clone of commit 3bd60c0
  took 61.2 min of wall time and 454.2 CPU-min on 8 cores, against 30 min and 240 CPU-min. The
  conversion bench's log gave 19.8 to 20.8 CPU-min a 128-cycle run and 6.1 to 6.4 a fast run, the
  integrator's samples 1.5 CPU-min each. ``signoff sim signoff/thermo.toml conversion --corner tt``
  on commit 74c73fc, beside the model bench alone, gave 10.8 to 11.5 and 3.7 to 4.0, and 12.3 to
  13.7 at ss_cold and ff_hot with both corners running at once. Cause: the second OTA, the second
  integrator's switches, the comparator's second pair and the bias unit add about 86 devices to
  the 400 of every whole-macro deck, which held EN2 low costs about 14 % a run, and the CPU time of
  every run roughly doubled when 17 to 29 processes shared the 8 cores (load average of the run),
  against 1.2 times in the run of commit 20e8a9a. Fix: open. Nothing was moved out of CI, because
  the first-order rows alone, on the top level with the new blocks, exceed the bound. Not tried:
  fewer simultaneous ngspice runs in the conversion bench, the idle runs of the model at a 500 ns
  maximum step (22 % less time and a drift 3.6 % smaller at tt in one try), and the integrator
  deck at 500 ns (26 % less time, charge per cycle -0.154 against -0.150 fC at tt in one try).

The next tries followed that run. The deck tries are the conversion bench's 27 C deck at tt from
the sign-off run of 3bd60c0, cut to 250 us (about 20 conversion cycles), with OUT and VCM saved;
each variant ran beside the unchanged deck, eight ngspice processes at a time on the 8 cores, and
was read for its decisions and OUT - VCM 20 ns ahead of each of the 24 clock falls.

* **As many runs as cores.** Copies of the unchanged 250 us deck took 86.5 to 103.5 s of user time
  each with 8 at once (most near 87 s, 89 s of wall time for all 8), and 126.8 to 134.4 s each with
  16 at once (262 s of wall time for all 16): a third less throughput once the runs outnumber the
  cores. One copy alone took 109 s, and 4 at once 95 to 98 s. Fix: every ngspice run of the
  project's benches waits for a turn (``bench/runners/turns.py``) until fewer tasks are runnable
  on the machine than it has cores, and the 128-cycle conversions go first, then the fast ones,
  then the rest, in order of arrival. Taken.
* **Tolerances** (250 us). ``reltol=2e-3``: 75 s against 89 s, 8 of 24 decisions differ and OUT -
  VCM moves by up to 55 mV. ``chgtol=1e-13``: 53 s, 14 decisions differ. ``maxord=1``: 330 s, 2
  differ. ``reltol=5e-4``: 110 s, 0.25 mV. ``vntol=1e-5``, ``abstol=1e-11`` and ``gmin=1e-11``:
  no gain (the last moves OUT - VCM by 1.0 mV). Not taken.
* **Where the steps sit.** Of 632 time points a clock period (cycles 6 to 24), about 250 lie within
  250 ns after the CLK rise and 350 after the CLK fall, in clusters of 45 to 85 points at 0, 20
  and 70 ns after the rise and 0, 70, 120 to 130 and 190 ns after the fall: the phase generator's
  non-overlap edges, which the truncation error resolves. No option above thins them without
  moving decisions.
* **Fewer output bridges** (250 us, only VALID and READING converted back to analog). 105 s against
  102 s, no gain. Not taken.
* **Integrator deck at a 500 ns maximum step.** ``signoff sim signoff/thermo.toml integrator
  --corner tt --samples 30 -j 8``: 1028 s of user time against 1405 s for the unchanged deck
  (27 % less), and a sigma of 0.0219 fC against 0.0201 fC. Not taken: the signed-off figure moves
  by 9 %.
* **Block runs shared between benches.** The conversion bench ran the same idle, sampled,
  comparator and front-end decks at its corner as the model bench, in its own folder. A run now
  keeps its outputs under a key of the deck's own lines and the subcircuits that it reaches, and
  the other bench copies them (``bench/runners/ngspice.py``). In ``signoff sim signoff/thermo.toml
  conversion model --corner tt`` on the working tree after these two changes the conversion bench
  copied all 10 of its first-order block runs and spent 0.78 CPU-min on its block runs, the
  whole in 69.1 CPU-min and 12.0 min, with every figure as in the sign-off run of 3bd60c0. Taken.
* **Overload runs of ss_cold and ff_hot outside CI.** Each is a fourth 128-cycle run at its
  corner. They are now ``make overloads`` (bench ``overloads``), and CI keeps the one at tt. On
  commit 6d20cd1 it read M 0 and then L at -20 C at ss_cold and M 128 and then H at 60 C at
  ff_hot, OUT - VCM in the first 8 cycles after the reset within 0.02 and 0.03 mV of the run that
  started in L or H, the same first 8 decisions, no reversed decision, and count_error 1 at both
  corners, in 52.7 and 54.8 CPU-min. Taken.
* **CI on commit 6d20cd1** (the changes above). 33.8 min of wall time and 243.4 CPU-min on a clean
  clone, exit 0, with the same verdicts as the run of 3bd60c0. Every 128-cycle run took 10.6 to
  13.6 CPU-min, against 19.8 to 20.8. The spec check took 27.4 min and the faults 5.9 min. The
  runs at ss_cold started 15.4 min in: signoff holds one of its 8 slots for each command bench
  while it waits, and gave the conversion bench at ss_cold its slot only then, so those three runs
  ended the spec check. The planted fault ``unity_switch_wide`` shared none of the model bench's
  runs, because its benches read the project from a copy in another folder. Fix: a netlist
  outside the copy is read for its subcircuits as well (commit f7e44b7), so the fault's
  comparator, front-end and sheet runs are copied.
* **CI on commit f7e44b7.** 28.6 min of wall time and 203.9 CPU-min on a clean clone, exit 0, with
  every figure of the run of 3bd60c0. Each 128-cycle run took 9.8 to 10.5 CPU-min, the fault
  ``unity_switch_wide`` copied the comparator, front-end and sheet runs at each corner and took
  19.8 CPU-min against 23.8, the spec check 1375 s and the faults 311 s. The conversions at
  ss_cold started 11.7 min in, for the cause given above. The run is within both bounds, with
  1.4 min and 36 CPU-min to spare, less than the difference between this run and the one before.
  Not measured: a run on 2 cores.
* **CI on commit 2401fbf** (a shared run's entry also keyed by the run's name). 27.9 min and
  199.4 CPU-min on a clean clone, exit 0, with every figure of the run of 3bd60c0; the
  conversions at ss_cold started 0.5 min in this time, the spec check took 1349 s and the faults
  298 s.

The next changes followed the review of the modes' landing. Figures marked "under load" come from
runs made while other simulations kept every core of the machine busy, where a run took up to 3.7
times the CPU time of the same run in CI, so only ratios of runs made side by side are compared.

* **Block runs copied between benches.** A run's outputs were kept under a key of the deck's lines
  and the subcircuits that it reached, and another bench of the same sign-off run, or a planted
  fault's rerun, copied them. A fault whose patch reached a deck through anything the key did not
  read would have been judged on the unfaulted run, and one bench's figures depended on another
  having run first. Fix: the store, its key, the copied-runs line and their tests are removed, and
  every bench and every fault's rerun makes its own runs. The conversion bench's own block runs
  cost 4.46, 4.66 and 4.76 CPU-min at tt, ss_cold and ff_hot (table above), about 14 CPU-min a CI
  run.
* **Planted fault ``unity_switch_wide`` on the model bench.** It reran the whole model bench at
  three corners, 19.0 CPU-min in the CI run of 2401fbf. Fix: the project row ``integrator_drift``
  bounds the integrator deck's nominal charge per cycle at every corner (-0.61 to 0.16 fC, derived
  beside the row from the guarded spans' density margins), and the fault is aimed at it.
  ``signoff sim signoff/thermo.toml integrator --corner CORNER --samples 0`` with the deck of
  commit 00a9a6b read -0.146, -0.054 and -0.260 fC at tt, ss_cold and ff_hot, and 3.31, 1.88 and
  5.55 fC with the patch applied to a copy, which misses the row at every corner. The fault now
  costs three nominal integrator runs, about 0.67 CPU-min each in CI (20.8 CPU-min for 31 runs in
  the CI run of 2401fbf), so about 2.0 CPU-min in place of 19.0. Taken. Once H moved to b = 2 with
  a0 = 25 and a1 = 18, H's upper guarded density of 0.861 with 7 Cu dV set the upward margin, and
  the row's upper bound was tightened from 0.16 to 0.07 fC by the same derivation.
* **Integrator reset after the corner's own wake-up.** The deck resets the modulator 14 us after
  EN, while the cascoded bias wakes in 14.4 us at ss_cold. With the reset 34 us after EN, as the
  controller resets after its 3 wake-up cycles, and the run 20 us longer, the nominal runs read
  -0.0500 fC against -0.0540 fC at ss_cold, -0.1512 against -0.1464 fC at tt and -0.2423 against
  -0.2599 fC at ff_hot. reset_offset_mv read 1.089 against 1.115 at ss_cold. The change at ss_cold
  is no larger than at tt, where the bias settles by 11.3 us, so it shows no tail of the bias.
  Note that the model takes each corner's nominal drift from its own idle run, which resets 30 us
  after EN as the controller does, and not from this deck. The cause of the larger change at ff_hot
  was not found. Run side by side at tt under load, the later reset took 210.2 s of CPU time
  against 173.4 s (21 % more), about 4.6 CPU-min over the integrator bench's 33 runs and the fault's 3. Not taken.
* **Overload runs cut short.** The overload run of every corner is back in CI (entry "Overload
  recovery shown at tt only" in Whole converter). With the skip from cycle 48, the short runs at tt
  and ss_cold took 0.460 of the full run's CPU time, both run under load at once (16.75 against
  36.40 CPU-min at tt, 17.09 against 37.16 at ss_cold). A skip from cycle 48 at ff_hot was started
  and stopped before its end, because the full run showed OUT - VCM still moving by 15 mV a cycle
  there (not taken at ff_hot). The skip from cycle 104 at ff_hot took 0.843 of the full run. Taken,
  with these skips.

The CPU time of the next CI run was estimated, not measured: each bench's share in the CI run of
2401fbf (README, CI time), with each change above priced at its own measured ratio, a CI
128-cycle run taken at 9.8 CPU-min and an integrator run at 0.67 CPU-min:

=====================================================  ======  =====  ==============================================
bench                                                  before  after  change
=====================================================  ======  =====  ==============================================
``conversion``                                         108.2   129.6  own block runs +13.9, overload runs 9.8 at tt
                                                                      to 4.5 at tt and ss_cold and 8.3 at ff_hot
``model``                                              21.6    21.6
``integrator``                                         20.8    22.1   nominal runs at ss_cold and ff_hot
``unity_switch_wide`` fault                            19.0    2.0    three nominal integrator runs
``comparator``                                         12.2    12.2
flow, logic bench, pytest, builds, own Python          10.4    10.4
the other benches and faults, layout checks            5.0     5.0
processes shorter than the watcher's interval          2.1     2.1
total                                                  199.4   205.0
=====================================================  ======  =====  ==============================================

The estimate lies within the 220 CPU-min bound and above the aim of 180. The same commit has read
199.4 and 219.2 CPU-min in two CI runs, so a run of this state may come near 220. On 8 cores
205 CPU-min needs at least 25.6 min of wall time, against 30 min. No other saving was found that
leaves every row's check whole. The conversion bench's block runs (idle, sampled and comparator
runs at its three temperatures and the front end's DC sweep) each feed a model count that a row
compares, or the datasheet's count curves.

Sampler layout
--------------

* **met4 over a MIM unit reads as capacitance to its bottom plate.** Before the array was drawn,
  one cap_mim_m3_1 unit (3.5 x 3.5 um, met3 plate 0.14 um beyond capm, 2 x 2 via3) was extracted
  by ``signoff extract`` twice, with capacitance only. With met4 over the whole unit and its plate
  (4.06 um square), Magic added 1.351 fF from TOP to the bottom plate and 0.922 fF from TOP to the
  substrate. With met4 only over the vias (1.2 um square, and the same strap off the unit), it
  added 0.564 fF and 0.556 fF. The bottom plate's 0.938 fF to the substrate did not move. The
  difference, 0.786 fF from TOP to the bottom plate (about 52 aF/um2 of met4, 3 % of a unit),
  is coupling through the capm plane that silicon does not have. Fix: every unit and dummy has
  the same met4 (the kit cell's plate 0.195 um inside capm, and a 1 um strap stub 0.3 um past
  capm on both sides), and TOP's fingers and trunk lie off the units.
* **Charge from a held source's current.** The first charge bench held TOP with a voltage source
  and integrated its current over the solver's points. Over quiet stretches of P2 the running sum
  wandered by up to 0.5 fC, and the schematic's DV1 read 23.7 fF a unit against 26.6 fF for the
  others. Fix: an ideal amplifier holds TOP at VCM and integrates the charge on 1 pF, and the
  bench reads its output at the ends of each window. The schematic's groups then agree to 0.01 %
  a unit.
* **Groups differ by 0.16 % after extraction.** With every unit's met4 the same, the extraction
  still gives TOP 1.296 fF a unit of wiring to DV5's plates and 1.338 fF to VB0's (``signoff
  extract signoff/sampler.toml sampler``, commit 88af048), and the charge bench reads every group
  4.14 to 5.95 % above the schematic, DV5 lowest and VB0 highest at every corner. DV5 holds most
  of the units at the ends of the rows and next to the dummy rows, where a unit has fewer TOP
  neighbours. The model turns the spread into 0.0098 to 0.0137 C, within the row's 0.05 C, so the
  array was left as drawn. Not tried: a second ring of dummies, or TOP's fingers on both sides.
* **Thermo benches on the extracted sampler.** With the sampler's layout in ``signoff/thermo.toml``
  and TOP's 15 fF estimate dropped from the top level, ``signoff sim signoff/thermo.toml power
  --corner tt`` read 11.071 uW against 10.947 uW on the schematic with its wire load, and
  ``signoff sim signoff/thermo.toml integrator --corner tt --samples 0`` read a charge of
  -0.1378 fC a cycle against -0.1444 fC and a reset level 2.094 mV from VCM against 2.090 mV.
  Each command took 171.9 s and 184.8 s of CPU time against 153.7 s and 148.4 s (``/usr/bin/time``,
  one run each, with the other pair running beside it), 12 % and 25 % more. The extraction adds
  about 700 coupling capacitors and no new nets. If a 128-cycle conversion grows as the integrator
  run did, CI's 199.4 CPU-min gains about 27 CPU-min.
* **CPU time of the extracted sampler, again.** The 25 % above came from two runs on a loaded
  machine. The same integrator deck at tt was run four times side by side, each a plain ngspice run
  of the deck that ``signoff sim`` wrote, with the sampler's subcircuit swapped: the extraction took
  140.7 CPU-s, the extraction without its coupling capacitors 157.6, without its 30 dummy units
  156.5, and the schematic 151.7. Runs of one deck differ by about a tenth from run to run, so the
  extraction costs no CPU time that these runs can show, and the sampler stays extracted in
  every thermo bench.
* **Planted fault on a group that no sub-range uses.** Once H took b = 2 from VB1, VB0 is switched
  in no sub-range, so the first layout fault, VB0's track under TOP's finger, no longer moves the
  reading, and two model tests that weighed VB0 against DV0 and VB1 against H lost their meaning.
  Fix: the fault runs DV1's track under the finger in the same way (DRC and LVS pass on the patched
  copy, ``signoff run signoff/sampler.toml --only drc,lvs``), which ``signoff sim
  signoff/sampler.toml charge`` read as a shift of 0.0644, 0.0555 and 0.0768 C at tt, ss_cold and
  ff_hot against the row's 0.05 C (0.0159 and 0.0134 C unpatched at tt and ss_cold). The tests
  now check that DV5's change of 0.1 % moves L by the same amount with both signs, that DV0 weighs
  under a quarter of DV5, and that VB0 moves nothing. VB0 stays in the array, its bit held low.
* **Charge bench timed out beside the thermo run.** In the closing CI run of commit 3aaa516 the
  configurations ran side by side, and the charge bench's runs waited for free cores behind the
  thermo conversions, which took 41 to 45 CPU-min each on that machine. signoff stopped the bench
  at its default 30 min, so ``reading_shift`` gave no value and the fault could catch nothing.
  Fix: the bench may take 120 min, as the thermo command benches that wait for cores may.
* **Sequential tail of the conversion bench's block runs.** The conversion bench ran the model's
  block runs (idle modulator and comparator at three temperatures, the front end's sweep and one
  sampled run a sub-range) one at a time. They wait for free cores behind the conversions, so in
  the closing CI run of commit 3aaa516 they started only once the conversions had ended and ran
  one after another, 3 to 5 CPU-min each on that machine, at the end of the run. Fix: three at a
  time, as the model bench runs the same decks. The decks and their results are unchanged. Not
  measured in a whole CI run.
