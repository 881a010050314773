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

The figures below are from one whole sign-off run, `.ci/run` on a fresh clone of commit 03ceccc on 2026-12-24, which took 3818 s and ended in SIGNOFF PASS on signoff/pinzel.toml and SIGNOFF PASS on signoff/pz_slice.toml. Every slice row is judged on the redrawn slice, extracted by Magic (C only), and the converter benches hold fifteen extracted slices. The ladder, pz_kick, the bias and the phase generator are schematics with their estimated wire loads. The sign-off report labels these rows "on the schematic", but the run folders' cells.spice hold the Magic-extracted slice. The sndr rows are the model's, with parameters from block runs at the same corner in the same sign-off, and model_agreement compares the model with the extracted converter. Offset is the sigma of 24 fixed-seed samples at each corner. An empty cell is a corner at which the row is not set.

| Row | typical | slow_hot | slow_cold | fast_cold | Limit |
|---|---|---|---|---|---|
| offset_residual | 1.10 mV | 1.44 mV | 1.88 mV | 1.35 mV | 2.5 mV |
| offset_residual_stretch | 1.10 mV | 1.44 mV | 1.88 mV | 1.35 mV | 1.5 mV, missed at slow_cold |
| offset_systematic (project row) | -0.05 mV | -0.05 mV | -0.05 mV | -0.05 mV | -0.5 to 0.5 mV |
| offset_without_autozero, estimate | 8.0 mV | 6.1 mV | 6.4 mV | 10.4 mV | printed |
| noise_input, estimate | 0.57 mV | 0.67 mV | 0.48 mV | 0.58 mV | 1.5 mV |
| decision_time, at 6.25 mV overdrive | 1.14 ns | 1.76 ns | 1.91 ns | 0.80 ns | 2.0 ns |
| dnl | 0.08 LSB | 0.08 LSB | 0.08 LSB | 0.08 LSB | 0.5 LSB |
| inl | 0.09 LSB | 0.09 LSB | 0.09 LSB | 0.09 LSB | 0.5 LSB |
| missing_codes | 0 | 0 | 0 | 0 | 0 |
| ramp_code_errors | 0 | 0 | 0 | 0 | 0 |
| sine_code_errors | 0 | | | | 0 |
| power | 9.43 mW | | | | 12 mW |
| sndr, model | | 25.53 dB | 25.83 dB | | 23 dB |
| sndr_stretch, model | | 25.53 dB | 25.83 dB | | 24.5 dB |
| model_agreement | 0.107 LSB | | | | 0.2 LSB |
| bias_startup | 0.50 us | 0.63 us | 0.65 us | 0.37 us | 1.0 us |
| bias_loop_gain | -6.3 dB | -6.2 dB | -6.3 dB | -6.3 dB | -3 dB |
| logic_mismatches | 0 | | | | 0 |
| logic_reset_unknowns | 0 | | | | 0 |
| flow_violations | 0 | | | | 0 |
| flow_setup_slack | 0.333 ns | | | | 0 ns or more |
| flow_hold_slack | 0.142 ns | | | | 0 ns or more |
| overrange_code_errors (project row) | 0 | 0 | 0 | 0 | 0 |
| ladder_kick (project row) | 0.033 LSB | 0.007 LSB | 0.031 LSB | 0.042 LSB | 0.1 LSB |

The logic and flow rows have no process corner; the flow times its slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate in one run and the row holds the worse of the two. DNL and INL are limited by the ramp's resolution. The ramp moves 1/8 LSB a conversion, so it reads each transition level only to 0.125 LSB, and an ideal quantiser with the converter's own step (about 23.6 mV, the references' 25 ohm feeds taking 5.9% of full scale) reads about 0.075 LSB of DNL and up to 0.11 LSB of INL by the same method. The figures above are of that order, and they stand until the agree bench's levels, found to 1/16 LSB, give DNL and INL of their own.

The decision bench holds three slices, at thresholds 0 and +/-175 mV, each tested at +/-6.25 mV after previous inputs of +/-200 and +/-300 mV and after a baseline cycle at its own threshold; every case is right at every corner. Memory on the worst slice is 3.04, 1.03, 6.55 and 2.59 mV (each case less the baseline, over the gain). On the slice with the least gain the bench also prints the gain at LCLK (4.18, 4.11, 6.01 and 2.93), the three coupling dividers (0.76, 0.60 and 0.77 at typical), each preamp's settled gain with LCLK held low (4.3 and 4.4 at typical, 3.4 and 3.5 at slow_hot) and each stage's settled fraction at LCLK (0.86 and 0.72 at typical, 0.77 and 0.56 at fast_cold). Without mismatch the slice's threshold sits within 0.1 mV of its tap at every corner (offset_systematic), and the means of the 24 residual-offset samples are -0.15, -0.19, -0.10 and -0.25 mV. The sine run sampled its ideal quantiser at S3's release less the tracking path's group delay from an AC run; a time-domain check on the first drawing put the effective instant nearer 0.38 ns before the release, and signoff/pending lists the difference.

Every binding row of the specification is built and met, and the six planted faults are caught: S3's gate from PH2 (decision_time), the open start-up drain (bias_startup), the 500 ohm central ladder segment (sndr), dropped bubble correction (logic_mismatches) and the latch pair row drawn unswapped (offset_systematic) in signoff/pinzel.toml, and C2 cross-wired in the drawing (lvs) in signoff/pz_slice.toml. The stretch row on residual offset (1.5 mV) is missed at slow_cold. The model's residual offset is a Pelgrom estimate of the latch pair, which reads below the offset bench, so its SNDR may read a little high (doc/design_notes.rst). The converter benches do not pass D through the encoder; each D is loaded by the two devices on the kit flip-flop's D pin.

Among the plan's own targets, these are missed: memory of 2 mV on the worst slice, the gain of 5 at LCLK at three corners, the 1.6 ns decision margin at 6.25 mV overdrive, the preamp headroom, input tracking at slow_cold, the SIN-width shift, the corner crossings recorded in doc/design_review.rst (run on the first drawing), the sine reference's delay, and the CI time. signoff/pending lists each with its figure, and doc/design_notes.rst has the causes found so far and the attempts.

![Codes on the ramp and the sine at typical](doc/pinzel_codes_typical.png)

The plot is written by pinzel/plot.py from the typical ramp and sine run folders of the `.ci/run` of commit a1f5f07, on the first drawing (`make sim` makes the same plot from its own runs); it was not redrawn from the run above.

## Layout

![pz_slice](doc/pz_slice_layout.png)

pz_slice is drawn by layout/pz_slice.py, a short gdstk script (`make layout` writes build/layout/pz_slice.gds; layout/pz_slice_png.py draws the picture). It reads the devices and their sizes from cells/*.spice, places the kit's PCells row by row from the input edge (the input switches and C1, at the bottom of the picture) to the output edge (the latch and SR stage), and keeps no other copy of the netlist and no router: each row lists its left half by hand, the right half holds each device's mirror partner with P and N swapped, and each channel has a hand-ordered list of tracks. The input pairs and the latch pair are split in four and drawn `tail A B B A | B A A B tail` with dummy gates at the row ends, and every capacitor pair has a dummy on each side. A differential pair that both halves need crosses over on the centre line between supply or empty tracks; LCLK runs on the centre line, the reset trunks beside it, the bias trunks along the edges, and each bus net crosses the slice once so that fifteen slices abut on their VSS and VDD rails. The slice is 58.0 um by 193.8 um (11,241 um2) with 543 fF of extracted wiring and 150 transistor instances once extracted. signoff/pz_slice.toml signs it off on its own (kind analog) and ends in SIGNOFF PASS: DRC clean, LVS matched, its decision row met at three corners, and C2 cross-wired in the drawing caught by LVS. signoff/pinzel.toml simulates the extracted netlist in every bench that holds the slice.

## Set-up

    make sim        # converter at typical on a slow ramp and a sine, plotted; about 60 minutes on 8 cores (the typical ramp took 3480 s and the sine 1950 s in the .ci/run of commit a1f5f07)
    make test       # the layout, pytest and the sign-off of every configuration in signoff/, side by side, as CI runs it; about 70 minutes on 8 cores (3818 s for the whole .ci/run of commit 03ceccc), most of it the four ramp corners

`make sim` writes build/pinzel_codes.png. The review runs outside CI go through `signoff sim` on review/review.toml, which adds the corner crossings and the review benches to the project's configuration: `make crossings` (each block's shortest bench at the three crossings), `make review` (switches, preamp margins, SIN-width copy) and `make review-dead-bias` (the bias at about half its current, on a patched copy). Their results are kept in doc/design_review.rst. `make layout` writes build/layout/pz_slice.gds, and `make datasheet-plots` draws the datasheet's plots from the last `signoff run signoff/pinzel.toml` into build/datasheet.

The sign-off needs the `signoff` tool on PATH, with ngspice, Icarus Verilog, OpenROAD-flow-scripts under $FLOW_HOME and the IHP SG13G2 PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is listed in signoff/pending.
