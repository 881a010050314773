Pinzel
======

Pinzel is a 4-bit, 250 MS/s flash analog-to-digital converter for the receive equalizer of an optical link. It is built from IHP SG13G2 sg13_lv devices on a 1.2 V supply and converts a 400 mVpp differential input in 25 mV steps. Each of its fifteen comparators stores the offset of its two preamplifiers on series cap_cmim coupling capacitors in every cycle (cascaded autozero), so small input pairs give a residual offset under a tenth of an LSB at every corner. A registered thermometer-to-binary encoder with bubble correction, in synthesisable SystemVerilog on sg13g2_stdcell, turns the fifteen decisions into a 4-bit code.

Operation
---------

An rppd ladder of sixteen 50 ohm segments between REFP and REFN gives fifteen taps. Comparator j takes the tap pair TAP(j) and TAP(16 - j), so its threshold is (j - 8) x 25 mV of differential input, from -175 mV to +175 mV.

Every conversion takes one 4 ns period of two non-overlapping phases. While PH1 is high, the bottom plates of each comparator's input capacitors C1 track INP and INN through the NMOS switches SIN, and the PMOS switches S1, S2 and S3 hold the inputs of both preamplifiers and of the latch at their reset levels. Each preamplifier's output offset settles onto the next coupling capacitor (C2, C3). When PH1 falls, S1, S2 and S3 open in that order and then SIN, so the input is sampled when S3 opens. SREF then connects the bottom plates of C1 to the comparator's tap pair, and each preamplifier amplifies (input - threshold) with its stored offset removed. A latch clock (LCLK), an RC copy of SREF, fires the StrongARM latch once the chain has its gain, and a NAND SR stage holds the decision D until the next one. The encoder registers D1 to D15 at the following PH1 fall.

One bias generator (a constant-gm beta multiplier with start-up) feeds the tail and bleed currents and the two reset levels of every comparator. One phase generator makes the switch and latch clocks of all fifteen comparators from PH1 and PH2, and a small kick-compensation block (pz_kick) pushes each tap back by the charge that the C1 plates draw from it when SREF closes.

Block diagram
-------------

::

    INP,INN ──┬──────────────┬─── ... ───┐              PH1,PH2
              │              │           │                  │
           ┌──┴───┐       ┌──┴───┐    ┌──┴───┐              │
    REFP ──┤ tap  │ RP/RN │slice │    │slice │ ... x15 ─────┘
           │ pair ├──────►│  1   │    │  15  │
           │ from │       └──┬───┘    └──┬───┘
    REFN ──┤ladder│          D1   ...    D15 ──► pz_encoder ──► Q[3:0]
           └──────┘
              pz_bias ── VBN, VBP, VCMI, VCML ──► every slice
    PH1,PH2 ─► pz_phases ── S1B S2B S3B SIN SREF RST LCLK ──► every slice
    SREF ─► pz_kick ──► ladder taps

    slice: SIN/SREF ─► C1 ─► preamp 1 ─► C2 ─► preamp 2 ─► C3 ─► StrongARM ─► SR ─► D
                       S1 (to VCMI)      S2 (to VCMI)      S3 (to VCML)   LCLK

Pins
----

.. list-table:: pz_adc (cells/pz_adc.spice)
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V
   * - INP, INN
     - analog input
     - differential input, common mode 0.25 V, each pin 0.15 to 0.35 V
   * - REFP, REFN
     - analog input
     - ladder references, 0.35 V and 0.15 V; the ladder draws about 250 uA
   * - PH1, PH2
     - clock input
     - non-overlapping phases, 4 ns period, each about 1.8 ns high; PH1 high is the tracking and autozero phase
   * - D1 to D15
     - digital output
     - decision of comparator j, high when INP - INN is above (j - 8) x 25 mV; valid 2.0 ns after PH2 rise for 6.25 mV or more of overdrive, later for an input nearer its threshold, and held until the next decision

.. list-table:: pz_encoder (rtl/pz_encoder.sv)
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - CLK
     - input
     - register clock, rising at PH1 fall
   * - RST_N
     - input
     - asynchronous reset, active low; clears both register stages
   * - D[15:1]
     - input
     - decisions D1 to D15 of pz_adc
   * - Q[3:0]
     - output
     - binary code 0 to 15, two CLK edges after the decisions it encodes

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 105 C
   * - Sample rate
     - 250 MS/s (4 ns period)
   * - Full scale
     - 400 mVpp differential (LSB 25 mV), set by REFP - REFN = 200 mV
   * - Input common mode
     - 0.25 V

The sign-off corners are typical (tt, 1.20 V, 27 C), slow_hot (ss, 1.08 V, 105 C), slow_cold (ss, 1.08 V, 0 C) and fast_cold (ff, 1.32 V, 0 C), with rppd and MIM at wcs on the slow corners and at bcs on the fast one.

Characteristics
---------------

The figures below come from one whole sign-off, ``.ci/run`` on a fresh clone of commit a969808 on 2026-12-23, which ended in SIGNOFF PASS on both configurations. A second ``.ci/run``, on commit 9bb4d64 with the same benches and cells, printed the same figures. Rows marked extracted were simulated with the drawn comparator slice extracted by Magic (capacitance only), in every slice of the converter where the bench holds fifteen; the ladder, pz_kick, the bias and the phase generator are schematics with estimated wire loads. The sign-off report labels these rows "on the schematic", but the run folders hold the extracted slice. Rows marked model come from the behavioural model, whose parameters were taken from block runs at the same corner in the same sign-off, the extracted slice among them. The residual offset is the sigma of 24 fixed-seed mismatch samples of one slice at each corner, and the offset without autozero is an estimate from the same samples, from the offsets stored on C2 and C3 and the stage gains at LCLK. Noise is an estimate from .noise and the kT/C of the coupling capacitors, because ngspice has no periodic noise analysis.

A later sign-off, ``.ci/run`` on a fresh clone of commit 03ceccc on 2026-12-24, ran on the redrawn comparator slice (see Layout in README.md) and holds three comparators in its decision bench, at thresholds 0 and +/-175 mV; its memory and gain figures are those of the worst of the three. Every row is met there. Its residual offsets are 1.10, 1.44, 1.88 and 1.35 mV, each corner's 24 samples have a mean within 0.25 mV of zero, and a slice without mismatch decides within 0.1 mV of its tap at every corner. Its decision time at 6.25 mV of overdrive is 1.14, 1.76, 1.91 and 0.80 ns and its SNDR 25.53 and 25.83 dB. Its other rows differ from the figures below by at most 0.05 LSB in DNL and INL and 0.2 mW in power (README.md holds that run's table).

.. list-table::
   :header-rows: 1

   * - Quantity
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
     - Limit
     - Source
   * - Residual offset, sigma
     - 1.15 mV
     - 1.65 mV
     - 2.11 mV
     - 1.52 mV
     - 2.5 mV (stretch 1.5 mV)
     - extracted
   * - Offset without autozero, sigma, estimate
     - 12.4 mV
     - 8.8 mV
     - 9.4 mV
     - 16.6 mV
     - printed
     - extracted
   * - Input-referred noise, estimate
     - 0.57 mV
     - 0.69 mV
     - 0.49 mV
     - 0.58 mV
     - 1.5 mV
     - extracted
   * - Decision at 6.25 mV overdrive, from PH2 rise
     - 1.07 ns
     - 1.69 ns
     - 1.70 ns
     - 0.78 ns
     - 2.0 ns
     - extracted
   * - DNL, 128-conversion ramp
     - 0.07 LSB
     - 0.08 LSB
     - 0.07 LSB
     - 0.08 LSB
     - 0.5 LSB
     - extracted
   * - INL, 128-conversion ramp
     - 0.13 LSB
     - 0.11 LSB
     - 0.07 LSB
     - 0.09 LSB
     - 0.5 LSB
     - extracted
   * - Missing codes
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Ramp conversions more than one code off
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Sine conversions more than one code off, 60 MHz
     - 0
     -
     -
     -
     - 0
     - extracted
   * - Power at 250 MS/s, 60 MHz sine
     - 9.23 mW
     -
     -
     -
     - 12 mW
     - extracted
   * - SNDR, 60 MHz at 250 MS/s
     -
     - 25.43 dB
     - 25.76 dB
     -
     - 23 dB (stretch 24.5 dB)
     - model
   * - Model transition levels against transistors, worst
     - 0.098 LSB
     -
     -
     -
     - 0.2 LSB
     - model and extracted
   * - Overrange conversions wrong, a quarter LSB past thresholds 1, 8 and 15 after 1.5 x full scale
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Tap pair error at LCLK
     - 0.038 LSB
     - 0.008 LSB
     - 0.034 LSB
     - 0.048 LSB
     - 0.1 LSB
     - extracted
   * - Bias start-up, after 10 ns and 100 us supply ramps
     - 0.50 us
     - 0.63 us
     - 0.65 us
     - 0.37 us
     - 1.0 us
     - schematic
   * - Bias loop gain, peak
     - -6.3 dB
     - -6.2 dB
     - -6.3 dB
     - -6.3 dB
     - -3 dB
     - schematic

The sine and power rows are held at typical, the SNDR rows at the two slow corners and the agreement at typical, as the specification sets them. The decision bench also printed the gain from the input to the latch input at LCLK (4.46, 4.20, 6.64 and 3.02) and the memory of a 1.5 x full-scale previous input (1.12, 0.21, 2.23 and 0.81 mV), in the order of the table. The residual offsets of that first drawing had means of 3.2, 3.3, 1.8 and 5.2 mV, a systematic offset from its unequal couplings that moved all fifteen thresholds together; the redrawn slice of the later sign-off has none (above).

The encoder's rows hold without a process corner: its self-checking testbench found 0 mismatches in 2,256 compared patterns, the reset test found 0 unknown output bits, and the routed block has 0 DRC violations with 0.333 ns of setup slack and 0.142 ns of hold slack (see Encoder).

The first drawn slice was 54.0 um by 198.4 um (10,712 um2). The redrawn slice of the later sign-off is 58.0 um by 193.8 um (11,241 um2) and passes DRC and LVS in signoff/pz_slice.toml, which ended in SIGNOFF PASS in that run.

Curves
------

Every plot below was made by pinzel/datasheet_plots.py from the run folders of the sign-off above (``make datasheet-plots`` makes them again from the last ``signoff run``), except the layout, which layout/pz_slice_png.py draws from the GDS that layout/pz_slice.py writes.

.. figure:: pinzel_ramp_typical.png

   Codes of the 128-conversion ramp at typical beside the ideal quantiser, and DNL and INL per code. The ramp moves 1/8 LSB a conversion, so its levels are read to 0.125 LSB.

.. figure:: pinzel_offset.png

   Residual offset of the 24 mismatch samples at each corner, with the estimate without autozero of the same samples.

.. figure:: pinzel_model_spectrum.png

   Output spectrum of the model at slow_cold, 4096 samples of a 60 MHz sine at 250 MS/s.

.. figure:: pz_slice_layout.png

   The redrawn comparator slice, input switches and C1 at the bottom, the latch and SR stage at the top, mirrored about its centre line with P and N swapped.

Behavioural model
-----------------

model/pinzel_model.py converts a coherent sine of 983 cycles in 4096 samples at 250 MS/s (59.998 MHz) and takes SNDR from its output spectrum. The sine's amplitude is 7.5 of the converter's own threshold steps, so the gain error of the ladder does not clip it. Each comparator compares the sampled input with a threshold built from the following terms, each taken from a simulation of its block at the corner by the model bench (model/blocks.py).

.. list-table::
   :header-rows: 1

   * - Term
     - Source
     - slow_hot
     - slow_cold
   * - Ladder thresholds V(TAP j) - V(TAP 16 - j), static
     - operating point of the whole converter
     - step 23.65 mV (gain error -5.4%)
     - step 23.64 mV (gain error -5.4%)
   * - Kick left at LCLK, worst tap pair
     - third conversion of the whole converter
     - 0.003 LSB
     - 0.031 LSB
   * - Injection and couplings, the threshold of a slice without mismatch
     - offset bench's search on one extracted slice
     - 2.88 mV
     - 1.61 mV
   * - Residual offset sigma, estimate
     - the latch pair's Pelgrom estimate with the kit's coefficient, over the gain at LCLK
     - 0.76 mV
     - 0.48 mV
   * - Memory, input-referred residue of a previous input 200 mV above the threshold
     - decision bench
     - 0.17 mV
     - -1.35 mV
   * - Input noise
     - noise bench
     - 0.69 mV
     - 0.49 mV
   * - Sampling, gain of the input network at 60 MHz
     - AC run of the whole converter while it tracks
     - 0.995
     - 0.993
   * - Metastability: regeneration time constant, time from LCLK to the register edge
     - decision bench
     - 75.9 ps, 2.76 ns
     - 88.7 ps, 2.74 ns

.. list-table::
   :header-rows: 1

   * - SNDR and the loss of each term alone
     - slow_hot
     - slow_cold
   * - ideal quantiser
     - 25.77 dB
     - 25.77 dB
   * - ladder
     - 0.00 dB
     - 0.00 dB
   * - kick
     - -0.01 dB
     - -0.08 dB
   * - injection
     - 0.10 dB
     - 0.03 dB
   * - residual offset
     - 0.09 dB
     - 0.05 dB
   * - memory
     - 0.02 dB
     - -0.12 dB
   * - noise
     - 0.04 dB
     - 0.02 dB
   * - sampling
     - 0.12 dB
     - 0.16 dB
   * - metastability
     - 0.00 dB
     - 0.00 dB
   * - all terms
     - 25.43 dB
     - 25.76 dB

A negative loss means that term alone happened to move the quantisation error of this 4-bit record in its favour. The chance that some comparator is still undecided at the register edge is about 1e-15 a conversion at slow_hot. The residual offset estimate leaves out the latch's other devices and the slice's injection mismatch, so it reads below the offset bench (0.76 mV against 1.65 mV at slow_hot). With the measured sigma in its place the model gives 25.25 dB at slow_hot, still above the 24.5 dB stretch row.

The agree bench finds each of the converter's fifteen transition levels at typical by a successive approximation of its own on the whole converter (from +/-1 LSB around its nominal level to a bracket of 1/16 LSB), and compares them with the model's levels, taken from the ladder, kick and injection runs at the same corner. The worst gap was 0.098 LSB (2.4 mV at comparator 4), against 0.2 LSB.

Encoder
-------

rtl/pz_encoder.sv registers D1 to D15 on the rising edge of CLK, corrects bubbles, counts the ones and registers the 4-bit code, so Q follows the decisions by two CLK edges. RST_N clears both register stages asynchronously. Each corrected bit is the majority of the registered bit and its two neighbours, with a 1 below D1 and a 0 above D15. A single wrong bit two or more places from the transition is outvoted, and a wrong bit next to the transition gives the code of the neighbouring clean thermometer, so the code is at most one LSB off.

The testbench (benches/logic) compares the encoder with a reference of the same function written apart from the RTL, on all 16 clean codes, all 240 single-bit bubbles and 2,000 seeded random patterns, and a reset test counts X and Z bits on Q during and after reset. With bubble correction removed (tests/faults/encoder_no_bubble.patch) the testbench finds mismatches, as the sign-off's fault check confirmed.

flow/run.py takes the encoder through the stock ihp-sg13g2 OpenROAD flow at a 4 ns clock, timed at the slow and fast Liberty corners with a 5% derate. At 6.25 mV or more of overdrive the decisions arrive 2.2 ns after CLK at the latest (2.0 ns after PH2 rise, which follows CLK by 0.2 ns). A decision nearer its threshold arrives later.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow (1.08 V, 125 C)
     - fast (1.32 V, -40 C)
   * - Setup slack
     - 0.333 ns
     - 1.461 ns
   * - Hold slack
     - 0.438 ns
     - 0.142 ns
   * - Routing DRC violations
     - 0
     - 0

The block holds 249 standard cells besides fill on a die of 136.3 um by 139.9 um, most of it the power ring's minimum core.

Integration notes
-----------------

The reference drivers must hold REFP and REFN at 0.35 V and 0.15 V while the ladder draws about 250 uA. Their source impedance sets the gain. With the 25 ohm feeds of the benches, 50 of 850 ohm lie outside the taps, so full scale is about 5.9% narrower than REFP - REFN implies, and the model reports this as a gain error. A lower impedance narrows it in proportion. When SREF closes, the C1 plates of each tap pair draw a fixed charge that depends only on the input common mode; pz_kick returns it, so the drivers see a short, repeating pulse at the clock rate and need no settling of their own within the cycle.

The input source drives the C1 pairs of all fifteen comparators at once during PH1. The benches use 50 ohm in each leg, and the tracking time constant with that source is about 0.36 ns at slow_cold (0.30 ns aimed), so a larger source impedance leaves a residue of the previous input. The input common mode must stay at 0.25 V, with each pin between 0.15 V and 0.35 V, because SIN and SREF are NMOS switches.

PH1 and PH2 must not overlap, and each must be high for about 1.8 ns of the 4 ns period. The benches drive them through kit inverters (sg13g2_inv_4) with real edges. The phase generator inside pz_adc makes every switch and latch clock from them, so no other clock is needed by the analog part. The encoder's CLK must rise at PH1 fall, when D1 to D15 of the previous conversion are held by their SR stages.

The supply is 1.2 V (1.08 to 1.32 V). The converter draws 9.23 mW at 250 MS/s at typical, most of it in the fifteen comparators' preamplifiers and in the phase generator's drivers. Each D output is loaded in the benches by one kit flip-flop input.
