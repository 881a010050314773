# Pinzel

Pinzel is a 4-bit, 250 MS/s flash analog-to-digital converter on IHP SG13G2 sg13_lv devices at 1.2 V. Fifteen comparator slices compare the input with taps of an rppd ladder (25 mV LSB, 400 mVpp differential full scale). Each slice has two low-gain preamplifiers whose offsets are stored on series cap_cmim coupling capacitors (cascaded autozero), a StrongARM latch and a NAND SR stage. A constant-gm bias generator with start-up feeds every slice.

```
 INP,INN ──┬────────┬── ... ──┐            PH1, PH2
        ┌──┴──┐  ┌──┴──┐   ┌──┴──┐             │
 REFP ──┤     ├──┤slice│   │slice│ ... x15 ────┘
        │ladder  │  1  │   │ 15  │
 REFN ──┤     │  └──┬──┘   └──┬──┘
        └─────┘     D1  ...   D15
        pz_bias ── VBN, VBP, VCMI, VCML ──► every slice

 slice: SIN/SREF ─► C1 ─► preamp ─► C2 ─► preamp ─► C3 ─► StrongARM ─► SR ─► D
```

## Blocks

| Block | File |
|---|---|
| pz_adc | cells/pz_adc.spice |
| pz_ladder | cells/pz_ladder.spice |
| pz_bias | cells/pz_bias.spice |
| pz_slice | cells/pz_slice.spice |
| pz_preamp | cells/pz_preamp.spice |
| pz_latch | cells/pz_latch.spice |
| pz_phases | cells/pz_phases.spice |

Device sizes are argued from the gm/ID and inverter-delay tables in sizing/tables, which sizing/gmid.py generates (`make tables`).

## Results

The figures below are from one whole sign-off run, `.ci/run` on a fresh clone of commit 07edc69 on 2026-12-23 (3095 s on 8 cores). Every figure is from the schematic with its estimated wire loads: the slice is drawn, but not yet judged extracted (see Layout). Offset is the sigma of 24 fixed-seed samples at each corner. A dash means the run printed no figure, and the reason is in signoff/pending.

| Row | typical | slow_hot | slow_cold | fast_cold | Limit |
|---|---|---|---|---|---|
| offset_residual | 0.94 mV | 1.40 mV | 1.88 mV | 1.32 mV | 2.5 mV |
| offset_without_autozero, estimate | 10.2 mV | 7.4 mV | 8.0 mV | 13.0 mV | printed |
| noise_input, estimate | 0.55 mV | 0.69 mV | 0.48 mV | 0.56 mV | 1.5 mV |
| decision_time | 1.09 ns | 1.82 ns | 1.77 ns | 0.87 ns | 2.0 ns |
| dnl | 0.24 LSB | 0.08 LSB | 0.08 LSB | 0.14 LSB | 0.5 LSB |
| inl | 0.29 LSB | 0.10 LSB | 0.17 LSB | 0.29 LSB | 0.5 LSB |
| missing_codes | 0 | 0 | 0 | 0 | 0 |
| ramp_code_errors | 0 | 0 | 0 | 0 | 0 |
| sine_code_errors | 0 | | | | 0 |
| power | 7.94 mW | | | | 12 mW |
| bias_startup | 0.51 us | 0.64 us | 0.67 us | 0.39 us | 1.0 us |
| bias_loop_gain | -6.3 dB | -6.2 dB | -6.3 dB | -6.3 dB | -3 dB |
| overrange_code_errors (project row) | 2 | 0 | 2 | 4 | 0 |
| ladder_kick (project row) | 0.060 LSB | 0.016 LSB | 0.043 LSB | 0.089 LSB | 0.1 LSB |

The decision bench also printed the gain from the input to the latch at LCLK (6.1, 5.1, 9.0 and 4.4) and the memory of a 1.5 x full-scale previous input (0.32, 0.38, 2.94 and 0.85 mV). The sine run sampled its ideal quantiser at S3's release, 2.174 ns into each cycle, less an input delay of 0.235 ns from an AC run of the input network. The sine and power rows are set at typical only.

Not met: overrange_code_errors, whose end thresholds sit a few mV inside the ladder's after an overrange input, and, among the plan's own targets, memory at slow_cold, gain at LCLK at fast_cold, the 1.6 ns decision margin at the slow corners, input tracking at slow_cold, the SIN-width shift and the corner crossings recorded in doc/design_review.rst. The drawn slice passes DRC and matches its schematic once the estimated wire capacitors are left out, but with its extracted wiring it decides wrongly at slow_hot. doc/design_notes.rst has the three attempts made on that, and signoff/pending lists every open item with its figure. The behavioural model, the encoder and its flow are not built yet.

![Codes on the ramp and the sine at typical](doc/pinzel_codes_typical.png)

The plot is written by pinzel/plot.py from the typical ramp and sine run folders of the run on commit 40d7f89, whose cells, ramp and sine benches are those of 07edc69 and whose figures are the same (`make sim` makes the same plot from its own runs).

## Layout

![pz_slice](doc/pz_slice_layout.png)

pz_slice is drawn by layout/pz_slice.py, which places the kit's PCells from a device table and routes them (`make layout` writes build/layout/pz_slice.gds; layout/pz_slice_png.py draws the picture). The slice is 54.0 um by 193.6 um, a column with the input switches and C1 at the top, the two preamps and the latch below, mirrored about its centre line, with common-centroid input and latch pairs and dummies at the ends of every capacitor row. signoff/pz_slice.toml signs it off on its own (kind analog). It is DRC clean. LVS matches 65 devices and 18 ports on copies of the cell files without their estimated wire capacitors, and extraction gives 589 fF of wiring in all, against which the latch's buffer nets are still too slow at slow_hot.

## Set-up

    make sim        # converter at typical on a slow ramp and a sine, plotted; about 40 minutes on 8 cores
    make test       # the layout, pytest and the sign-off of every configuration in signoff/, as CI runs it; about 52 minutes on 8 cores

`make sim` writes build/pinzel_codes.png. The review runs outside CI go through `signoff sim` on review/review.toml, which adds the corner crossings and the review benches to the project's configuration: `make crossings` (each block's shortest bench at the three crossings), `make review` (switches, preamp margins, SIN-width copy) and `make review-dead-bias` (the bias at about half its current, on a patched copy). Their results are kept in doc/design_review.rst. `make layout` writes build/layout/pz_slice.gds.

The sign-off needs the `signoff` tool on PATH, with ngspice and the IHP SG13G2 PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is listed in signoff/pending.
