Design review
=============

The plan was reviewed before design work. The table keeps each finding with the run that covers it. Runs named here were made with ``signoff sim signoff/pinzel.toml BENCH --corner typical`` on 2026-12-22 on the schematic. Runs marked "not run yet" have not been made.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Mid-supply switches nearly off at slow_cold
     - blocks offset, decision and ramp rows
     - input and ladder at 0.25 V with NMOS SIN and SREF, PMOS S1, S2, S3 to reset levels of 0.75 V or more
     - switch-resistance sweep at slow_cold and slow_hot, not run yet
   * - Preamp stack out of saturation at 1.08 V
     - blocks slice rows at the slow corners
     - PMOS bleeds carry 40 of 60 uA beside the diode loads
     - slice gain to the latch input 5.40 at typical (noise bench); other corners not run yet
   * - Bottom-plate node became the sampling capacitor
     - costs INL and noise margin
     - release order S1, S2, S3, SIN, then SREF gated by SIN
     - held-state noise 0.19 mV in the noise bench; the SIN-width copy is not run yet
   * - Planted faults could not fail
     - blocks the faults check
     - S3 gate from PH2 and start-up drain open, as [[fault]] entries
     - patched copies run once: decision gave no figure at typical; startup gave 1.11 us at typical and no figure at slow_cold
   * - Preamp memory after a full-scale input
     - risks decision_time
     - RST pulse at the start of PH1, decision bench with both previous signs at 200 and 300 mV
     - decision bench, 0.99 ns at typical, no wrong decision
   * - Dead bias passes both bias rows
     - two rows pass on a broken circuit
     - both benches print no figure unless the reference current is within 25% of design; settling is timed into 2% of design
     - start-up fault copy above
   * - Sine reference not delayed
     - false fail or hidden fault
     - delay from an AC run of the input network, printed
     - sine bench printed 0.287 ns and 0 code errors
   * - Polarity not fixed
     - blocks ramp and sine rows if wrong
     - cell signs fixed, TAP1 next to REFN
     - decision bench checks the sign of D; ramp shows all 16 codes
   * - Ramp reads levels to 0.125 LSB
     - false fail on model agreement
     - agree bench refines levels by bisection
     - not built yet (listed in signoff/pending)
   * - CI time
     - over the 30-minute aim
     - faults aimed at short rows
     - ramp bench 2525 s and sine 1281 s at typical in one run; a whole CI run has not been made
   * - decision_time timed at the StrongARM outputs while D settles later after an opposite previous decision
     - a late D could pass the row
     - for an opposite previous decision the bench times the last crossing of D itself
     - decision bench at typical, 0.99 ns
