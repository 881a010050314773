Design notes
============

Each design failure met while building Pinzel is kept here with its cause and its fix. Runs are named by the command that made them. A failure without a fix yet says so and is listed in signoff/pending.

Offset bench lost two samples at slow_cold
------------------------------------------

In a whole ``signoff run signoff/pinzel.toml`` of commit ec8f1bf on 2026-12-22, samples 17 and 24 of the offset bench at slow_cold stopped at the operating point ("Transient op failed, timestep too small"), with every node of the slice at NaN. The same deck converged once the flip-flop that loads D was removed, and also with the flip-flop held in reset.

Cause. The kit flip-flop on D was left free, with its clock low and its reset released, so its slave latch is bistable. With some mismatch samples at slow_cold the Newton iteration, gmin stepping and source stepping all failed on that cell.

Fix. Every bench now holds its load flip-flops in reset (RESET_B tied low). The D input still loads the decision exactly as before.

The next whole run (``.ci/run`` on commit 2e40893) lost sample 8 at slow_cold the same way, at a later operating point of its threshold search. There the NAND SR stage of the latch was the bistable part. The single-slice benches now start it with D low (a .nodeset on D and DB). A copy of that sample's run deck with the .nodeset, run once with ngspice, completed every step, where the deck without it failed seven operating points.

Decision wrong after a same-sign full-scale input at slow_cold
-------------------------------------------------------------

In the same whole run, the decision bench at slow_cold decided all four cases with a same-sign previous input wrongly (wrong_decisions = 4), so decision_time had no figure there. Typical, slow_hot and fast_cold decided every case correctly.

Cause. After a full-scale previous input, preamp 1's outputs sit near the rails (OUTN at about 1.04 V). The RST switch (1 um NMOS and 1 um PMOS) is too weak to hold the outputs together at slow_cold while preamp 1's input is still recovering through S1, and after RST the output settles with a time constant of about 0.65 ns into C2. About 35 mV of the previous state is left on C2 when S2 opens, and preamp 2 then sees about +30 mV against the expected -17 mV, the opposite sign of the previous input. This was read from a copy of the slow_cold run deck with the internal nodes written out.

Trials on copies of that run deck at slow_cold, each run once with ngspice in batch mode on 2026-12-22:

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - RST devices 4 um each
     - still 4 wrong decisions
   * - RST devices 4 um each, RST pulse 1.26 ns (rppd 120 um instead of 50 um)
     - no wrong decision, t_decide 1.74 ns against 2.0 ns

Status. Not fixed yet. The second trial passes with little margin, so the preamp's own settling during autozero needs to be faster as well, and both changes move the offset and noise figures at every corner. This belongs to the corner work and stays in signoff/pending with the figures above.

Ramp decisions read too early at the slow corners
-------------------------------------------------

In the same whole run, the ramp's post script stopped at slow_hot and slow_cold on a decision at mid-supply (0.50 V at slow_hot) at the read instant, 3.9 ns into the conversion, so none of the ramp rows had a figure there.

Cause. On a slow ramp some conversion of every slice sees an overdrive far below the 6.25 mV of decision_time, and the latch then takes longer. The read instant was 1.8 ns after PH2 rise, before the end of the 2.0 ns that the timing allows.

Fix. Decisions are read where the encoder registers them, at the following PH1 fall (1.85 ns into the next conversion), and the ramp and sine runs are 4 ns longer to hold the last one. Read this way, the slow_hot and slow_cold waveforms of that run give all 16 codes and no code error over their first 127 conversions, and the typical codes are unchanged.

Decision bench voided under the S3 fault
----------------------------------------

With S3's gate taken from PH2, the decision bench at typical stopped on "measure tsa found nothing", so the run gave an error instead of a count of wrong decisions.

Cause. A latch that never resolves toward the expected sign leaves the crossing search empty, and the next line used the missing value.

Fix. Each search starts from the end of the cycle, so an empty search can only make the figure slower, and the searches are listed in the bench's may_fail. The wrong decision is still counted, and no figure is printed.

Decision timed on the StrongARM outputs only
--------------------------------------------

The first decision bench timed every case on the StrongARM outputs. After an opposite previous decision, D itself settles later, through the SR latch, so a slow SR latch could pass the row.

Fix. After an opposite previous decision the bench times the last crossing of D itself. After a same-sign decision D does not move, so the StrongARM time plus the worst SR delay seen in the run is used. The bench printed 0.99 ns at typical with ``signoff sim signoff/pinzel.toml decision --corner typical``.
