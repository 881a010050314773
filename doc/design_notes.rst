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

Fix. The RST short was replaced by reset load fingers, with the bleeds switched off during RST so the loads carry the whole branch current, and one shared phase generator drives every switch with edges sized for fifteen slices (see the sections below). The decision bench, now through 750 ohm a side, decides every case correctly at every corner, with 2.9 mV of memory left at slow_cold.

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

Bleed fed through a load-type finger collapsed the stage gain
-------------------------------------------------------------

To clamp the compare-phase swing, each bleed was first fed into its output through an NMOS finger with its gate at VDD, so that the bleed would stop where the diode load stops. In ``signoff sim signoff/pinzel.toml decision --corner typical`` on 2026-12-23 the stage gain fell to about 1.5 and the gain to the latch at LCLK to 1.2.

Cause. At the diode's gate-source voltage the finger (3.5 um, 0.13 um) could not carry the 60 uA of the bleed, so the bleed's drain rose to 1.0 V, the PMOS left saturation, and the finger behaved as a second diode load. A finger wide enough for the current loads each output with 15 to 20 fF of channel.

Fix. Each bleed drives its output directly through a small PMOS switch on its drain side, which RST opens. During RST the diode loads and the reset fingers carry the whole branch current, so the output recovers at the full pair current and with about four times the load's transconductance. The compare-phase swing is no longer clamped; RST recovers it.

Latch clock too early for the preamps, then too late at the slow corners
-----------------------------------------------------------------------

With the latch clock delayed from PH2, SREF closed 0.3 ns (typical) to 0.6 ns (slow corners) after PH2, and the gain to the latch at LCLK was under 2 at every corner. Timed from SREF through the same RC copy (26 kohm), the gain rose to 5 to 9, but at slow_cold the decision fell past the end of the cycle (21 wrong decisions), because LCLK came 1.1 ns after SREF.

Fix. The latch clock is an RC copy of SREF, of 7 kohm, so every corner gives the preamps the same share of the compare phase. The release chain and the SIN and SREF drivers were sized up so SREF follows PH2 by 0.21 ns at typical and 0.42 ns at the slow corners. Runs of the decision bench, one a corner, gave 1.09, 1.82, 1.77 and 0.87 ns at typical, slow_hot, slow_cold and fast_cold, and 6.1, 5.0, 9.0 and 4.3 for the gain at LCLK.

Extracted wiring far above the estimates
----------------------------------------

The first drawn slice (``signoff run`` of a copy of signoff/pz_slice.toml on cell files without their wire capacitors) extracted 18 fF on the C1 bottom plates, 19 fF on preamp 1's inputs, 21 fF on its outputs, 14.5 fF on the latch inputs and 10 to 11 fF on the latch's inner nodes, against estimates of 0.5 to 8 fF. With those loads put into the schematic, the decision bench gave no figure at slow_hot (12 wrong decisions) and slow_cold (2), and gains at LCLK of 3.2 to 5.2.

Three attempts on copies of the tree, each the decision bench run once a corner on 2026-12-23:

.. list-table::
   :header-rows: 1

   * - Change, with the extracted loads
     - Result
   * - faster latch (cross-coupled pairs back to 3 um / 0.25 um and 1 um / 0.13 um)
     - every decision right, 1.84 ns at slow_hot and 1.94 ns at slow_cold, but gain 3.3 at slow_hot and 6.2 mV of memory at slow_cold
   * - the same latch with preamps at 240 uA (all preamp widths 1.5 times)
     - every decision right, gain 3.1 to 5.1 and 2.0 at fast_cold, memory 6.4 mV at fast_cold
   * - the same latch with C2 of 100 fF and C3 of 150 fF
     - gain 4.3 at slow_hot, but memory of 9.7 to 13.3 mV and wrong decisions at slow_cold, typical and fast_cold

The second layout pass brought the total wiring from 703 fF to 589 fF, the coupling-capacitor nodes to 11 to 19 fF, and left the latch's buffer and SR nets at 5 to 8 fF. The extracted slice still decided wrongly at slow_hot, mainly through the buffer nets that fall through the 0.3 um NMOS of the first buffer.

The fourth attempt treated the layout, the latch and the generator together, and the decision bench was run on the extracted slice itself (``signoff sim signoff/pinzel.toml decision`` with the layout key in place). Waveforms of the failing cycles at slow_hot showed the latch outputs falling together to about 0.55 V and regenerating with a time constant of about 0.12 ns, so the split came 0.7 ns after LCLK. With fourteen times the slice's extracted wiring on the timing nets, the old generator's edges slowed to 0.9 ns and every case failed.

Fix.

- Layout. Each timing net now crosses the slice beside the first row that uses it, a switching net has no neighbouring track along its length, and devices in a row are aligned at their terminal ends. The total wiring fell from 589 fF to 386 fF, LCLK from 61 fF to 15.5 fF, the worst coupling between two timing nets from 24 fF to 2.5 fF, and the latch nets to 4 to 8 fF.
- Latch. The tail is 6 um, the cross-coupled NMOS 6 um / 0.2 um and the PMOS 3 um / 0.13 um, and the buffers and the SR stage are twice as wide.
- Generator. The output drivers and predrivers of pz_phases are 2 to 8 times wider, sized for fifteen slices with the first layout's wiring, so every crossing stays within 30 ps of the old generator into the old load. The single-slice benches load it with fourteen times the extracted wiring of each timing net.
- S2 and S3 are twice as wide. With the drawn wiring the residual offset at slow_cold was 3.2 mV sigma over six samples, and the coupling capacitors did not settle within the autozero window. With the wider switches the same six samples gave 1.65 mV, and the decision bench's memory at slow_cold fell from 5.2 mV to 2.2 mV.

Status. Fixed for the rows. In the .ci/run of commit cfeacce the decision bench on the extracted slice gives 1.07, 1.69, 1.70 and 0.78 ns with every case right, at typical, slow_hot, slow_cold and fast_cold. The gain at LCLK (3.0 at fast_cold, 4.2 at slow_hot) and the memory at slow_cold (2.2 mV) stay short of the plan's margins and are listed in signoff/pending.

Systematic offset of the drawn slice
------------------------------------

On the first drawn slice the 24 offset samples of every corner shared a mean of 1.8 to 5.2 mV, which the schematic does not show. The extraction had unequal couplings on the two halves of a differential pair, for example 2.24 fF against 1.54 fF from the preamp tails to o1p and o1n, and 0.45 fF against 0.72 fF from the latch's pair drains to lp. Every slice is drawn alike, so the shift moved all fifteen thresholds together. It does not enter DNL or the endpoint INL, but it narrowed the quarter-LSB margin of the overrange bench. The cause was the latch and preamp pair rows, drawn ``tail inp inn | inn inp tail``, which the mirror maps onto itself without swapping P and N (doc/design_review.rst, finding 30).

Fix. The slice was redrawn by a short script (layout/pz_slice.py) that draws one half row by row and mirrors it with P and N swapped, with the input pairs and the latch pair split in four as ``tail A B B A | B A A B tail``. The offset bench without mismatch, which the offset_systematic row reads, gave -0.05 mV at every corner on the redrawn slice (the search's resolution is 0.1 mV), against 2.69, 1.61 and 4.15 mV at typical, slow_cold and fast_cold on the first drawing (``signoff sim`` of the offset bench with ``--samples 0`` on 2026-12-24, the first drawing rebuilt from commit 40952b5). The planted fault that draws the latch pair row's right half unswapped gives +2.69 mV at typical.

Redrawn slice: a crossover beside LCLK
--------------------------------------

The first cut of the redrawn slice flipped at -0.93 mV at typical without mismatch (``signoff sim`` of the offset bench with ``--samples 0``, 2026-12-24).

Cause. No differential net can cross the centre line in an exact mirror with P and N swapped, so each pair that both halves need crosses over there: one net rises on Metal4 to the other track, the other drops to Metal2 under it. The two nets' pieces in the crossover are unequal, and in the latch's channel the pair drains' crossover lay on the track next to LCLK, so about 1.6 um more of xn than of xp ran beside the clock.

Fix. A supply track on each side of every crossover at first, then, where no clock runs near, an empty track. The same bench gave -0.05 mV at every corner.

Redrawn slice: gain at LCLK lost to its wiring
----------------------------------------------

The first cut of the redrawn slice gave a gain at LCLK of 3.66 at typical on the offset bench without mismatch, against 4.83 on the first drawing, and 5 to 7 fF more wiring on every coupling-capacitor and preamp node (``signoff sim`` of the offset bench with ``--samples 0``, 2026-12-24, wiring summed from the extracted netlists).

Cause. The gate and output tracks lay at the far end of their channels, so their stubs ran beside the tail and supply stubs; the bias and common-mode trunks ran 0.6 um from the signal trunks; every transistor row had dummy gates (30 more transistors a slice); each bus net crossed the whole slice in every channel that held it; and the two tracks of each crossover pair lay side by side.

Fix, each step run the same way at typical:

.. list-table::
   :header-rows: 1

   * - Change
     - Gain at LCLK
   * - dummy gates on the three matched rows only, capacitor bottom plates landed on the side nearer the centre line
     - 3.69
   * - gate and output tracks first in their channels
     - 4.06
   * - bias and common-mode trunks along the slice edges, an empty track beside each signal track
     - 4.21 (6.06 at slow_cold, 3.03 at fast_cold, against 6.93 and 3.47 on the first drawing)
   * - empty tracks between the pair rows' crossovers in place of supply tracks; each bus net crosses the slice in one channel only (RST from 59 to 31 fF)
     - 4.28; with 24 samples at slow_cold the residual offset was 2.25 mV sigma with a mean of -0.23 mV
   * - the two tracks of each crossover one track apart
     - 4.47
   * - the latch's cross-coupled NMOS drawn whole
     - 4.47, the latch outputs from 14.0 to 12.4 fF

Status. 4.47 at typical against 4.83 on the first drawing. The coupling nodes are within 0.4 to 1.8 fF of the first drawing's, and the latch's inner nodes and outputs carry 4 to 6 fF more, from the split pairs' extra units and the cross-coupling's crossover. The slice's margins, resized against this wiring, are the fix for the rest.

Converter transfer narrower than the ideal one
----------------------------------------------

With fifteen extracted slices the ramp's first and last transition levels lie 16 to 25 mV inside the ideal -175 mV and +175 mV (``signoff sim signoff/pinzel.toml ramp`` on commit bebcbc4: -153.2 and +159.3 mV at typical, -159.4 and +162.5 mV at slow_hot, -156.3 and +159.3 mV at slow_cold, -150.0 and +156.2 mV at fast_cold). DNL and the endpoint INL stay within 0.5 LSB, but against the ideal quantiser the ramp at fast_cold has 2 conversions two codes off, and the 60 MHz sine at typical also has 2 (``signoff sim ... sine --corner typical``, same commit). The overrange bench read slices 1 and 15 wrongly a quarter LSB inside their thresholds.

Cause. Two parts. The benches feed the 800 ohm ladder through 25 ohm a side, so the taps stand 5.9% inside the bench references, 10.3 mV at the outer thresholds. The rest is the ladder kick. When SREF closes, the two C1 plates on each tap pull it toward the input common mode, and the dip is largest in the first 0.1 ns of the compare phase, while the preamps are already amplifying. What is left at LCLK rise is under 0.1 LSB, but the preamp outputs at LCLK still hold the early part of the dip.

The kick was measured on probe decks of the whole converter with a DC input of 165 and 175 mV, run with ``signoff sim`` on a scratch configuration outside signoff/ (not kept), reading slice 15's threshold from its latch inputs at LCLK rise. At typical the taps stood at 164.73 mV when quiet and slice 15's threshold was 157.5 mV. With the taps driven from ideal sources in a copy of pz_adc, the threshold was 164.3 mV, so the slice itself adds 0.4 mV and the kick 6.8 mV. It was 9.8 mV at fast_cold, 5.4 mV at slow_cold and 3.4 mV at slow_hot.

Attempts, each on a copy of pz_adc in the same probe deck, at typical unless named:

1. A 2 pF cap_cmim on every tap. The dip became smaller but lasted longer, and the threshold was still 4.3 mV inside.
2. Compensation caps from SREF to the upper taps and from SIN to the lower taps, sized from 2 C1 (tap - 0.25 V) / VDD. Only 2.6 mV was recovered. SIN opens before SREF closes, so the ladder had recovered from the lower taps' push before the plates reached the taps, and the part of SREF's own edge that comes before the switches conduct is lost the same way.
3. Both halves from a copy of SREF, the lower taps from an inverter. The inverted half alone recovered about 12 mV, so the compensation was far too strong and differed between corners (7.6 mV outward at typical, 15 mV at fast_cold, 3.2 mV at slow_cold).
4. The lower taps from an inverter of SREF and the upper taps from a second inverter after it, so both pushes come after the reference switches conduct, with about 1 fF for each 11.8 mV from the midpoint. Slice 15's threshold was 165.2, 166.1 and 164.7 mV at typical, fast_cold and slow_cold, against quiet taps of 164.7, 163.8 and 165.2 mV. As pz_kick in the converter, slices 15 and 1 read with the same probe at typical and fast_cold still had 1.1 and 1.0 mV of the kick left, beside a shift of 1.6 and 2.9 mV that moves both the same way. With these cells the ramp gave no code errors at any corner (DNL 0.08, 0.07, 0.07 and 0.08 LSB, INL 0.12, 0.07, 0.07 and 0.12 LSB at typical, slow_hot, slow_cold and fast_cold), the sine at typical none, and the overrange bench 0, 0 and 1 wrong conversions at typical, slow_cold and fast_cold (``signoff sim`` one bench at one corner).
5. The same circuit with 1.2 fF a step. The overrange bench then read every conversion right at all four corners (``signoff sim signoff/pinzel.toml overrange`` on a copy of the tree, one run a corner).

Fix. pz_kick, the fifth version, placed in pz_adc. The reference feeds' static share is a property of the bench's 25 ohm sources and stays, at 10 to 12 mV at the outer thresholds.

Noise bench on the extracted slice
----------------------------------

With the layout key in place the noise bench stopped with "unknown subckt pz_latch", and then with "no such device" for the capacitor values. The latch term used a lone pz_latch, which no longer exists once the slice is a flat extracted netlist, and the kT/C terms read C1 to C3 by their schematic device names, which extraction renumbers.

Fix. The latch term comes from the latch of a third slice, with S3 open, its inputs driven and its pair drains and outputs held near the supply through 250 ohm (the 6 um tail drew 0.38 V across the former 1 kohm). The capacitor values come from copies of C1, C2 and C3 of the same size placed across the supply, and tests/test_noise_deck.py keeps their sizes equal to the cell's. A first version left the copies' top plates floating, and the transient operating point failed.

Converter benches past their time-outs
--------------------------------------

With fifteen extracted slices the ramp at typical had not finished after 60 minutes (``signoff sim signoff/pinzel.toml ramp --corner typical`` on 2026-12-23, beside other runs), and the overrange bench at typical passed its 20 minutes in the whole run. On the first 48 ns of the ramp deck, run alone, KLU with a 100 ps print step took 4.5 minutes against 6.1 minutes for the default solver at 20 ps, with the decisions at the read instants within 0.03 mV of each other. With reltol at 1e-3 the same section took 2.3 minutes, but that tolerance is not used because the threshold levels are read to 3 mV.

Fix. The ramp, sine and overrange decks use KLU and a 100 ps print step, and their time-outs are 120, 60 and 40 minutes. The run time is listed in signoff/pending against the 45-minute aim.

Offset search voided by slow decisions near the threshold
---------------------------------------------------------

The first one-transient offset search read the latch at 3.85 ns into each conversion and voided the sample when the latch had not split. With the present slice at slow_hot all six samples of ``signoff sim signoff/pinzel.toml offset --corner slow_hot --samples 6`` printed nothing.

Cause. Near the threshold the search gives inputs of 0.1 to 0.5 mV, and at slow_hot the latch is still regenerating, or resetting, at that instant. D then settles late through the SR stage, after the next tracking phase has begun.

Fix. Each decision is read from D at 1.0 ns into the next conversion, while the SR stage holds it, and the next input is applied there, in the tracking phase. A D still between the rails then means the input lies inside the latch's metastable window, so the search ends at that input and the bench counts it as a metastable decision. A latch that never fired (no split and neither output discharged) still voids the sample. The same six samples then gave a residual of 0.56 mV sigma and one metastable decision.

Sine code errors once sampled at S3's release
---------------------------------------------

With the ideal quantiser sampling at S3's release, measured in the deck, less the input network's delay from an AC run, the sine bench's first run at typical, on the cells before the final preamp and latch sizes, gave 11 code errors (0.235 ns delay, release at 2.221 ns), all on the steep parts of the sine; a fixed instant of 1.95 ns had given none. With the final cells the whole run on commit 40d7f89 gave none (release at 2.174 ns, 0.235 ns delay), so the row holds without a fitted reference. The preamps' own delay between the input and C3 is still not in the reference, and a slower slice would show it again.

Overrange recovery
------------------

The overrange bench converts inputs a quarter LSB beyond thresholds 1, 8 and 15 after +/-1.5 x full scale. Its first runs, on the cells before the final preamp and latch sizes, gave 2, 4, 7 and 4 wrong conversions at typical, slow_hot, slow_cold and fast_cold; the whole run on commit 40d7f89, with the final cells, gave 2, 0, 2 and 4. Slices 1 and 15 read wrongly on their inward side after either previous sign, so their thresholds sat inside the ladder's. At slow_cold slices 7 to 9 also read 6 to 18 mV toward the opposite of the previous input, the opposite-sign memory of the preamps. On the extracted converter the outer slices were the ladder kick (see "Converter transfer narrower than the ideal one"), and with pz_kick every conversion reads right at every corner.

Offset sample without an operating point at slow_cold
-----------------------------------------------------

In the whole run on commit 40d7f89, sample 13 of the offset bench at slow_cold stopped at its first operating point: gmin stepping, source stepping and the transient operating point all failed, with every node at NaN. A plain ``op`` of the same deck converged, and so did a run without the search's first change of the input, so the Newton iteration was marginal rather than the circuit bistable.

Fix. The offset deck sets ``.option rshunt=1e12``, a 1 Tohm conductance from every node to ground, which leaks about 1 pA. A copy of that sample's deck with the option converged at once, and ``signoff sim signoff/pinzel.toml offset --corner slow_cold --samples 24`` then gave all 24 samples, 1.88 mV sigma.

Model bench blind to the drawn slice's inner nets
-------------------------------------------------

The first run of the model bench, ``signoff sim`` at slow_hot on a scratch configuration holding the bench (2026-12-23), stopped with no regeneration time constant. The decision deck inside it had found no vector xslice.xlatch.op.

Cause. The extracted slice is flat and names the nets of its sub-blocks with underscores (xlatch_op). A deck bench of signoff has its probes renamed to match, but a command bench includes the netlist as it is. The same run tied the noise deck's holding resistors of the lone latch to new, floating nodes.

Fix. model/blocks.py renames every probe into a slice (xslice.xlatch.op becomes xslice.xlatch_op) when the netlist's pz_slice holds that net, before it runs a deck. The next run at slow_hot printed a time constant of 75.9 ps and SNDR 25.43 dB.

Agree search read in its own conversion
---------------------------------------

The offset bench reads each decision 1.0 ns into the next conversion and moves the input there, which leaves 0.8 ns of tracking for the step. Through the converter's 50 ohm source and fifteen C1 pairs (about 0.36 ns) that would leave about a tenth of each step on C1, up to 2.7 mV for a step of one LSB, against the 0.2 LSB comparison.

Fix. The agree bench reads each comparator's D at 3.9 ns into its own conversion, after the decision at typical (1.07 ns after PH2 rise in the decision bench), and moves the input there, while SIN is open, so each step settles over a whole tracking phase. The bench runs at typical only. A D still between the rails at that instant is counted and ends that search at its input. ``signoff sim`` of the agree bench at typical on 2026-12-23 counted none, and its fifteen levels lay within 0.098 LSB of the model's.

Offset term of the model read from the latch pair
-------------------------------------------------

The model draws each comparator's residual offset from a sigma, but a bench without samples runs no mismatch. The model bench therefore takes the sigma as the latch input pair's Pelgrom estimate, sqrt(2) A_VT / sqrt(W L) with the kit's own coefficient, over the simulated gain at LCLK. At slow_hot that gives 0.76 mV, where the offset bench's 24 samples gave 1.65 mV on the same slice (``.ci/run`` on commit 067131e). The rest comes from the latch's other devices and the slice's injection, which the estimate leaves out. Not fixed. With the parameters of the slow_hot run above and the offset bench's 1.65 mV in place of the estimate, the model gives 25.25 dB against 25.43 dB, so its SNDR at the slow corners may read about 0.2 dB high.

Encoder not co-simulated in the converter benches
-------------------------------------------------

pz_encoder was run inside the ngspice transient through XSPICE d_cosim and Icarus on a copy of the sine deck cut to four conversions (``signoff sim`` at typical on a scratch configuration, 2026-12-23). Its codes matched the thermometer code of D1 to D15 two clock edges earlier in all four conversions, and the run took no measurably longer.

Icarus's runtime runs once in an ngspice process, and every analysis restarts d_cosim, so a deck that holds the encoder can run only its transient. The sine bench runs an operating point and an AC analysis of the input network before its transient, for the ideal quantiser's delay, so it cannot hold the encoder as it stands. Other traps met: any XSPICE device sets trtol to 1 for the whole circuit unless xtrtol is set, and a d_cosim delay shorter than the largest time step stopped the converter run with "time reversal" errors. Not done. The sine bench's delay must first move to a run of its own.

Solver options for the sign-off time
------------------------------------

The whole ``.ci/run`` of commit 9bb4d64 took 5551 s against the 45-minute aim, with the slowest ramp corner at 5344 s. Three changes were tried, each timed alone on the same machine with two or three runs beside it (2026-12-24).

#. The lock lists the converter rows first, so the ramps start before the offset samples, and ``make test`` signs signoff/pinzel.toml and signoff/pz_slice.toml side by side.
#. Each D is loaded by the two devices on the D pin of the kit's sg13g2_dfrbp_1 (benches/d_load.spice) in place of the whole flip-flop, which took 510 of the converter benches' transistor instances (2131 are left). A 12-conversion copy of the ramp deck at typical took 366 s against 443 s with the flip-flops, the three runs side by side. The offset deck also runs KLU with a 100 ps print step: two samples at typical took 72.9 s against 93.9 s, with the same 0.414 mV sigma.
#. trtol 20 in the sign-off's options, with reltol kept at 1e-4. The same 12-conversion ramp copy took 297 s, 0.67 of the time with the flip-flops and trtol left at its default. The check was the decision deck at slow_cold on the extracted slice, run three times: with reltol 1e-5 as the reference, with reltol 1e-4, and with reltol 1e-4 and trtol 20. The latch input at LCLK of each of the eight cycles agreed with the reference within 0.029 mV with trtol 20 (within 0.084 mV with reltol 1e-4 alone), against the 0.3 mV allowed, and the run took 36.7 s against 43.8 s. The option is kept.

The ramp remains the longest run, at about 25 s of simulation a conversion when run alone, and the four ramp corners with the sine, the agree searches and the overrange runs start together on eight cores. Most of the time is device evaluation of the fifteen extracted slices, each of which holds 132 MOS instances against 59 in its schematic, because every finger is extracted as a device of its own.

Result. With all three, ``.ci/run`` on a fresh clone of commit d5b2e8c took 3852 s against 5551 s, with the fast_cold ramp the longest run at 3454 s and the four ramps 12816 s together. The run of commit a1f5f07, with the same benches but for the offset and agree searches' pauses, took 4107 s, its fast_cold ramp 3647 s. The 45-minute aim is missed and stays in signoff/pending with the bench times. The remaining lever is the extracted slice's device count, which was not tried.

Single-slice benches fed their taps through the first ladder's resistance
-------------------------------------------------------------------------

The offset, noise, decision and slice_analog benches fed each tap through 525 ohm, the middle tap's resistance with the first ladder's 125 ohm segments. With 50 ohm segments and the benches' 25 ohm reference feeds the middle tap sees 212.5 ohm, and taps 1 and 15 see 68.4 ohm (75 ohm to one reference and 775 ohm to the other). The first run of the three-slice decision bench, still at 525 ohm (``signoff sim`` at typical on a scratch configuration, 2026-12-24), decided two cases of the -175 mV slice wrongly at typical and four at fast_cold.

Fix. Every single-slice bench now feeds the middle slice's taps through 212.5 ohm, and the decision bench feeds its end slices through 68.4 ohm. The same decision runs then decided every case right at typical and slow_hot.

End slices decide wrongly at slow_cold and fast_cold
----------------------------------------------------

With the taps corrected, the decision bench (``signoff sim`` of a scratch copy at each corner, 2026-12-24, trtol 20) decides one case of the -175 mV slice wrongly at slow_cold and one at fast_cold, so decision_time has no figure there. At slow_cold the case is a +6.25 mV test after +300 mV, which reaches the latch with 0.7 mV at LCLK. At fast_cold it is the same case, 5.8 mV at the latch input, which the drawn latch decides low.

Cause. Three parts add on the end slices. Without mismatch the end slices' thresholds sit inward of their taps, by 2.4 to 2.9 mV on the -175 mV slice and 0.2 to 2.3 mV on the +175 mV slice, against 0.3 to 1.4 mV on the middle one, so the shift grows with the threshold as a gain error of about 1.3% would; its source was not isolated (the input switches' charge, which depends on the input level, is the first suspect). Memory on the end slices reaches 6.0 mV at slow_cold after the 475 mV step and 2.9 mV at typical, against 1.7 mV on the middle slice, where the preamps' compare swing is not clamped. The drawn latch adds its own systematic offset from its row (doc/design_review.rst, third round). Not fixed. The redrawn slice and the slice's margins (a clamped swing, memory of 2 mV or less on the worst slice) are the fixes, and decision_time stays in signoff/pending until then. Status: on the redrawn slice (``.ci/run`` of commit 39752bf, read by the corrected post of the note on baseline decisions below) every case of the three slices is right at every corner; memory on the worst slice is still 3.0 to 6.6 mV at typical and slow_cold, and stays in signoff/pending.

Sine reference delayed by the tracking path
-------------------------------------------

The sine bench takes its ideal quantiser's delay from an AC run of the tracking path as it stands just before S3 opens: a second top level of the deck, selected by a parameter and loaded by ``alterparam`` and ``reset`` between the converter's own AC run and its transient, holds the fifteen slices with S1 and S2 open, S3 and SIN closed, and the same input network. The phase generator has no static state with S1 and S2 open and S3 closed, so DC sources hold the timing nets there. Left to the switches' leakage, at least one preamp input sat 120 to 205 mV off VCMI at every corner, which moved the delay from 0.72 to 1.15 ns at typical. Each preamp input is therefore held on VCMI through a 1 H inductor, a short at the operating point and open at 60 MHz, and the deck writes no response if the middle slice's inputs are more than 1 mV off.

At typical the input network's own delay is 0.245 ns and the whole path's 0.720 ns (0.278 and 0.645 ns at slow_hot, 0.309 and 0.916 ns at slow_cold, 0.217 and 0.690 ns at fast_cold). The whole sine bench at typical with the path delay gave no code errors and 9.24 mW (``signoff sim`` on a scratch configuration, 2026-12-24, 2294 s).

Not resolved. The AC figure is a steady-state group delay, but S1 opens only 0.10 ns before S3 at typical, and from then on C1's far plate is frozen, so little of the input's later movement reaches C3. A time-domain check on a copy of the converter (a 40 mV/ns ramp of either sign, the middle slice's latch input at LCLK read against a static input; scratch decks, not kept) put the effective sampling instant 0.379 ns before S3's release, about S1's release plus the input network's delay. Against the same run's codes, read only as a diagnostic, conversions more than one code off appear once the reference is delayed by 0.75 ns, so the AC figure sits about 30 ps inside the edge of the error-free window. The bench keeps the AC measure, and signoff/pending lists the difference.

Offset search pause passed over with a 100 ps step
--------------------------------------------------

In the ``.ci/run`` of commit d5b2e8c, the first with a 100 ps print step in the offset deck, sample 10 at slow_cold read a gain of 0.14 at LCLK, and its estimate of the offset without autozero was -183 mV, which took that corner's estimate to 39.0 mV sigma. Its residual was right. The same sample with a 10 ps print step read a gain of 7.2 and the same residual (``signoff sim`` of scratch copies, 10 samples at slow_cold).

Cause. The search pauses the transient in each conversion with ``stop when time = instant`` to move the input. With the 100 ps step the pause before the last conversion was passed over, the run went on to its end, and the last input step was never applied, so both gain conversions saw the same input. The search only checked for a pause that came early.

Fix. The offset and agree searches pause with ``stop when time > instant``, the first step past it, and a pause more than a tenth of a period from its instant voids the sample (offset) or the run (agree), as an early one already did. In the ``.ci/run`` of commit a1f5f07 every one of the 96 offset samples read a gain of 3.19 or more at LCLK, slow_cold's estimate was 9.3 mV, and the agree bench's levels were unchanged.

Baseline decision counted wrong once the slice had no offset
------------------------------------------------------------

In the ``.ci/run`` of commit 39752bf, the first on the redrawn slice, the decision bench counted 2 wrong cases on the middle slice at slow_hot and 3 at slow_cold (2 on the middle slice, 1 on the -175 mV slice), so decision_time had no figure there, and the model bench, which reads the same post, stopped at slow_hot, so sndr had none either. Every one of those test decisions was right, with its latch resolved 1.42 to 1.64 ns after PH2.

Cause. Each slice's two baseline cycles hold the input at the slice's own tap. With the drawn slice's systematic offset gone, that input is within a fraction of a millivolt of the threshold, and at the slow corners its decision resolved about 3.95 ns into the cycle, after the post read it at 3.9 ns and before the test's PH2 rise. The post took D to be on the other side, looked for D's crossing after PH2, found none and counted the case wrong.

Fix. pinzel/decision.py reads whether D must move from D's level at the test's PH2 rise; a case whose D already holds the test's decision is timed as a same-sign case, at the latch outputs plus the slice's slowest SR delay. The previous decision of a non-baseline case is still checked where it was read. tests/test_decision.py has a baseline that resolves 3.95 ns into its cycle, which fails on the former post and gives the known 1.4 ns on the new one. Read again with the corrected post, the same run's decision folders give 1.14, 1.76, 1.91 and 0.80 ns with every case right, and the model bench's at slow_hot gave 25.53 dB (``signoff sim`` of the model bench at slow_hot, 2026-12-24). With the S3 fault the decision bench decides 10 cases wrongly at typical (``signoff sim`` on a patched copy).
