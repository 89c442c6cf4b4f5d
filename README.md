# SKY130 temperature sensor macro

An on-die temperature sensor hard macro for a low-power microcontroller on SKY130. A PTAT-biased
1:8 pair of substrate pnp groups feeds a first-order incremental delta-sigma converter, which
takes the ratio of delta-VBE to VBE in 128 clock cycles at 100 kHz. Three capacitor ratios divide
-20 to 60 C into sub-ranges L, M and H, and the converter's own count picks the sub-range of the
next conversion. A SystemVerilog controller sequences wake-up, conversion, sub-range choice and
power-down, and the analog part is powered down between readings.

Every analog block is a hand-written transistor circuit, and the front-end core (the pnp array
and its mirror row) is drawn by `layout/frontend.py`. Every bench that holds the front end
simulates the extraction of that drawing, and the other blocks stand as schematics with estimated
wire loads. What is still open is listed in `signoff/pending`.

## Block diagram

```
            CLK ──► phasegen ──P1,P1E,P2,P2E,STROBE──► sampler, integrator, comparator
                        ▲
  bias ──IREF──► frontend ──VEH,VEL,VBE──► sampler ══VG══ integrator ◄──► ota
    └──IBIAS,VCM──► ota, comparator                  OUT ──► comparator ──COMP──┐
                                                                                 │
  thermo_ctrl ◄─────────────────────────────────────────────────────────────────┘
      └──EN, INT_RST, DV[5:0], VB[1:0] (kit buffers) ──► analog
```

| block | file | contents |
|---|---|---|
| bias | `spice/bias.spice` | nMOS beta multiplier in weak inversion (K = 8, 280 kOhm res_high_po) with an L=20 pMOS mirror and a cascoded M2, EN-gated start-up, cascoded sinks copying a reference branch of their own for IREF (2 units) and IBIAS (1 unit), VCM |
| frontend | `spice/frontend.spice`, drawn by `layout/frontend.py` | 3x3 pnp_05v5 array (Q_L corners, Q_H edges, Q_B centre) with 16 dummies, 12-unit stacked pfet mirror with 2 dummies, enable clamp; 37.9 x 86.5 um |
| ota | `spice/ota.spice` | pMOS-input folded cascode, self-biased cascodes |
| sampler | `spice/sampler.spice` | 42 cap_mim_m3_1 units in groups 1, 2, 4, 8, 8, 16 (delta-VBE) and 1, 2 (VBE), transmission-gate bottom-plate switches |
| integrator | `spice/integrator.spice` | offset-compensated integrator switches and Cint = 8 Cu |
| comparator | `spice/comparator.spice` | pMOS-input StrongARM latch with SR latch |
| phasegen | `spice/phasegen.spice` | non-overlapping phases with early phases and STROBE |
| thermo_analog | `spice/thermo_analog.spice` | analog top level |
| thermo_ctrl | `rtl/thermo_ctrl.sv` | controller, sub-range constants in `rtl/thermo_subranges.svh` |

## Pins

| pin | direction | description |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.62 to 1.98 V, common ground |
| CLK | in | 100 kHz conversion clock |
| RST_N | in | asynchronous reset, active low |
| ENABLE | in | macro enable; a rising edge makes the next reading start in M |
| START | in | starts a reading (ignored while BUSY) |
| COUNT[7:0] | out | ones in the last 128-cycle conversion |
| RANGE[1:0] | out | sub-range of COUNT (0 = L, 1 = M, 2 = H) |
| VALID | out | a reading is ready |
| BUSY | out | a reading is running |
| OUT_OF_RANGE | out | the count lay outside the window 13 to 115 in L below or in H above |
| TRIM[7:0] | in | signed trim in 1/16 C, added to READING |
| READING[11:0] | out | signed temperature in 1/16 C: a second-order decode of COUNT for RANGE, plus TRIM, saturating at -2048 and 2047 |

## Results

The rows come from the sign-off run that `.ci/run` made on a clean clone of commit 7158ef3
(`signoff run` on `signoff/thermo.toml` and `signoff/frontend.toml`), with nothing else running
on the machine. Both configurations ended SIGNOFF PASS. `make release` (`signoff run --release`
on both) then ended SIGNOFF PASS on a clean clone of commit 26371e4, which differs from 7158ef3 in
documents and `signoff/pending` only, in 43.7 minutes with the same figures. The one row left in
`signoff/pending` is the CI-time aim, which no configuration checks. "Extracted front
end" means that the front end was simulated from the extraction of its drawn core and every other
block from its schematic with wire loads. Figures of the model say so.

| row | limit | tt | ss_cold | ff_hot | netlist | bench |
|---|---|---|---|---|---|---|
| conversion: count against the model (counts) | at most 3 | 1 | 0 | 1 | extracted front end, against the model | `conversion` |
| conversion: decoded -20, 27, 60 C (C) | increasing | -19.94, 27.06, 60.00 | -19.19, 27.50, 60.38 | -20.31, 26.62, 60.00 | extracted front end, decoded as READING | `conversion` |
| error after trim, 1000 chips (C) | at most 2.0 (stretch 1.0) | 0.94 | 1.06 | 1.06 | model with mismatch samples and process spread, from block runs with the extracted front end | `model` |
| front-end ratio sigma, 30 samples (%) | at most 1.0 | 0.393 | | | extracted core, bias schematic | `ratio` (both configurations) |
| integrator charge per cycle sigma, 30 samples (fC) | at most 0.060 | 0.0243 | | | extracted front end | `integrator` |
| comparator threshold sigma, 30 samples (mV) | at most 12 | 8.80 | | | schematic | `comparator` |
| OTA phase margin in P2 (deg) | at least 55 | 85.4 | 88.3 | 84.2 | schematic with wire loads | `loop` |
| wake-up to 0.1 % (us) | at most 20 | 7.2 | 9.9 | 9.0 | extracted front end | `wakeup` |
| start-up bias after a 100 us ramp (uA) | at least 0.1 | 0.263 | 0.200 | 0.334 | extracted front end | `startup` |
| converting power (uW) | at most 25 (stretch 12) | 10.29 | | | extracted front end | `power` |
| power-down current (nA) | at most 100 | | | 0.49 | extracted front end | `powerdown` |
| controller testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL in Icarus | `logic` |
| controller setup, hold slack (ns), violations | at least 0, 0 | 5990, 0.0568, 0 (`signoff sim`) | | | routed at its slow and fast corners | `flow` |

The front-end core passes KLayout's and Magic's DRC with no error, matches its schematic in LVS
(54 devices, 7 ports), and has 315 fF of extracted wiring on 3277 um2. The integrator and
comparator rows bound the sigma of 30 fixed-seed mismatch samples at tt, and the comment beside
each row in `signoff/thermo.toml` derives its bound from the error budget.

The three planted faults of `signoff/thermo.toml` and the one of `signoff/frontend.toml` were each
caught in that run:

| fault | slip | caught by |
|---|---|---|
| `startup_open` | the start-up kick device's drain on a net of its own | `startup` row |
| `unity_switch_wide` | the unity-gain switch's nMOS 4.2 um wide in place of 0.42 um | `temp_error` (the model's figure) |
| `guard_band_direction` | a count in the upper guard band moves the next reading down | `logic_bench` row |
| `vel_bars_on_veh` | via2 drawn for via3 in the VEL route, shorting it to VEH | LVS of the drawn core |

The whole `.ci/run` took 44.0 minutes of wall time on that clone. The conversion bench sets it:
its runs at -20 and 60 C hold two conversions each on one ngspice thread, and the last of them
ended 39 minutes into the thermo run, as its rows did. The three planted faults took the next 4.6
minutes. Earlier clean runs, before the conversion deck
moved to Gear integration and the model bench took its sheet grid and mismatch samples, took 37.9
and 40.1 minutes.
This is longer than the 30 minutes that CI aims at, and stands in `signoff/pending`. The model's
block runs take the sampler's load once a sub-range instead of at three temperatures, which saved
about 36 CPU-minutes over the conversion, model and fault runs. The model bench took 5.6 CPU-min
at tt on an otherwise idle machine (`signoff sim signoff/thermo.toml model --corner tt`, model with
the extracted front end), and 4.8 with the same figures once its comparator ramps stopped soon after
the first decision of one and its sheet-resistance grid was swept every 5 C. Loaded CI runs had
taken 12 to 16 CPU-min a corner before. Where a conversion spends its time,
and the deck changes tried against it, are listed in `doc/failures.rst` (CI time). Two saved 15 %
or more of a conversion's CPU time: device bypass, which moved the conversion's charge balance by
0.6 counts, and bridges in place of the kit buffers, which leaves part of the macro out of the
bench. Neither was taken. The conversion deck has since moved to Gear integration, which costs
about 25 % more CPU time, because trapezoidal ringing turned over the decided comparator latch in
about one cycle in twelve (design review R14).

Runs that no row calls come from `make review` (schematic blocks with the extracted front end),
`make corner-mismatch` and `make crossings`:

| run | tt | ss_cold | ff_hot |
|---|---|---|---|
| integrator charge per cycle with no input (fC), design review R1 | -0.154 | -0.048 | -0.248 |
| integrator reset level against VCM (mV) | 2.11 | 1.00 | 3.45 |
| non-overlap gap (ns), design review R11 | 54.8 | 105.1 | 34.3 |
| early phases ahead of P1 and P2 (ns) | 15.2 | 27.9 | 9.6 |
| P2E opening after STROBE (ns), design review R11 | 116.7 | 214.9 | 75.3 |
| comparator threshold, isolated (mV) | -3.26 | -0.50 | -5.50 |
| charge left on Cint by one decision forced to 1, to 0 (counts over 128 cycles of M), design review R13 | -1.64, -1.60 | -0.60, -0.47 | -2.57, -2.53 |
| decision-dependent part of that charge (counts) | -0.04 | -0.13 | -0.04 |
| integrator charge per cycle, sigma of 30 samples (fC), `make corner-mismatch` | | 0.0193 | 0.0380 |
| comparator threshold, sigma of 30 samples (mV), `make corner-mismatch` | | 8.99 | 8.98 |

The kickback bench forces each decision at two levels of OUT and takes the charge at OUT = VCM.
Most of that charge does not depend on the decision and is part of the drift per cycle that the
model takes from the idle modulator. The phase and comparator benches hold no front end.

`make supply` (`bench/supply.py`) moves VDDA and VDDD together to 1.62, 1.8 and 1.98 V at tt and
27 C and keeps the decode constants. The model's reading without quantization, from block runs with
the extracted front end at each supply, was 27.34, 27.05 and 26.90 C, a shift of -0.45 C from 1.62
to 1.98 V. One 128-cycle conversion on transistors at each supply (extracted front end) read M 85,
84 and 84, a shift of one count (-0.44 C).

`make crossings` runs the block benches at six crossings of process, supply, temperature and
passives (`doc/crossings.rst`). Every figure with a limit met it at every crossing, with the
front end extracted: start-up bias at least 0.248 uA, wake-up at most 11.6 us, phase margin at
least 84.4 deg, gap, early phases and strobe lead at least 31.1, 9.0 and 65.6 ns, converting
power 8.8 to 11.7 uW and power-down current at most 0.49 nA. An earlier run of the five crossings
other than ff at 1.62 V and -20 C, on the schematic front end with its wire loads, met every limit
as well.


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
| `make params` | controller thresholds and decode constants from the typical-corner model with the extracted front end |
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
