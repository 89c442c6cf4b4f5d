# SKY130 temperature sensor macro

An on-die temperature sensor hard macro for a low-power microcontroller on SKY130. A PTAT-biased
1:8 pair of substrate pnp groups feeds a first-order incremental delta-sigma converter, which
takes the ratio of delta-VBE to VBE in 128 clock cycles at 100 kHz. Three capacitor ratios divide
-20 to 60 C into sub-ranges L, M and H, and the converter's own count picks the sub-range of the
next conversion. A SystemVerilog controller sequences wake-up, conversion, sub-range choice and
power-down, and the analog part is powered down between readings.

This is the first cut: every analog block is a hand-written transistor circuit and the whole
sensor converts at the typical corner. The layout of the front-end core, the decode to READING,
and several rows at the slow and fast corners are still open (see `signoff/pending`).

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

## Results

Every figure comes from a run of `signoff sim signoff/thermo.toml BENCH --corner CORNER` on the
schematic with estimated wire loads (no layout is drawn yet), except where the model is named.

RESULTS_TABLE

## Use

`signoff` is a tool the project needs: it is the sign-off command that judges every row of the
specification (`signoff help`). Only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine with the chip tools installed, these two commands do all the set-up:

```
make typical      # one conversion run at -20, 27 and 60 C, typical corner, against the model
make test         # pytest, signoff run on every configuration in signoff/, and signoff/pending
```

`.ci/run` calls `make test`. Other targets: `make gmid` (gm/ID tables of the kit's devices),
`make params` (controller thresholds and decode constants from the typical-corner model),
`make rtl` (controller compile and synthesis check).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, and the analog top level |
| rtl/ | the controller and its generated sub-range constants |
| bench/ | ngspice decks, the conversion and model benches, the controller testbench |
| model/ | the behavioural model (numpy, scipy) and its parameter generators |
| signoff/ | sign-off configurations, the locked limits' copies and `pending` |
| tests/ | pytest tests of the measurement code and the model, planted faults |
| doc/ | design review, failure notes, datasheet |
