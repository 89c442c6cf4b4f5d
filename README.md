# SKY130 temperature sensor macro

An on-die temperature sensor hard macro for a low-power microcontroller on SKY130. A PTAT-biased
1:8 pair of substrate pnp groups feeds a first-order incremental delta-sigma converter, which
takes the ratio of delta-VBE to VBE in 128 clock cycles at 100 kHz. Three capacitor ratios divide
-20 to 60 C into sub-ranges L, M and H, and the converter's own count picks the sub-range of the
next conversion. A SystemVerilog controller sequences wake-up, conversion, sub-range choice and
power-down, and the analog part is powered down between readings. MODE[1:0] picks, for each
reading, this first-order mode or one of two second-order modes: fast (32 cycles) and fine
(128 cycles).

Every analog block is a hand-written transistor circuit, and the front-end core (the pnp array
and its mirror row) is drawn by `layout/frontend.py`. Every bench that holds the front end
simulates the extraction of that drawing, and the other blocks stand as schematics with estimated
wire loads. What is still open is listed in `signoff/pending`.

## Block diagram

```
            CLK ──► phasegen ──P1,P1E,P2,P2E,STROBE──► sampler, integrator, comparator
                        ▲
  bias ──IREF──► frontend ──VEH,VEL,VBE──► sampler ══VG══ integrator ◄──► ota
    ├──IBIAS,VCM──► ota, comparator                  OUT ──► comparator ──COMP──┐
    └──IBIAS2──► integrator2 (own ota) ◄──OUT    OUT2 ──► comparator (weight 1/2)│
                                                                                 │
  thermo_ctrl ◄─────────────────────────────────────────────────────────────────┘
      └──EN, EN2, INT_RST, DV[5:0], VB[1:0] (kit buffers) ──► analog
```

| block | file | contents |
|---|---|---|
| bias | `spice/bias.spice` | nMOS beta multiplier in weak inversion (K = 8, 280 kOhm res_high_po) with an L=20 pMOS mirror and a cascoded M2, EN-gated start-up, cascoded sinks copying a reference branch of their own for IREF (2 units) and IBIAS (1 unit), VCM, and IBIAS2 (1 unit, on only with EN2) |
| frontend | `spice/frontend.spice`, drawn by `layout/frontend.py` | 3x3 pnp_05v5 array (Q_L corners, Q_H edges, Q_B centre) with 16 dummies, 12-unit stacked pfet mirror with 2 dummies, enable clamp; 37.9 x 86.5 um |
| ota | `spice/ota.spice` | pMOS-input folded cascode, self-biased cascodes |
| sampler | `spice/sampler.spice` | 42 cap_mim_m3_1 units in groups 1, 2, 4, 8, 8, 16 (delta-VBE) and 1, 2 (VBE), transmission-gate bottom-plate switches |
| integrator | `spice/integrator.spice` | offset-compensated integrator switches and Cint = 8 Cu |
| integrator2 | `spice/integrator2.spice` | second integrator of the second-order modes around its own ota: C21 = 4 Cu onto Cint2 = 8 Cu, 1.15 pF on OUT2, switches that run only with EN2 |
| comparator | `spice/comparator.spice` | pMOS-input StrongARM latch with SR latch, and a second input pair of weight one half on OUT2, off with EN2 low |
| phasegen | `spice/phasegen.spice` | non-overlapping phases with early phases and STROBE |
| thermo_analog | `spice/thermo_analog.spice` | analog top level |
| thermo_ctrl | `rtl/thermo_ctrl.sv` | controller of the three modes, analog controls straight from flip-flops, sub-range constants of every mode in `rtl/thermo_subranges.svh` |

## Pins

| pin | direction | description |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.62 to 1.98 V, common ground |
| CLK | in | 100 kHz conversion clock |
| RST_N | in | asynchronous reset, active low |
| ENABLE | in | macro enable; a rising edge makes the next reading start in M |
| START | in | starts a reading (ignored while BUSY) |
| MODE[1:0] | in | taken with START: 0 first order, 1 fast, 2 fine; 3 reads as 0 |
| COUNT[13:0] | out | mode 0: ones in the last conversion; modes 1 and 2: R, the running count of ones summed over the cycles |
| RANGE[1:0] | out | sub-range of COUNT (0 = L, 1 = M, 2 = H) |
| VALID | out | a reading is ready |
| BUSY | out | a reading is running |
| OUT_OF_RANGE | out | the count lay outside the window (13 to 115 in mode 0, 57 to 504 fast, 852 to 7533 fine) in L below or in H above |
| TRIM[7:0] | in | signed trim in 1/16 C, added to READING |
| READING[11:0] | out | signed temperature in 1/16 C: a second-order polynomial of COUNT for RANGE and the mode, plus TRIM, saturating at -2048 and 2047 |

## Results

The rows come from the sign-off run that `.ci/run` made on a clean clone of commit 3bd60c0
(`signoff run` on `signoff/thermo.toml` and `signoff/frontend.toml`), with nothing else running
on the machine. The runs of commits f7e44b7 and 2401fbf (CI time, below) printed the same figure in every row and
every conversion, except that it made the overload run at tt only. `signoff/frontend.toml` ended SIGNOFF PASS. `signoff/thermo.toml` ended SIGNOFF
OPEN, because the fine mode's error after trim is unmet and stands in `signoff/pending`; every
other row was met. "Extracted front end" means that the front
end was simulated from the extraction of its drawn core and every other block from its schematic
with wire loads. Figures of the model say so. `signoff/pending` also holds the supply shift at one
crossing of the ranges, CI on 2 cores, the fast reading's energy and a listed miss of the
second-order quantization test.

| row | limit | tt | ss_cold | ff_hot | netlist | bench |
|---|---|---|---|---|---|---|
| conversion: count against the model (counts) | at most 3 | 1 | 1 | 1 | extracted front end, against the model | `conversion` |
| conversion: decoded -20, 27, 60 C (C) | increasing | -20.00, 27.38, 60.25 | -19.62, 27.38, 60.25 | -20.00, 26.94, 59.81 | extracted front end, decoded as READING | `conversion` |
| error after trim, 1000 chips (C) | at most 2.0 (stretch 1.0) | 0.94 | 1.00 | 0.94 | model with mismatch samples and process spread, from block runs with the extracted front end | `model` |
| front-end ratio sigma, 30 samples (%) | at most 1.0 | 0.347 | | | extracted core, bias schematic | `ratio` (both configurations) |
| integrator charge per cycle sigma, 30 samples (fC) | at most 0.060 | 0.0201 | | | extracted front end | `integrator` |
| comparator threshold sigma, 30 samples (mV) | at most 12 | 9.00 | | | schematic | `comparator` |
| OTA phase margin in P2 (deg) | at least 55 | 85.4 | 88.3 | 84.2 | schematic with wire loads | `loop` |
| wake-up to 0.1 % (us) | at most 20 | 11.3 | 14.4 | 11.2 | extracted front end | `wakeup` |
| start-up bias after a 100 us ramp (uA) | at least 0.1 | 0.251 | 0.199 | 0.311 | extracted front end | `startup` |
| converting power (uW) | at most 25 (stretch 12) | 10.95 | | | extracted front end | `power` |
| power-down current (nA) | at most 100 | | | 0.58 | extracted front end | `powerdown` |
| reading's shift from 1.62 to 1.98 V at 27 C (C) | at most 0.15 | 0.049 | | | extracted front end, DC levels through the model's decode | `supply` |
| controller testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL in Icarus | `logic` |
| controller setup, hold slack (ns), violations | at least 0, 0 | 5989.7, 0.0615, 0 | | | routed at its slow and fast corners | `flow` |

| fast readings: R against the model (R units) | at most 4 | 2 | | | extracted front end, against the model | `conversion` (at tt) |
| fast readings: decoded -20, 27, 60 C (C) | increasing | -20.00, 26.81, 59.81 | | | extracted front end, decoded as READING | `conversion` (at tt) |
| error after the fast mode's trim, 1000 chips (C) | at most 1.0 | 0.88 | 0.94 | 0.88 | model, as above, with kT/C noise and both otas' offsets | `model` |
| error after the fine mode's trim, 1000 chips (C) | at most 0.5 | 0.75 | 0.81 | 0.75 | model, as above | `model` |
| second OTA phase margin, integrating and hold phases (deg) | at least 55 | 86.9, 85.3 | 87.4, 85.9 | 86.3, 84.5 | schematic with wire loads | `loop2` |
| both OTAs' tail currents in every mode against one OTA on its own bias (%) | at most 5 | 1.01 | 0.74 | 1.67 | extracted front end, from a transient | `tails` |
| converting power in the fast mode (uW) | at most 14 | 13.92 | | | extracted front end | `power_fast` |

Every row from the fast readings down is the project's own, from the second-order modes' plan,
and the fine mode's error after trim is unmet (`signoff/pending`). The supply row is the project's own. Its limit and reason stand beside it in
`signoff/thermo.toml`. The stretch rows of the error after trim and of the converting power were
met at every corner where they apply.

The conversion bench runs three readings a corner, each on one ngspice thread and none holding more
than one 128-cycle conversion. The readings at -20 and 60 C start in L and H, where the bench's
co-simulation wrapper sets the controller's sub-range. At tt a fourth run converts the overloaded
first conversion in M, resets and stops 8 cycles into the repeat; `make overloads` makes the same
run at ss_cold and ff_hot, outside CI for its time. In the sign-off run M read 0 at -20 C at tt,
and in `make overloads` on commit 6d20cd1 it read 0 at -20 C at ss_cold and 128 at 60 C at
ff_hot. OUT - VCM at the end of the reset and in the first 8 repeat cycles lay within 0.03 mV of
the run that started in L or H, and the first 8 decisions were the same, in all three. No
comparator decision was reversed in any run. READING from the co-simulated controller equalled
the model's decode at every corner and temperature.

### Second-order modes

At tt the conversion bench also runs three fast readings (32 cycles, MODE 1) at -20, 27 and 60 C,
started in L, M and H, on the model's block runs of the first-order readings and one more idle run
with EN2 high. In the sign-off run of commit 3bd60c0 their R read 170, 375 and 466 against the model's 172, 376 and 466, and READING from the co-simulated controller equalled the model's decode at each (-20.00, 26.81 and 59.81 C). No comparator decision was reversed. The second-order decks place a breakpoint every 5 ns through each
decision and reset, because the solver's retry of a long step turned decided latches over
(`doc/failures.rst`). OUT2 moved at most 0.16 mV within a STROBE pulse, and OUT2 - VCM reached
100.1 mV at a STROBE rise.

`make modes` (commit 3bd60c0) runs the fast readings at ss_cold and ff_hot, the fine readings
at tt and a fast reading with the kit's mismatch from seed 1, and writes `doc/modes.rst`. The fast readings lay within 2 R of the model at ss_cold and
within 6 R at ff_hot, where the -20 C reading in L read 170 against 176 (0.51 C), more than the 4 R
that the row allows at tt (`signoff/pending`). The fine readings at tt read -34, -4 and 0 R from
the model (-0.19, -0.03 and 0.00 C). READING equalled the model's decode in every reading. The
mismatch run read R 374 against the model's 377, given the offsets of 1.42 and 1.95 mV that its
own waveforms showed, and the nominal run 375 against 376. No comparator decision was reversed in
any of these runs.

The model bench gives each mode's error after its own trim at every corner (rows above), with
kT/C noise estimated from the capacitor sizes at 1.13 R rms (0.106 C) in the fast
mode and 7.92 R rms (0.050 C) in the fine mode at tt, and both otas' offsets drawn
with the 3.52 mV sigma of 30 mismatch samples of the ota alone. A trim word taken from one
fine reading at 27 C would leave mode 0 with 1.19 C at tt, against 0.94 C with its own
trim, so mode 0 keeps its own one-point trim. The datasheet has the modes' table and each mode's
trim procedure.

The front-end core passes KLayout's and Magic's DRC with no error, matches its schematic in LVS
(54 devices, 7 ports), and has 315 fF of extracted wiring on 3277 um2. The integrator and
comparator rows bound the sigma of 30 fixed-seed mismatch samples at tt, and the comment beside
each row in `signoff/thermo.toml` derives its bound from the error budget.

The model bench printed a VBE spread of 1.92, 2.24 and 1.70 % of VT at tt, ss_cold and ff_hot
(sigma of 30 front-end samples, model with the extracted front end). Before the bias had its
cascodes, its own sink reference and its L=20 mirror, `signoff sim signoff/thermo.toml model` on
commit d15ba95 gave 6.40 % at tt and 7.55 % at ss_cold. In the run above the worst of each
sub-range at ss_cold was L 0.94, M 0.69 and H 1.00 C, where the run of commit 20e8a9a, before the
second-order blocks, gave 0.94 C in H. The error after trim comes in steps of 1/16 C, the
resolution of READING and TRIM, so 1.00 C is 16 such steps. Without process spread it is 0.81,
1.00 and 0.81 C.

The four planted faults of `signoff/thermo.toml` and the one of `signoff/frontend.toml` were each
caught in that run:

| fault | slip | caught by |
|---|---|---|
| `startup_open` | the start-up kick device's drain on a net of its own | `startup` row, at most 6.2e-6 uA |
| `unity_switch_wide` | the unity-gain switch's nMOS 4.2 um wide in place of 0.42 um | `temp_error` (the model's figure), 4.8 to 21.3 C |
| `guard_band_direction` | a count in the upper guard band moves the next reading down | `logic_bench` row, 108 failures |
| `second_ota_on_ibias` | the second ota biased from IBIAS in place of IBIAS2 | `ota_tails` row, 100 % at every corner |
| `vel_bars_on_veh` | via2 drawn for via3 in the VEL route, shorting it to VEH | LVS of the drawn core |

### CI time

`.ci/run` on a clean clone of commit 2401fbf, beside the project, with nothing else on the machine
and an empty HOME, took 27.9 min of wall time and 199.4 CPU-min (11815.7 s user and 147.5 s
system, `/usr/bin/time -v`) on 8 cores, within the 30 min and 240 CPU-min that CI must keep. It
exited 0 with SIGNOFF PASS frontend and SIGNOFF OPEN thermo (26 of 27 rows, `temp_error_fine`
pending), the 5 planted faults caught, and every figure of the tables above as in the run of
3bd60c0. The thermo configuration's spec check took 1349 s and its planted faults 298 s. The CPU
time by bench comes from `bench/ci_cpu.py`, which watched every process under the clone five times
a second:

| bench | CPU-min | share |
|---|---|---|
| `conversion`, 9 first-order readings, the overload run and 3 fast readings at tt | 108.2 | 54 % |
| `model`, with the block runs that the conversion bench copies | 21.6 | 11 % |
| `integrator`, 30 samples and the nominal run | 20.8 | 10 % |
| `unity_switch_wide` fault, the model bench again | 19.0 | 10 % |
| `comparator`, 30 samples and the nominal run | 12.2 | 6 % |
| flow, logic bench, pytest, builds and the command benches' own Python | 10.4 | 5 % |
| `tails`, its fault, `power`, `power_fast`, `ratio`, `powerdown`, `wakeup`, `startup`, `loop`, `loop2`, `supply`, layout checks and the other faults | 5.0 | 3 % |
| processes shorter than the watcher's interval | 2.1 | 1 % |

Each 128-cycle run took 9.4 to 10.2 CPU-min and each fast run 3.0 to 3.1. Three changes made this
(`doc/failures.rst`, CI time):

* Every ngspice run of the project's benches waits for a turn on the machine's cores
  (`bench/runners/turns.py`): it starts only while fewer tasks are runnable than there are cores,
  the 128-cycle conversions first. Before, 17 to 29 runnable processes shared the 8 cores and every
  run took about twice its CPU time (19.8 to 20.8 CPU-min a 128-cycle run in the run of 3bd60c0,
  61.2 min and 454.2 CPU-min in all).
* A block run whose deck, name and reached subcircuits match a run already made in the same
  sign-off run is copied, not repeated: the conversion bench copies the model bench's idle,
  sampled, comparator and front-end runs, and the planted fault's model bench those of its runs
  that do not reach the patched integrator.
* The overload runs of ss_cold and ff_hot are `make overloads`, outside CI; CI keeps the one at
  tt. Each costs about 10 CPU-min.

Two earlier runs of these changes took 33.8 min and 243.4 CPU-min (commit 6d20cd1, before the
fault shared its runs) and 28.6 min and 203.9 CPU-min (commit f7e44b7). In both, the conversions
at ss_cold waited 15.4 and 11.7 min for a core while signoff's own deck runs took every core that
came free; in the run of 2401fbf they started 0.5 min in. The same decks vary by up to a fifth in
CPU time from one run to the next, so the bounds are met with little to spare. No run on 2 cores
was made: 199.4 CPU-min on 2 cores needs at least 100 min of the 120 min that CI allows there
(`signoff/pending`). A change that adds simulation says what it costs against these figures.

### Recorded runs

These runs were made before the second-order blocks joined the bias, the comparator and the top
level, and were not repeated on commit 3bd60c0. Runs that no
row calls come from `make review` (commit ebcce95), `make corner-mismatch` (commit
ebcce95) and `make crossings` (commit 20e8a9a's configuration, run on ebcce95), whose circuits and
block decks are those of 20e8a9a. The phase generator's figures come from `signoff sim
signoff/thermo.toml phasegen` on 20e8a9a, because the output of `make review` cut their lines short.
Every figure is on the schematic blocks with the extracted front end, except the phase and
comparator benches, which hold no front end.

| run | tt | ss_cold | ff_hot |
|---|---|---|---|
| integrator charge per cycle with no input (fC), design review R1 | -0.150 | -0.052 | -0.235 |
| integrator reset level against VCM (mV) | 2.11 | 1.07 | 3.47 |
| non-overlap gap (ns), design review R11 | 54.8 | 105.1 | 34.3 |
| early phases ahead of P1 and P2 (ns) | 15.2 | 27.9 | 9.6 |
| P2E opening after STROBE (ns), design review R11 | 116.7 | 214.9 | 75.3 |
| comparator threshold, isolated (mV) | -3.27 | -0.51 | -5.49 |
| comparator decision with 1 mV overdrive (ns) | 6.25 | 29.9 | 3.63 |
| charge left on Cint by one decision forced to 1, to 0 (counts over 128 cycles of M), design review R13 | -1.59, -1.56 | -0.60, -0.49 | -2.47, -2.42 |
| decision-dependent part of that charge (counts) | -0.04 | -0.11 | -0.05 |
| integrator charge per cycle, sigma of 30 samples (fC), `make corner-mismatch` | | 0.0165 | 0.0302 |
| comparator threshold, sigma of 30 samples (mV), `make corner-mismatch` | | 8.99 | 8.98 |

The kickback bench forces each decision at two levels of OUT and takes the charge at OUT = VCM.
Most of that charge does not depend on the decision and is part of the drift per cycle that the
model takes from the idle modulator.

`make supply` (`bench/supply.py`, commit 20e8a9a) moves VDDA and VDDD together to 1.62, 1.8 and
1.98 V at tt and 27 C and keeps the decode constants. The model's reading without quantization,
from block runs with the extracted front end at each supply, was 27.02, 27.05 and 27.02 C (M counts
of 84.19, 84.26 and 84.18), a shift of -0.004 C from 1.62 to 1.98 V, against -0.45 C before the
bias had its cascodes. One 128-cycle conversion on transistors at each supply read M 85, 84 and 84.
That one count (0.44 C) lies within the quantization of a single conversion, since the model's
count moved by 0.01.

`make crossings` runs the block benches at seven crossings of process, supply, temperature and
passives (`doc/crossings.rst`). Every figure with a limit met it at every crossing except the
supply shift at ss, 1.62 V, 60 C with the passives low, which read 0.40 C against the 0.15 C that
its row holds at tt and stands in `signoff/pending` (design review R16). The front end was
extracted. Start-up bias was at least 0.229 uA, wake-up at most 14.2 us, phase
margin at least 84.4 deg, the gap, early phases and strobe lead at least 31.1, 9.0
and 65.6 ns, converting power 9.6 to 12.5 uW (above the stretch 12 uW at ff, 1.98 V,
-20 C and at the ss crossing with the passives low) and power-down current at most 0.47 nA.

## Use

`signoff` is a tool the project needs: it is the sign-off command that judges every row of the
specification (`signoff help`). Only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine with the chip tools installed, these two commands do all the set-up:

```
make typical      # one conversion run at -20, 27 and 60 C, typical corner, against the model
make test         # pytest, signoff run on every configuration in signoff/, and signoff/pending
```

`.ci/run` calls `make test`. Other targets:

| target | what it does |
|---|---|
| `make release` | `signoff run --release` on every configuration: the whole run with the release bars |
| `make corner-mismatch` | 30 mismatch samples of the integrator and comparator at ss_cold and ff_hot |
| `make review` | the integrator, phase generator, comparator, comparator timing and kickback benches at every corner |
| `make crossings` | the block benches at the crossings of the supply and temperature ranges, written to `doc/crossings.rst` |
| `make supply` | the reading's shift between 1.62 and 1.98 V at tt and 27 C |
| `make params` | thresholds and decode constants of the fast and fine modes from the typical-corner model with the extracted front end; mode 0's are kept as signed off unless `PYTHONPATH=bench python3 -m runners.params --first-order` |
| `make overloads` | the conversion bench with its overloaded first conversion in M at ss_cold and ff_hot, which CI runs at tt only |
| `make modes` | fast readings at ss_cold and ff_hot, fine readings at tt and a fast reading with the kit's mismatch from a fixed seed, on transistors against the model, written to `doc/modes.rst` |
| `make gds`, `make extract` | the front-end core and its extraction |
| `make plots`, `make timing`, `make layout-png` | the datasheet's count and error plots (model at tt), timing diagram (controller RTL) and layout picture |
| `make agreement RUN=... NAME=...` | the datasheet's figure of the conversions against the model, from a finished sign-off run |
| `make gmid` | gm/ID tables of the kit's devices |
| `make rtl` | controller compile and synthesis check |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, and the analog top level |
| rtl/ | the controller and its generated sub-range constants |
| layout/ | the gdstk script of the drawn front-end core |
| bench/ | ngspice decks, the conversion and model benches, the block runs that give the model its parameters (`bench/runners/`), the controller testbench, the crossing runs' configuration |
| model/ | the behavioural model's equations and parameters (numpy, scipy), with no simulator run |
| signoff/ | sign-off configurations, the locked limits' copies and `pending` |
| tests/ | pytest tests of the measurement code and the model, planted faults |
| doc/ | datasheet, design review, failure notes, table of the crossing runs, and the generators of the figures in `doc/img` |
