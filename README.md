# SKY130 temperature sensor macro

An on-die temperature sensor hard macro for a low-power microcontroller on SKY130. A PTAT-biased
1:8 pair of substrate pnp groups feeds a first-order incremental delta-sigma converter, which
takes the ratio of delta-VBE to VBE in 128 clock cycles at 100 kHz. Three capacitor ratios divide
-20 to 60 C into sub-ranges L, M and H, and the converter's own count picks the sub-range of the
next conversion. A SystemVerilog controller sequences wake-up, conversion, sub-range choice and
power-down, and the analog part is powered down between readings.

This is the first cut: every analog block is a hand-written transistor circuit and the whole
sensor converts at the typical corner. The layout of the front-end core and the items listed in
`signoff/pending` are still open.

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
| bias | `spice/bias.spice` | nMOS beta multiplier in weak inversion (K = 8, 280 kOhm res_high_po), EN-gated start-up, IREF (2 units), IBIAS (1 unit), VCM |
| frontend | `spice/frontend.spice` | 3x3 pnp_05v5 array (Q_L corners, Q_H edges, Q_B centre) with 16 dummies, 12-unit stacked pfet mirror |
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
| READING[11:0] | out | signed temperature in 1/16 C: a second-order decode of COUNT for RANGE, plus TRIM |

## Results

Every figure comes from `signoff run signoff/thermo.toml` (the rows) or `make review` (the other
runs), on the schematic with estimated wire loads, since no layout is drawn yet. Figures of the
model say so. A whole `make test` takes about 50 minutes on 8 cores, most of it the conversion
bench, whose two-conversion runs at -20 and 60 C take 20 to 30 minutes each. The two mismatch
rows of the integrator and the comparator add 30 runs of about 48 s and 30 of about 30 s, and have
not been timed in a whole run yet.

| row | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| conversion: count against the model (counts) | at most 3 | 1 | 0 | 1 | `conversion` bench, schematic against the model |
| conversion: decoded -20, 27, 60 C (C) | increasing | -19.94, 27.06, 60.00 | -19.19, 27.50, 60.44 | -20.31, 26.62, 60.00 | `conversion` bench, schematic, decoded as READING |
| error after trim, 1000 chips (C) | at most 2.0 (stretch 1.0) | 0.69 | 0.81 | 0.75 | `model` bench, model from schematic block runs |
| front-end ratio sigma, 30 samples (%) | at most 1.0 | 0.356 | | | `ratio` bench, schematic (core not drawn) |
| integrator charge per cycle sigma, 30 samples (fC) | at most 0.060 | 0.0244 | | | `integrator` bench, schematic, run alone with `signoff sim` |
| comparator threshold sigma, 30 samples (mV) | at most 12 | 8.80 | | | `comparator` bench, schematic, run alone with `signoff sim` |
| OTA phase margin in P2 (deg) | at least 55 | 85.4 | 88.3 | 84.2 | `loop` bench, schematic with wire loads |
| wake-up to 0.1 % (us) | at most 20 | 5.1 | 10.2 | 8.4 | `wakeup` bench, schematic |
| start-up bias after a 100 us ramp (uA) | at least 0.1 | 0.263 | 0.200 | 0.334 | `startup` bench, schematic |
| converting power (uW) | at most 25 (stretch 12) | 10.29 | | | `power` bench, schematic |
| power-down current (nA) | at most 100 | | | 0.49 | `powerdown` bench, schematic |
| controller testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | `logic` bench, RTL in Icarus |
| controller setup, hold slack (ns), violations | at least 0, 0 | 5991, 0.081, 0 | | | `flow` bench, routed at its slow and fast corners |

Nominal runs at every corner, printed by `make review`. The kickback figures come from the same
bench run alone with `signoff sim` at the three corners.

| run | tt | ss_cold | ff_hot |
|---|---|---|---|
| integrator charge per cycle with no input (fC), design review R1 | -0.156 | -0.048 | -0.252 |
| integrator reset level against VCM (mV) | 1.89 | 1.09 | 3.44 |
| non-overlap gap (ns), design review R11 | 54.8 | 105.2 | 34.2 |
| early phases ahead of P1 and P2 (ns) | 15.2 | 27.5 | 9.6 |
| P2E opening after STROBE (ns), design review R11 | 116.5 | 214.3 | 75.9 |
| comparator threshold, isolated (mV) | -3.26 | -0.50 | -5.50 |
| comparator kickback per decision at OUT = VCM, forced 1 and 0 (counts over 128 cycles of M), design review R13 | -1.64, -1.60 | -0.59, -0.47 | -2.57, -2.54 |


## Use

`signoff` is a tool the project needs: it is the sign-off command that judges every row of the
specification (`signoff help`). Only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine with the chip tools installed, these two commands do all the set-up:

```
make typical      # one conversion run at -20, 27 and 60 C, typical corner, against the model
make test         # pytest, signoff run on every configuration in signoff/, and signoff/pending
```

`.ci/run` calls `make test`. Other targets: `make review` (the integrator, phase generator,
comparator and kickback benches at every corner), `make gmid` (gm/ID tables of the kit's devices),
`make params` (controller thresholds and decode constants from the typical-corner model),
`make rtl` (controller compile and synthesis check), `make crossings` (the block benches at the
crossings of the supply and temperature ranges, outside CI, written to `doc/crossings.rst`).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, and the analog top level |
| rtl/ | the controller and its generated sub-range constants |
| bench/ | ngspice decks, the conversion and model benches, the controller testbench, the crossing runs' configuration |
| model/ | the behavioural model (numpy, scipy) and its parameter generators |
| signoff/ | sign-off configurations, the locked limits' copies and `pending` |
| tests/ | pytest tests of the measurement code and the model, planted faults |
| doc/ | design review, failure notes, datasheet, table of the crossing runs |
