Design review
=============

The plan was reviewed before design work, and again after the first whole converter ran. The tables keep each finding with the run that covers it and that run's result, failures included. The first table's runs were made on the schematic on 2026-12-22, on the first cut. The runs are named as follows.

.. list-table::
   :header-rows: 1

   * - Name in the table
     - Command
   * - whole run
     - ``.ci/run`` on a fresh clone of commit a8e9fd2, all four corners
   * - first whole run
     - ``signoff run signoff/pinzel.toml`` on commit ec8f1bf, all four corners
   * - switch sweep
     - ``make review-switches`` (typical, slow_cold, slow_hot)
   * - preamp margins
     - ``make review-preamp`` (typical, slow_cold, slow_hot, and slow_hot with rppd bcs)
   * - SIN-width copy
     - ``make review-sin-width`` (typical, slow_cold, nominal devices)
   * - patched copies
     - each planted fault patch applied to a copy of the tree and its bench run once with ``signoff sim`` (S3 from PH2: decision at typical; open start-up drain: startup at typical and slow_cold)
   * - halved bias
     - ``make review-dead-bias``, the bias resistor twice its length on a copy of the tree

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - Mid-supply switches nearly off at slow_cold
     - blocks offset, decision and ramp rows
     - input and ladder at 0.25 V with NMOS SIN and SREF, PMOS S1, S2, S3 to reset levels of 0.75 V or more
     - switch sweep. Every switch keeps at least 0.135 V of overdrive at slow_cold (S2 lowest), and VCML is 0.80 V or more. The input tracking time constant (SIN plus S1, with C1) is 0.20 ns at typical and 0.24 ns at slow_hot but 0.35 ns at slow_cold, over the 0.3 ns aim. Open.
   * - Preamp stack out of saturation at 1.08 V
     - blocks slice rows at the slow corners
     - PMOS bleeds carry 40 of 60 uA beside the diode loads
     - preamp margins. The loads and bleeds keep 360 mV or more. The input pair keeps 35 mV at slow_hot and 6 mV at slow_hot with rppd bcs, and the tail 25 mV at both slow corners, against 50 mV. Stage gain is 3.13 at typical, 3.42 at slow_cold, 2.90 at slow_hot. In the whole run the slice gain to the latch input was 5.40 at typical, 12.9 at slow_cold, 3.84 at fast_cold and 0.46 at slow_hot, where noise_input reads 3.01 mV. Open.
   * - Bottom-plate node became the sampling capacitor
     - costs INL and noise margin
     - release order S1, S2, S3, SIN, then SREF gated by SIN
     - held-state noise 0.19 mV at typical in the whole run. SIN-width copy: with SIN twice as wide, slices 1 and 15 move by 2.79 mV (0.11 LSB) at typical and 4.34 mV (0.17 LSB) at slow_cold, against 0.05 LSB. A single transient of slice 15 at typical, not kept as a target, showed the SIN charge still present on the latch input at LCLK (5 mV, 25 mV in the copy), and S1 and S2 opening within 16 ps of each other rather than one delay apart. Open.
   * - Planted faults could not fail
     - blocks the faults check
     - S3 gate from PH2 and start-up drain open, as [[fault]] entries
     - patched copies. S3 from PH2 gave 4 wrong decisions and no figure at typical. The open start-up drain gave 1.11 us at typical and no figure at slow_cold. In the whole run the start-up fault was caught, while the S3 fault could not be judged because decision_time fails at slow_cold without it (listed in signoff/pending).
   * - Preamp memory after a full-scale input
     - risks decision_time
     - RST pulse at the start of PH1, decision bench with both previous signs at 200 and 300 mV
     - whole run. No wrong decision at typical (0.99 ns), slow_hot (1.44 ns) or fast_cold (0.73 ns). At slow_cold the four same-sign cases were decided wrongly, so there is no figure. The cause and two trials are in the design notes. Open.
   * - Dead bias passes both bias rows
     - two rows pass on a broken circuit
     - both benches print no figure unless the reference current is within 25% of design; settling is timed into 2% of design
     - halved bias. With the bias resistor twice its length the reference current is 5.03 uA at typical, and neither the loop bench nor the start-up bench prints a figure. A zero-current .nodeset on a copy of the loop bench, tried once with the start-up drain open, still found the running state (10.72 uA), so the halved current stands in for that case.
   * - Sine reference not delayed
     - false fail or hidden fault
     - delay from an AC run of the input network, printed
     - whole run. The sine bench printed 0.287 ns and 0 code errors at typical.
   * - Polarity not fixed
     - blocks ramp and sine rows if wrong
     - cell signs fixed, TAP1 next to REFN
     - the decision bench checks the sign of D against the input. In the whole run the ramp showed all 16 codes in order, with no code error, at all four corners. In the first whole run the ramp's post stopped at slow_hot and slow_cold on a decision still changing at the old read instant (3.9 ns into the conversion); the design notes keep that case.
   * - Ramp reads levels to 0.125 LSB
     - false fail on model agreement
     - agree bench refines levels by bisection
     - ``.ci/run`` on a fresh clone of commit a969808: the agree bench finds each of the fifteen levels on the whole converter at typical by a search of its own, from +/-1 LSB to a bracket of 1/16 LSB, and the worst gap to the model is 0.098 LSB against 0.2 LSB.
   * - CI time
     - over the 30-minute aim
     - faults aimed at short rows
     - whole run. The spec check took 3209 s on 8 cores. The longest runs were a ramp (2496 s, four corners), the sine (1082 s) and an offset sample (74 s, 96 samples). The fault runs took 22 s. CI prints the time of every bench after the sign-off.
   * - decision_time timed at the StrongARM outputs while D settles later after an opposite previous decision
     - a late D could pass the row
     - for an opposite previous decision the bench times the last crossing of D itself
     - whole run, figures as in the memory row above.

Second round
------------

The first whole converter was read as a review would read it, and then the revised plan was read by a reviewer who had no part in it. Findings 11 to 24 and their fixes are below. Unless a row says otherwise, its figures are from the whole run of this round, ``.ci/run`` on a fresh clone of commit 07edc69 on 2026-12-23, on the schematic with its estimated wire loads, at typical, slow_hot, slow_cold and fast_cold in that order. The offset figures are sigmas of 24 fixed-seed samples.

.. list-table::
   :header-rows: 1

   * - Finding
     - Fix
     - Test or run, and result
   * - 11, 21, 22: memory of a full-scale previous input; shared input source; output short with no overdrive
     - one phase generator with drivers for fifteen slices; input switches 8 um and S1 12 um; the short replaced by reset load fingers, with the bleeds switched off by RST so the loads carry the whole branch current; single-slice benches drive the slice through 750 ohm a side
     - decision bench: every case decided correctly at every corner, memory 0.32, 0.38, 2.94 and 0.85 mV (2 mV budget missed at slow_cold). Overrange bench: 2, 0, 2 and 4 wrong conversions, listed in signoff/pending. Open
   * - 12: ladder kick left at LCLK
     - ladder segments of 50 ohm (rppd 10 um wide), 800 ohm in all
     - overrange bench prints the worst tap error at LCLK. Before the change 0.169 LSB at typical; with 50 ohm segments 0.060, 0.016, 0.043 and 0.089 LSB, under 0.1 LSB at every corner
   * - 13, 23: gain at LCLK and latch offset
     - preamp at 160 uA with 64 uA bleeds; latch input pair 6 um / 0.5 um and cross-coupled pairs 4 um / 0.4 um and 1.5 um / 0.3 um; LCLK timed from SREF
     - decision bench gain at LCLK 6.1, 5.1, 9.0 and 4.4 (5 missed at fast_cold). Latch offset 5.3 mV sigma at slow_hot from a scratch ramp deck of the latch alone with 12 seeds, not kept in the project. Residual offset 0.94, 1.40, 1.88 and 1.32 mV, within the 2.0 mV margin at every corner
   * - 14: noise bench
     - floating nodes held at their transient level, no figure unless each is within 5 mV; held term with S1 and S2 open; latch term
     - noise bench 0.55, 0.69, 0.48 and 0.56 mV, within the 1.0 mV margin; held nodes within 0.8 mV of their transient level
   * - 15: start-up timed on one output
     - every bias output timed into 2% of its design value; VCMI and VCML replicas at 60 uA
     - startup bench 0.51, 0.64, 0.67 and 0.39 us
   * - 16: an empty crossing search passed
     - an empty search is a wrong decision (benches/decision.ctl at the time, now pinzel/decision.py)
     - tests/test_bench_control.py on a toy deck at the time; now tests/test_decision.py: a latch that never resolves, or a decision that turns back, prints no t_decide_ns
   * - 17: release steps and SREF late; SIN charge on the latch input
     - one shared generator; SREF is the NAND of PH2 and not SIN, 0.04 to 0.08 ns after SIN opens; LCLK is an RC copy of SREF
     - SIN-width copy (``make review-sin-width``): 0.20 LSB at typical against 0.05 LSB; slow_cold did not complete. Open
   * - 18, 24: offset bench with a settled autozero and no previous decision
     - one transient a sample; a successive approximation in the deck (benches/sar.ctl) moves the input from the slice's own decisions, read from D in the next conversion; gains at LCLK; offset without autozero estimated from C2 and C3
     - offset bench, about 23 s a sample. Offset without autozero, estimate, 10.2, 7.4, 8.0 and 13.0 mV. tests/test_bench_control.py on tests/cases/sar_toy.sp
   * - 19: sine reference sampled at a fixed instant
     - the instant is measured from S3's release in the deck
     - sine bench: sampling instant 2.174 ns after the cycle start, spread 0.24 ps, input delay 0.235 ns, 0 code errors at typical. The bench's first run, on earlier cells, gave 11
   * - 20: CI time
     - shared phase generator (about 1,000 devices in the converter); bench times printed
     - whole run: 3095 s for all of ``.ci/run`` on 8 cores, over the 45-minute aim. The longest runs were a ramp (2655 s, about 1,000 devices, its time spent in device evaluation), the sine (1252 s) and the overrange bench (602 s); 96 offset samples took 2781 s in all. Open

Drawn slice
-----------

With the drawn slice in the converter, every slice row is judged on its extraction (Magic, C only). The layout, the latch, the phase generator's drivers and the S2 and S3 switches were changed for it, as doc/design_notes.rst records. Unless a row says otherwise, the figures are from the whole run of ``.ci/run`` on a fresh clone of commit cfeacce on 2026-12-23, at typical, slow_hot, slow_cold and fast_cold in that order, with 24 offset samples a corner.

.. list-table::
   :header-rows: 1

   * - Finding
     - Test or run, and result on the extracted slice
   * - 11, 21, 22: memory
     - decision bench: every case right, 1.07, 1.69, 1.70 and 0.78 ns; memory 1.12, 0.21, 2.23 and 0.81 mV (2 mV missed at slow_cold). Overrange bench: 3, 2, 3 and 3 wrong conversions, and 0 at every corner once pz_kick was added (``.ci/run`` on commit 067131e)
   * - 12: ladder kick
     - overrange bench: 0.054, 0.019, 0.044 and 0.072 LSB at LCLK, under 0.1 LSB. The part of the kick that the preamps still held at LCLK moved the outer thresholds 3 to 10 mV inward; with pz_kick (``.ci/run`` on commit 067131e) the tap error is 0.038, 0.008, 0.034 and 0.048 LSB, the overrange bench reads every conversion right, the ramp has no code errors at any corner and the sine none at typical
   * - 13, 23: gain at LCLK and latch offset
     - gain 4.46, 4.20, 6.64 and 3.02 (5 missed at three corners). Residual offset 1.15, 1.65, 2.11 and 1.52 mV (2.0 mV margin missed at slow_cold), with means of 3.2, 3.3, 1.8 and 5.2 mV from the layout. The resized latch's own offset was not measured. Open
   * - 14: noise
     - noise bench, with the latch term from a third slice: 0.57, 0.69, 0.49 and 0.58 mV
   * - 15: start-up
     - startup bench 0.50, 0.63, 0.65 and 0.37 us; loop bench -6.3, -6.2, -6.3 and -6.3 dB
   * - 17: phases
     - the S3 fault (gate from PH2) fails decision_time at every corner of the whole run, as it must
   * - 20: CI time
     - whole run: 4196 s for all of ``.ci/run`` on 8 cores, and 4317 s on commit 067131e, over the 45-minute aim. The longest run was a ramp corner (3588 s, 3743 s on 067131e, with fifteen extracted slices, after KLU and a 100 ps print step took a quarter off), then the sine (1826 s) and an overrange corner (767 s); 96 offset samples took 3875 s in all. Open

Corner crossings
----------------

Each block's shortest bench was run with ``make crossings`` at the three crossings that the specification's ranges allow beside the sign-off corners. The decision bench stands for the slice, the loop bench for the bias, and the overrange bench for the ladder and the converter. The first run, on 2026-12-23 on commit 40d7f89, was on the schematic. The second, on the same day on commit 3270ff2, was on the extracted slice with the resized latch, generator and switches.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff, 1.08 V, 105 C
     - ss, 1.08 V, 105 C, rppd and MIM at bcs
     - ff, 1.32 V, 0 C, rppd and MIM at wcs
   * - decision, schematic
     - 1.40 ns
     - no figure: 7 of 8 cases wrong, gain 3.1 at LCLK (the shorter rppd delay of the latch clock)
     - 0.88 ns, memory 4.0 mV
   * - decision, extracted
     - 1.08 ns, gain 3.3
     - no figure: 1 of 8 cases wrong, gain 2.6
     - no figure: 4 of 8 cases wrong, memory 4.6 mV
   * - loop, schematic and extracted
     - no figure: 14.6 uA against the bench's 10 uA +/- 25% running window
     - no figure: 15.0 uA, as at the left
     - -6.5 dB
   * - startup, schematic
     - no figure, as the loop
     - no figure, as the loop
     - 0.55 us
   * - overrange, schematic
     - 0 wrong conversions, tap error at LCLK 0.030 LSB
     - 0 wrong conversions, 0.010 LSB
     - 3 wrong conversions, tap error at LCLK 0.098 LSB
   * - overrange, extracted
     - 2 wrong conversions, 0.028 LSB
     - 2 wrong conversions, 0.011 LSB
     - 4 wrong conversions, 0.081 LSB

The startup bench was not in the second run. On the extracted slice the decision fails at both crossings with a passive corner opposite to the devices: with fast passives the latch clock comes early and the gain at LCLK is 2.6, and with slow passives at the fast cold corner a positive test after a negative previous input reached the latch with 4.3 mV instead of the 27 mV after a positive one, through 4.6 mV of memory and the slice's systematic offset. The overrange errors are those of the sign-off corners. At the two hot crossings with a low rppd the constant-gm current is 46% and 50% above its typical value, which the bias benches' running window of 25% reads as a dead bias; the bias itself runs, and the window or the bias's spread must change. All of these are listed in signoff/pending.

Third round
-----------

The converter with the drawn and extracted slice was reviewed a third time, and a reviewer who had no part in the revision then read the revised plan. Findings 25 to 40 are below. The benches that see the end slices, the tracking path's delay and the sign-off time were built first, with no change to any circuit. The symmetric redrawing of the slice (findings 30, 31 and 37) and the slice's margins at every corner and crossing (findings 25 to 28, 36, 39 and 40) come next, in that order, and the rows that wait for them say so. Unless a row says otherwise, its figures are from ``.ci/run`` on a fresh clone of commit a1f5f07 on 2026-12-24, at typical, slow_hot, slow_cold and fast_cold in that order. The crossing figures are from ``signoff sim review/review.toml`` of the decision, loop and overrange benches at the three crossings on the same commit's benches.

.. list-table::
   :header-rows: 1

   * - Finding
     - Fix, or where it is fixed
     - Test or run, and result
   * - 25: coupling dividers keep 0.35 of the signal; stages at a gain of 4.5 to 5 settle only part way by LCLK
     - the slice's margins (next but one); the decision bench now prints each factor of the worst slice
     - decision bench, worst slice: dividers C1, C2, C3 of 0.756, 0.610 and 0.786 (0.362 together) at typical; preamp gains A from 3.32 at slow_hot to 4.77 at slow_cold; settled fractions 0.77 to 0.98 for preamp 1 and 0.57 to 0.95 for preamp 2; the product of the factors is within 4% of the gain at LCLK at every corner. Open
   * - 26: LCLK does not track the preamps
     - the slice's margins
     - crossings: at ss, 1.08 V, 105 C with rppd and MIM at bcs the gain at LCLK is 2.38 on the worst slice and 4 cases are wrong; at ff, 1.08 V, 105 C, 1.11 ns with a gain of 3.24. Open
   * - 27: the load current is the difference of two mirrors; the constant-gm current spreads twice
     - the slice's margins
     - decision bench: preamp gains A from 3.3 at slow_hot to 4.8 at slow_cold, and 2.6 at ss, 1.08 V, 105 C with bcs passives. Open
   * - 28: memory is the small difference of two large residues
     - the slice's margins (clamped swing)
     - decision bench, worst of three slices: 2.91, 1.69, 6.03 and 2.21 mV; 7.8 mV at ff, 1.32 V, 0 C with wcs passives. Open, in signoff/pending
   * - 29: decision and memory measured on the middle slice only
     - benches/decision.sp holds slices at 0, +175 and -175 mV, each tested at +/-6.25 mV after absolute previous inputs of +/-200 and +/-300 mV and after a baseline cycle at its own threshold; the worst of the three is printed
     - decision bench: every case right at typical (1.19 ns) and slow_hot (1.72 ns); the -175 mV slice decides one case wrongly at slow_cold and one at fast_cold, so decision_time has no figure there and stands in signoff/pending, with the S3 fault that can no longer turn it from passing to failing. The end slices' thresholds sit 2.4 to 2.9 mV inward without mismatch
   * - 30: systematic offset from the latch row
     - layout/pz_slice.py draws the input pairs and the latch pair split in four, ``tail A B B A | B A A B tail``, with dummy gates at the row ends and LCLK on the centre line; differential pairs cross over on the centre line between supply or empty tracks; offset_systematic is a row of signoff/pinzel.toml (the offset bench without mismatch, -0.5 to +0.5 mV), with a planted fault that draws the latch pair row's right half unswapped
     - ``.ci/run`` of commit 39752bf: offset_systematic -0.05 mV at every corner (the search's resolution is 0.1 mV), the means of the 24 residual-offset samples -0.15, -0.19, -0.10 and -0.25 mV, against 3.0, 3.2, 1.8 and 4.8 mV before; the unswapped-latch fault gives +2.69 mV at typical and is caught. Fixed
   * - 31: the layout script is a general channel router
     - layout/pz_slice.py rewritten as a short gdstk script: devices and sizes read from cells/*.spice, one half listed row by row with a hand-ordered track list for each channel, the right half the mirror partners with P and N swapped, trunks at listed columns, no router and no copy of the netlist; C2's planted fault cross-wires the drawing itself
     - signoff/pz_slice.toml in the same run: DRC clean, LVS matched, its decision row met at three corners (1.09, 1.75 and 0.77 ns), C2 cross-wired in the drawing caught by lvs, SIGNOFF PASS; 58.0 um by 193.8 um (11,241 um2). The redrawn slice carries 543 fF of extracted wiring against 386 fF, and its gain at LCLK on the offset bench is 4.47 at typical against 4.83 (doc/design_notes.rst). Fixed
   * - 32: CI time
     - the lock's converter rows first; both configurations signed side by side in ``make test``; each D loaded by the kit flip-flop's D-pin devices only; trtol 20 after a check against reltol 1e-5; the offset deck with KLU and a 100 ps print step
     - trtol 20 left every latch input at LCLK within 0.029 mV of reltol 1e-5 on the extracted slice at slow_cold; a 12-conversion ramp copy took 0.67 of its former time; ``.ci/run`` took 4107 s on 8 cores (3852 s on commit d5b2e8c) against 5551 s before, with the fast_cold ramp the longest run at 3647 s, so the 45-minute aim is missed. Open, in signoff/pending with the bench times
   * - 33: the sine reference omits the preamps' delay
     - the quantiser's delay from an AC run of the whole tracking path before S3 opens, printed beside the input network's own
     - sine bench at typical: input network 0.245 ns, whole path 0.720 ns, 0 code errors. A time-domain check on a copy of the converter put the effective instant 0.379 ns before S3's release, so the AC figure sits at the edge of the error-free window; listed in signoff/pending
   * - 34: the 25 ohm reference feeds give a gain error of 5.9%
     - the model takes its thresholds from the converter's ladder with the benches' feeds; the datasheet states full scale against the reference impedance
     - model bench: a step of 23.65 mV at the slow corners (gain error -5.4%), stated in the datasheet (``.ci/run`` of commit a969808)
   * - 35: smaller bench faults
     - D timed at its last crossing in benches/slice_analog.sp and in the decision bench; the bench-control tests fail where ngspice is missing; the README marks DNL and INL as limited by the ramp's step; pending rows restated
     - slice_analog in signoff/pz_slice.toml: 1.01, 1.63 and 0.71 ns at typical, slow_hot and fast_cold, every decision right ns; tests/test_bench_control.py run with ngspice off PATH gave 33 errors and no pass; tests/test_decision.py times a decision that starts the wrong way at its last crossing
   * - 36: the revised gain budget contradicted itself
     - A of 3.0 to 3.5, divider product 0.6 or more, settled fraction 0.9 or more, in the slice's margins
     - decision bench prints each factor (row 25). Open
   * - 37: order of work
     - the slice is redrawn before its margins are closed
     - no circuit was changed in this round
   * - 38: the memory case and its reading
     - absolute previous inputs on all three slices, each case less a baseline cycle at the slice's own threshold, over the gain at LCLK, the worst printed
     - tests/test_decision.py: synthetic memory of either sign and size read back as the worst with it in the first and in the last slice and case
   * - 39: a bias design value from the bias's own devices
     - the slice's margins (the design value from the typed resistor, scaled by the bench's own probes)
     - crossings: the loop bench still prints no figure at the two hot crossings (14.6 and 15.0 uA against 10 uA +/- 25%). Open
   * - 40: the crossing gate ran the middle slice only; stage gain undefined
     - A is the settled gain with LCLK held low, from a second transient of the decision bench; the slice configuration's row moves to the decision bench at seven corners in the slice's margins
     - decision bench prints A for the worst slice (row 25); signoff/pz_slice.toml still runs slice_analog. Open
   * - 41, after this round: D's valid time named no overdrive
     - pin table and Encoder section: 2.0 ns after PH2 rise at 6.25 mV or more of overdrive, later nearer the threshold
     - text only; no bench run
