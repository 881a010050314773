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

All figures are from the schematic at the typical corner, each from `signoff sim signoff/pinzel.toml BENCH --corner typical` on 2026-12-22.

| Row | Figure | Limit | Bench |
|---|---|---|---|
| offset_residual (24 samples) | 1.76 mV sigma | 2.5 mV | offset |
| offset_without_autozero | 11.4 mV sigma | printed | offset |
| noise_input | 0.52 mV | 1.5 mV | noise |
| decision_time | 0.99 ns | 2.0 ns | decision |
| dnl | 0.19 LSB | 0.5 LSB | ramp |
| inl | 0.30 LSB | 0.5 LSB | ramp |
| missing_codes | 0 | 0 | ramp |
| ramp_code_errors | 0 | 0 | ramp |
| sine_code_errors (input delay 0.287 ns) | 0 | 0 | sine |
| power | 6.22 mW | 12 mW | sine |
| bias_startup | 0.118 us | 1.0 us | startup |
| bias_loop_gain | -6.3 dB | -3 dB | loop |

The other corners, the model, the encoder and the slice layout are not built or run yet; signoff/pending lists them.

## Set-up

    make sim     # converter at typical on a slow ramp and a sine, code streams printed
    make test    # pytest and the whole sign-off, as CI runs it

The sign-off needs the `signoff` tool on PATH, with ngspice and the IHP SG13G2 PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is listed in signoff/pending.
