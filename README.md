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
| pz_kick | cells/pz_kick.spice |
| pz_bias | cells/pz_bias.spice |
| pz_slice | cells/pz_slice.spice |
| pz_preamp | cells/pz_preamp.spice |
| pz_latch | cells/pz_latch.spice |
| pz_phases | cells/pz_phases.spice |
| pz_encoder | rtl/pz_encoder.sv |
| behavioural model | model/pinzel_model.py |

Device sizes are argued from the gm/ID and inverter-delay tables in sizing/tables, which sizing/gmid.py generates (`make tables`). doc/datasheet.rst is the converter's datasheet.

pz_encoder registers D1 to D15 at PH1 fall, corrects bubbles by a three-input majority, counts the ones and registers Q[3:0]. Its self-checking testbench and reset test run in Icarus (benches/logic), and flow/run.py takes it through the stock ihp-sg13g2 OpenROAD flow. The model converts a 60 MHz sine with each comparator's threshold built from ladder, kick, injection, residual offset, memory, noise, sampling and metastability terms. The model bench (model/bench.py) takes every term from block simulations at its corner, the extracted slice among them, and the agree bench (model/agree.py) compares the model's transition levels with fifteen searches on the whole converter.

## Results

The figures below are from one whole sign-off run, `.ci/run` on a fresh clone of commit a969808 on 2026-12-23, which ended in SIGNOFF PASS on signoff/pinzel.toml and signoff/pz_slice.toml. A second `.ci/run`, on a fresh clone of commit 9bb4d64 (the same benches and cells), printed the same figures in 5551 s. Every slice row is judged on the drawn slice, extracted by Magic (C only), and the converter benches hold fifteen extracted slices. The ladder, pz_kick, the bias and the phase generator are schematics with their estimated wire loads. The sign-off report labels these rows "on the schematic", but the run folders' cells.spice hold the Magic-extracted slice and no pz_latch subcircuit (checked in the decision, offset, noise, ramp, sine and overrange runs of commit cfeacce, whose slice is the same). The sndr rows are the model's, with parameters from block runs at the same corner in the same sign-off, and model_agreement compares the model with the extracted converter. Offset is the sigma of 24 fixed-seed samples at each corner. An empty cell is a corner at which the row is not set.

| Row | typical | slow_hot | slow_cold | fast_cold | Limit |
|---|---|---|---|---|---|
| offset_residual | 1.15 mV | 1.65 mV | 2.11 mV | 1.52 mV | 2.5 mV |
| offset_residual_stretch | 1.15 mV | 1.65 mV | 2.11 mV | 1.52 mV | 1.5 mV, missed at three corners |
| offset_without_autozero, estimate | 12.4 mV | 8.8 mV | 9.4 mV | 16.6 mV | printed |
| noise_input, estimate | 0.57 mV | 0.69 mV | 0.49 mV | 0.58 mV | 1.5 mV |
| decision_time | 1.07 ns | 1.69 ns | 1.70 ns | 0.78 ns | 2.0 ns |
| dnl | 0.07 LSB | 0.08 LSB | 0.07 LSB | 0.08 LSB | 0.5 LSB |
| inl | 0.13 LSB | 0.11 LSB | 0.07 LSB | 0.09 LSB | 0.5 LSB |
| missing_codes | 0 | 0 | 0 | 0 | 0 |
| ramp_code_errors | 0 | 0 | 0 | 0 | 0 |
| sine_code_errors | 0 | | | | 0 |
| power | 9.23 mW | | | | 12 mW |
| sndr, model | | 25.43 dB | 25.76 dB | | 23 dB |
| sndr_stretch, model | | 25.43 dB | 25.76 dB | | 24.5 dB |
| model_agreement | 0.098 LSB | | | | 0.2 LSB |
| bias_startup | 0.50 us | 0.63 us | 0.65 us | 0.37 us | 1.0 us |
| bias_loop_gain | -6.3 dB | -6.2 dB | -6.3 dB | -6.3 dB | -3 dB |
| logic_mismatches | 0 | | | | 0 |
| logic_reset_unknowns | 0 | | | | 0 |
| flow_violations | 0 | | | | 0 |
| flow_setup_slack | 0.333 ns | | | | 0 ns or more |
| flow_hold_slack | 0.142 ns | | | | 0 ns or more |
| overrange_code_errors (project row) | 0 | 0 | 0 | 0 | 0 |
| ladder_kick (project row) | 0.038 LSB | 0.008 LSB | 0.034 LSB | 0.048 LSB | 0.1 LSB |

The logic and flow rows have no process corner; the flow times its slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate in one run and the row holds the worse of the two. The ramp reads transition levels to 0.125 LSB, because it moves 1/8 LSB a conversion, so DNL and INL are known to that step. The agree bench's searches find each level to 1/16 LSB. The decision bench also printed the gain from the input to the latch at LCLK (4.46, 4.20, 6.64 and 3.02) and the memory of a 1.5 x full-scale previous input (1.12, 0.21, 2.23 and 0.81 mV). The residual offsets have means of 3.2, 3.3, 1.8 and 5.2 mV, which the drawn slice's unequal couplings give every slice alike. The sine run sampled its ideal quantiser at S3's release, 2.137 ns into each cycle, less an input delay of 0.245 ns from an AC run of the input network.

Every binding row of the specification is built and met, and all five planted faults are caught (S3 from PH2, the open start-up drain, the 500 ohm central ladder segment, dropped bubble correction, and, in signoff/pz_slice.toml, C2 cross-wired in the drawing). The stretch row on residual offset (1.5 mV) is missed at slow_hot, slow_cold and fast_cold. The model's residual offset is a Pelgrom estimate of the latch pair, which reads below the offset bench (0.76 mV against 1.65 mV at slow_hot), so its SNDR may read about 0.2 dB high (doc/design_notes.rst). The converter benches do not pass D through the encoder, because a deck that holds d_cosim can run only its transient, and the sine bench runs an AC analysis first.

Among the plan's own targets, these are missed: the 2.0 mV offset margin and the 2 mV memory at slow_cold, the gain of 5 at LCLK at three corners, the 1.6 ns decision margin at the slow corners, the preamp headroom, input tracking at slow_cold, the SIN-width shift, the systematic offset of the drawn slice, the corner crossings recorded in doc/design_review.rst, and the CI time. signoff/pending lists each with its figure, and doc/design_notes.rst has the causes found so far and the attempts.

![Codes on the ramp and the sine at typical](doc/pinzel_codes_typical.png)

The plot is written by pinzel/plot.py from the typical ramp and sine run folders of that `.ci/run` (`make sim` makes the same plot from its own runs).

## Layout

![pz_slice](doc/pz_slice_layout.png)

pz_slice is drawn by layout/pz_slice.py, which places the kit's PCells from a device table and routes them (`make layout` writes build/layout/pz_slice.gds; layout/pz_slice_png.py draws the picture). The slice is 54.0 um by 198.4 um, a column with the input switches and C1 at the top, the two preamps and the latch below, mirrored about its centre line, with common-centroid input and latch pairs and dummies at the ends of every capacitor row. Each timing net crosses the slice beside the first row that uses it, and no two switching nets run side by side. signoff/pz_slice.toml signs the slice off on its own (kind analog) and ends in SIGNOFF PASS: DRC clean, LVS matched, 386 fF of extracted wiring, and its decision row met at three corners. signoff/pinzel.toml simulates the extracted netlist in every bench that holds the slice.

## Set-up

    make sim        # converter at typical on a slow ramp and a sine, plotted; about 90 minutes on 8 cores (the ramp alone took 5344 s in the .ci/run of commit 9bb4d64)
    make test       # the layout, pytest and the sign-off of every configuration in signoff/, as CI runs it; about 93 minutes on 8 cores (5551 s for the whole .ci/run of commit 9bb4d64), most of it the four ramp corners

`make sim` writes build/pinzel_codes.png. The review runs outside CI go through `signoff sim` on review/review.toml, which adds the corner crossings and the review benches to the project's configuration: `make crossings` (each block's shortest bench at the three crossings), `make review` (switches, preamp margins, SIN-width copy) and `make review-dead-bias` (the bias at about half its current, on a patched copy). Their results are kept in doc/design_review.rst. `make layout` writes build/layout/pz_slice.gds, and `make datasheet-plots` draws the datasheet's plots from the last `signoff run signoff/pinzel.toml` into build/datasheet.

The sign-off needs the `signoff` tool on PATH, with ngspice, Icarus Verilog, OpenROAD-flow-scripts under $FLOW_HOME and the IHP SG13G2 PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is listed in signoff/pending.
