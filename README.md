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

The figures below are from one whole sign-off run, `.ci/run` on a fresh clone of commit a8e9fd2 on 2026-12-22, on the schematic. Offset is the sigma of 24 fixed-seed samples at each corner. A dash means the run printed no figure, and the reason is in signoff/pending.

| Row | typical | slow_hot | slow_cold | fast_cold | Limit |
|---|---|---|---|---|---|
| offset_residual | 1.76 mV | 2.40 mV | 2.23 mV | 1.96 mV | 2.5 mV |
| offset_without_autozero | 11.4 mV | 21.1 mV | 31.5 mV | 11.9 mV | printed |
| noise_input | 0.52 mV | 3.01 mV | 0.40 mV | 0.56 mV | 1.5 mV |
| decision_time | 0.99 ns | 1.44 ns | - (4 wrong decisions) | 0.73 ns | 2.0 ns |
| dnl | 0.19 LSB | 0.17 LSB | 0.17 LSB | 0.21 LSB | 0.5 LSB |
| inl | 0.30 LSB | 0.24 LSB | 0.37 LSB | 0.43 LSB | 0.5 LSB |
| missing_codes | 0 | 0 | 0 | 0 | 0 |
| ramp_code_errors | 0 | 0 | 0 | 0 | 0 |
| sine_code_errors | 0 | | | | 0 |
| power | 6.21 mW | | | | 12 mW |
| bias_startup | 0.118 us | 0.224 us | 0.165 us | 0.071 us | 1.0 us |
| bias_loop_gain | -6.3 dB | -6.2 dB | -6.3 dB | -6.3 dB | -3 dB |

The sine run printed an input delay of 0.287 ns, taken from an AC run of the input network and used to delay the ideal quantiser's input. The sine and power rows are set at typical only. The review runs of doc/design_review.rst and the design notes of doc/design_notes.rst record what is still open at the slow corners. The behavioural model, the encoder and the slice layout are not built yet, and signoff/pending lists them.

![Codes on the ramp and the sine at typical](doc/pinzel_codes_typical.png)

The plot is written by pinzel/plot.py, which `make sim` runs after its two simulations. The committed copy comes from `make sim` on a fresh clone of commit a8e9fd2.

## Set-up

    make sim     # converter at typical on a slow ramp and a sine, code streams printed and plotted
    make test    # pytest and the whole sign-off, as CI runs it

`make sim` writes build/pinzel_codes.png. The review runs outside CI are `make review` (switches, preamp margins, SIN-width copy) and `make review-dead-bias` (the bias at about half its current, on a patched copy); their results are kept in doc/design_review.rst.

The sign-off needs the `signoff` tool on PATH, with ngspice and the IHP SG13G2 PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is listed in signoff/pending.
