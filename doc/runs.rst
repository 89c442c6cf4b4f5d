Verification runs
=================

Closing CI run
--------------

``.ci/run`` on a clean clone of commit 3aaa516 ran the three configurations side by side and
exited 2 after 124.6 min. The conversion bench started its 128-cycle conversions at tt and ff_hot
first, and those at ss_cold 46 min in, because the twelve long runs and signoff's own decks shared
8 cores. Each conversion took 41 to 45 CPU-min on that machine. The bench then made the model's
block runs one at a time, and signoff stopped it at 120 min at every corner before it printed a
count. The block runs now go three at a time. Not measured: a whole run with that change.

``make overloads`` compared each corner's short overload run with its full-length run once
(commits 60fbee2 and a8f4089, under load from other runs):

.. list-table:: Overload runs, full length against cut short (extracted front end)
   :header-rows: 1

   * - Figure
     - tt, -20 C
     - ss_cold, -20 C
     - ff_hot, 60 C
   * - M count, full and short
     - 0, 0
     - 0, 0
     - 128, 128
   * - OUT - VCM at the end of M, full and short (mV)
     - -487.07, -487.07
     - -497.43, -497.43
     - 1326.49, 1326.48
   * - VG - VCM at the end of M, full and short (mV)
     - 3.270, 3.270
     - 3.236, 3.236
     - -2.443, -2.443
   * - first 8 decisions of the repeat, both runs
     - L 10100010
     - L 10010010
     - H 11111101
   * - largest difference after the reset (mV)
     - 0.019
     - 0.015
     - 0.026
   * - CPU, full and short (min)
     - 36.40, 16.75
     - 37.16, 17.09
     - 34.64, 29.21

No decision was reversed in any of the six runs. At ff_hot the integrator rails only near cycle 95,
so the short run there skips cycles 104 to 124, and at -20 C it skips 48 to 124.

Second-order readings of make modes
-----------------------------------

``make modes`` (commit 3bd60c0) runs the fast readings at ss_cold and ff_hot, the fine readings
at tt and a fast reading with the kit's mismatch from seed 1, and writes ``doc/modes.rst``. The fast readings lay within 2 R of the model at ss_cold and
within 6 R at ff_hot, where the -20 C reading in L read 170 against 176 (0.51 C), more than the 4 R
that the row allows at tt (``signoff/pending``). The fine readings at tt read -34, -4 and 0 R from
the model (-0.19, -0.03 and 0.00 C). READING equalled the model's decode in every reading. The
mismatch run read R 374 against the model's 377, given the offsets of 1.42 and 1.95 mV that its
own waveforms showed, and the nominal run 375 against 376. No comparator decision was reversed in
any of these runs.
These runs were made before H moved to b = 2 and before the decode was fitted with the drift at
each temperature, and were not repeated since, apart from the fine readings of G4
(``doc/design_review.rst``).


Recorded runs
-------------

These runs were made before the second-order blocks joined the bias, the comparator and the top
level, and were not repeated on commit 3bd60c0. Runs that no
row calls come from ``make review`` (commit ebcce95), ``make corner-mismatch`` (commit
ebcce95) and ``make crossings`` (commit 20e8a9a's configuration, run on ebcce95), whose circuits and
block decks are those of 20e8a9a. The phase generator's figures come from `signoff sim
signoff/thermo.toml phasegen`` on 20e8a9a, because the output of ``make review` cut their lines short.
Every figure is on the schematic blocks with the extracted front end, except the phase and
comparator benches, which hold no front end.

.. list-table:: Runs that no row calls (schematic blocks with the extracted front end)
   :header-rows: 1

   * - run
     - tt
     - ss_cold
     - ff_hot
   * - integrator charge per cycle with no input (fC), design review R1
     - -0.150
     - -0.052
     - -0.235
   * - integrator reset level against VCM (mV)
     - 2.11
     - 1.07
     - 3.47
   * - non-overlap gap (ns), design review R11
     - 54.8
     - 105.1
     - 34.3
   * - early phases ahead of P1 and P2 (ns)
     - 15.2
     - 27.9
     - 9.6
   * - P2E opening after STROBE (ns), design review R11
     - 116.7
     - 214.9
     - 75.3
   * - comparator threshold, isolated (mV)
     - -3.27
     - -0.51
     - -5.49
   * - comparator decision with 1 mV overdrive (ns)
     - 6.25
     - 29.9
     - 3.63
   * - charge left on Cint by one decision forced to 1, to 0 (counts over 128 cycles of M), design review R13
     - -1.59, -1.56
     - -0.60, -0.49
     - -2.47, -2.42
   * - decision-dependent part of that charge (counts)
     - -0.04
     - -0.11
     - -0.05
   * - integrator charge per cycle, sigma of 30 samples (fC), ``make corner-mismatch``
     - 
     - 0.0165
     - 0.0302
   * - comparator threshold, sigma of 30 samples (mV), ``make corner-mismatch``
     - 
     - 8.99
     - 8.98

The kickback bench forces each decision at two levels of OUT and takes the charge at OUT = VCM.
Most of that charge does not depend on the decision and is part of the drift per cycle that the
model takes from the idle modulator.

``make supply`` (``bench/supply.py``, commit 20e8a9a) moves VDDA and VDDD together to 1.62, 1.8 and
1.98 V at tt and 27 C and keeps the decode constants. The model's reading without quantization,
from block runs with the extracted front end at each supply, was 27.02, 27.05 and 27.02 C (M counts
of 84.19, 84.26 and 84.18), a shift of -0.004 C from 1.62 to 1.98 V, against -0.45 C before the
bias had its cascodes. One 128-cycle conversion on transistors at each supply read M 85, 84 and 84.
That one count (0.44 C) lies within the quantization of a single conversion, since the model's
count moved by 0.01.

``make crossings`` runs the block benches at seven crossings of process, supply, temperature and
passives (``doc/crossings.rst``). Every figure with a limit met it at every crossing except the
supply shift at ss, 1.62 V, 60 C with the passives low, which read 0.40 C against the 0.15 C that
its row holds at tt and stands in ``signoff/pending`` (design review R16). The front end was
extracted. Start-up bias was at least 0.229 uA, wake-up at most 14.2 us, phase
margin at least 84.4 deg, the gap, early phases and strobe lead at least 31.1, 9.0
and 65.6 ns, converting power 9.6 to 12.5 uW (above the stretch 12 uW at ff, 1.98 V,
-20 C and at the ss crossing with the passives low) and power-down current at most 0.47 nA.

CI time of earlier commits
--------------------------

``.ci/run`` on a clean clone of commit 2401fbf, beside the project, with nothing else on the machine
and an empty HOME, took 27.9 min of wall time and 199.4 CPU-min (11815.7 s user and 147.5 s
system, ``/usr/bin/time -v``) on 8 cores, within the 30 min and 240 CPU-min that CI then had to keep. It
exited 0 with SIGNOFF PASS frontend and SIGNOFF OPEN thermo (26 of 27 rows, ``temp_error_fine``
pending), the 5 planted faults caught, and every figure as in the run of 3bd60c0. The thermo configuration's spec check took 1349 s and its planted faults 298 s. The CPU
time by bench comes from ``bench/ci_cpu.py``, which watched every process under the clone five times
a second:

.. list-table:: CPU time by bench, CI run of commit 2401fbf (``bench/ci_cpu.py``)
   :header-rows: 1

   * - bench
     - CPU-min
     - share
   * - ``conversion``, 9 first-order readings, the overload run and 3 fast readings at tt
     - 108.2
     - 54 %
   * - ``model``, with the block runs that the conversion bench copies
     - 21.6
     - 11 %
   * - ``integrator``, 30 samples and the nominal run
     - 20.8
     - 10 %
   * - ``unity_switch_wide`` fault, the model bench again
     - 19.0
     - 10 %
   * - ``comparator``, 30 samples and the nominal run
     - 12.2
     - 6 %
   * - flow, logic bench, pytest, builds and the command benches' own Python
     - 10.4
     - 5 %
   * - ``tails``, its fault, ``power``, ``power_fast``, ``ratio``, ``powerdown``, ``wakeup``, ``startup``, ``loop``, ``loop2``, ``supply``, layout checks and the other faults
     - 5.0
     - 3 %
   * - processes shorter than the watcher's interval
     - 2.1
     - 1 %


Each 128-cycle run took 9.4 to 10.2 CPU-min and each fast run 3.0 to 3.1. Three changes made this
(``doc/failures.rst``, CI time):

* Every ngspice run of the project's benches waits for a turn on the machine's cores
  (``bench/runners/turns.py``): it starts only while fewer tasks are runnable than there are cores,
  the 128-cycle conversions first. Before, 17 to 29 runnable processes shared the 8 cores and every
  run took about twice its CPU time (19.8 to 20.8 CPU-min a 128-cycle run in the run of 3bd60c0,
  61.2 min and 454.2 CPU-min in all).
* A block run whose deck, name and reached subcircuits matched a run already made in the same
  sign-off run was copied, not repeated. That store was removed again, because a fault whose patch
  reached a deck through anything its key did not read was judged on the unfaulted run
  (``doc/design_review.rst``, G1).
* The overload runs of ss_cold and ff_hot were moved to ``make overloads``, outside CI, at about
  10 CPU-min each. They are back in CI, cut short (G2).

Two earlier runs of these changes took 33.8 min and 243.4 CPU-min (commit 6d20cd1, before the
fault shared its runs) and 28.6 min and 203.9 CPU-min (commit f7e44b7). In both, the conversions
at ss_cold waited 15.4 and 11.7 min for a core while signoff's own deck runs took every core that
came free; in the run of 2401fbf they started 0.5 min in. The same decks vary by up to a fifth in
CPU time from one run to the next, so the bounds are met with little to spare. No run on 2 cores
was made.

