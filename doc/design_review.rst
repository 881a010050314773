Design review
=============

The plan was reviewed before design work. The table keeps each finding with the run that covers it and that run's result, failures included. Every run was made on the schematic on 2026-12-22. The runs are named as follows.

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
     - not built yet (listed in signoff/pending).
   * - CI time
     - over the 30-minute aim
     - faults aimed at short rows
     - whole run. The spec check took 3209 s on 8 cores. The longest runs were a ramp (2496 s, four corners), the sine (1082 s) and an offset sample (74 s, 96 samples). The fault runs took 22 s. CI prints the time of every bench after the sign-off.
   * - decision_time timed at the StrongARM outputs while D settles later after an opposite previous decision
     - a late D could pass the row
     - for an opposite previous decision the bench times the last crossing of D itself
     - whole run, figures as in the memory row above.
