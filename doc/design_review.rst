.. ----------------------------------------------------------------------------
.. design_review.rst   review findings and their coverage
.. ----------------------------------------------------------------------------

========================
dhowdriver design review
========================

1 Findings
==========

The plan was reviewed before design work and again by a second reading of the
plan against the specification. Each finding below was shown by a concrete case
and is fixed in the architecture. The table gives the failing case, its
severity, the fix, and the bench or figure that covers it. Benches are those of
signoff/dhowdriver.toml; a figure marked *pending* is on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Interstage pair without cascode reaches about 1.9 V collector to
       emitter at 3.465 V and -20 C.
     - serious
     - Interstage pair cascoded from vcas2.
     - fullswing.vce_max_v at 3.465 V, -20 and 85 C (row breakdown)
   * - DR-2
     - One base line for all tails: output tails drop 0.3 V (0.34 V headroom
       left at slow and cold) or draw about 100 mA.
     - serious
     - Separate base line vbt for the output tails (0.1 V emitter drop).
     - power.supply_mw with branch currents printed beside their plan; thd at
       slow_cold; planted fault output_tails_on_vbn, caught by thd
   * - DR-3
     - EF current sources outside their window (1.55 V under EF1 at fast and
       hot, 0.385 V under EF3 at slow and cold).
     - serious
     - 1.1 V absorbed under EF1 and EF2, 1.0 V under EF3 (collector and
       emitter resistors of each sink).
     - fullswing.vce_max_v; thd at slow_cold
   * - DR-4
     - Bias HBTs with collectors near vcc sit at 2.4 to 2.9 V.
     - serious
     - Collector resistors or thick-oxide MOS in the bias block.
     - fullswing.vce_max_v, which sweeps every HBT of the block, bias included
   * - DR-5
     - Power-down clamps vbn while iref still flows, so the beta helper drives
       about 15 mA into the clamp.
     - serious
     - iref steered to gnd and the helper base clamped when en is 0.
     - startup.powerdown_ua, own row at 100 uA
   * - DR-6
     - Hold node falls slowly, so a 0.5 Vppd reading after 1.0 Vppd returns
       code 8 instead of 4.
     - serious
     - det_rst discharges both hold nodes at the start of every reading.
     - testmode reads 0.5, 1.0 and 0.5 Vppd in that order; error_low_pct is
       the worse low reading
   * - DR-7
     - npn13G2 mismatch is 10 % of area per instance, so peak against replica
       and the comparator give about 12 % at 3 sigma, and the driver offset
       adds up to 14 %.
     - serious
     - AC-coupled detector, matched devices of at least 16 instances, large
       thick-oxide comparator input, budget re-split.
     - testmode with 8 mismatch samples (rows swing_reading_*_mismatch)
   * - DR-8
     - Detector law drifts from 39 to 50 mV over temperature, leaving 4.3 to
       4.9 % against 3 %.
     - serious
     - PTAT part of about 0.1 mV/K in the thresholds.
     - testmode.error_low_pct at slow_cold (-20 C) and fast_hot (85 C)
   * - DR-9
     - 150 fF per port side with rsil at 67 ohm gives Sdd11 of -9.9 dB at
       14 GHz.
     - serious
     - At most 110 fF per side, pad included.
     - sparam.sdd11_max_db and sdd22_max_db at 85 C on every corner
   * - DR-10
     - Five internal poles at 45 GHz give 17.4 GHz at typical.
     - serious
     - Every internal node at 90 GHz or more at typical.
     - sparam.bw_3db_ghz at 85 C on slow_cold
   * - DR-11
     - iref pin sits near 2.0 V, not 0.9 V.
     - minor
     - Pin table gives 2.0 V and 2.2 V compliance.
     - startup prints iref_v at every corner
   * - DR-12
     - The sequencer steps gave 18 cycles, not 27.
     - minor
     - One cycle table, done at cycle 19; two settling cycles a trial
       (R3-1) later moved done to cycle 23.
     - seq_bench (sequencer_bench) checks done at cycle 23
   * - DR-13
     - HBT comparator input conducts from det_ref while vcc_det is off.
     - minor
     - Thick-oxide comparator input, detector inputs with collectors on vcc.
     - power prints the detector's vcc current with test_en at 0
   * - DR-14
     - Listed currents add to 90 mA, not 100 mA.
     - minor
     - Budget corrected.
     - power.supply_mw
   * - R2-1
     - At wafer sort the modulator is absent, so each output carries 20 mA into
       its back-termination alone and rests near vcc - 1.0 V, saturating the
       output cascodes in test mode.
     - serious
     - The probe card terminates outp and outn with 50 ohm each to vcc
       (datasheet, Section 2), and test mode is also run with that probe load.
     - testmode_probe at typical (own rows swing_reading_probe_low and
       swing_reading_probe_high)
   * - R2-2
     - One network cannot judge both loaded bandwidth and output return loss:
       without the electrode the output pole looks higher, with it Sdd22 sees
       210 fF.
     - serious
     - Gain, bandwidth and peaking are taken with the electrode across each
       output; Sdd22 from a second network without it.
     - sparam networks load and port
   * - R2-3
     - The code-to-swing law was undefined, so a tester decoding to the lower
       edge of a code reads half a step (up to 6 %) low.
     - serious
     - swing = 0.35 V + code x 0.95 V / 31, each threshold half a step below
       its code's value, used in the ladder, the bench and the datasheet.
     - testmode error figures, scripts/swing_figures.tcl and its tests

2 Findings on the first cut
===========================

The first cut was reviewed from its netlists and from the logs and figures of
a whole sign-off run (rows R3), and the plan for drawing the output stage was
read against the specification and the locks, as was the plan for the model
and the sequencer's flow (rows RV). The crossed corners
gave row X-1. Each row was shown by
the failing case given, and was fixed at its cause without easing a limit.
The table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - With eight mismatch samples at typ the 0.5 Vppd reading spread over
       codes 4, 6 and 7, never 5, and read 10.37 % high (sample 5). The
       transfer curve without mismatch already had code 23 missing and codes
       0.15 to 2.2 LSB wide, from a 22.7 mV strobe kick on the ladder tap and
       a ladder that had not settled from the previous trial.
     - serious
     - Cascoded comparator input of 100 um2 against a matched rppd string on
       its reference input, latch pair of 40 um2, both sized from a
       per-device offset budget; ladder at 83 uA with a 2 pF filter; two
       settling cycles for every trial, the MSB trial applied like the others.
     - make transfer (no missing code); testmode with eight samples (rows
       swing_reading_low_mismatch and swing_reading_high_mismatch);
       det_offset block bench
   * - R3-2
     - THD 2.46 % at typ, mismatch sample 7 (HD2 -33 dBc), mean 1.75 % over
       eight samples, so the 3 % limit sat about 3 sigma out. The cause is the
       chain's DC offset, mostly the input stage's pair, EF1 and EF1 sink
       (whose mismatch lands on the 0.3 V level shift), then the interstage's
       pair and EF2; the split tails gave only 6 to 8 mV.
     - serious
     - Every EF, sink, pair and tail HBT of the first two stages and EF3 built
       from separate Nx = 1 units, because the kit draws npn13G2 mismatch per
       instance whatever its Nx; level-shift and EF1 sink resistors at four
       times the area. Output offset 125 to 137 mV rms down to 91 mV rms.
     - row thd_mismatch (eight samples); make signal-offset (30 samples, mean
       and sigma in the datasheet)
   * - R3-3
     - At fast_hot the EF3 damping rsil carried 6.74 mA, 98 % of its contacts'
       limit, and fourteen rppd of the signal path ran at 93 % of 1.2 mA per
       um.
     - minor
     - Resistors widened at equal value: EF3 damping 12 um, EF3 sink and
       collector resistors 8 um, the first two stages' resistors to 74 % of
       the limit or less.
     - make signal-density (every resistor of the core at fast_hot, table in
       the datasheet)
   * - R3-4
     - testmode drove its input from a fixed 250 MHz gain of 6.0, so slow_cold
       reached 0.45 and 0.88 Vppd, and mismatch moves the gain by up to 6 %.
     - minor
     - testmode and testmode_probe run a short levelling run of the same deck,
       corner and sample first, and read at the levels that it gives.
     - testmode at every corner and sample prints drive_error_pct
   * - R3-5
     - The vbd mirror branch of the bias (100 uA) ran whenever en was 1, with
       the detector off.
     - minor
     - pMOS switch in the branch and a clamp on vbd, both driven by test mode.
     - power prints detector_off_ua with test_en at 0
   * - R3-6
     - At fast_hot and -20 C, Sdd21 fell to 14.1 dB at 50 GHz and rose to
       15.2 dB at 71 GHz, so the bandwidth read 76.6 GHz on a resonance and
       the least mu (1.07) sat on the same feature. The peaking coil and its
       winding capacitance left the output node, bump and electrode undamped
       above 40 GHz.
     - serious
     - 100 ohm rppd across each peaking coil, coil raised from 200 to 220 pH
       to keep the bandwidth.
     - rows bandwidth, peaking and stability with the extracted stage at every
       corner and -20, 27 and 85 C; sparam prints the least mu of every
       network with its frequency
   * - RV-1
     - The planted fault output_tails_on_vbn patched the output stage's
       schematic, which is no longer simulated once the stage is drawn, so it
       would fail no row.
     - serious
     - The fault wires the output stage's vbt pin to vbn at the top level.
     - fault output_tails_on_vbn, caught by row thd
   * - RV-3
     - Crossed corners (ss with bcs passives, ff with wcs passives, slow and
       hot, fast and hot at 3.135 V) as corners of the sign-off would rerun
       fifteen rows each and push CI past 30 minutes.
     - serious
     - The crossings are a make target with a recorded result; a crossing that
       fails stays in CI only as a small configuration with that corner and
       the bench that missed. The two configurations run side by side.
     - make signal-crossings; CI prints the time of each part
   * - X-1
     - At ss with bcs passives (3.135 V, -20 C) the level shifter had a second
       stable state without vdd_core: the 10 um keeper lost to the cross pMOS
       and y sat at vcc, so the driver or detector could come up on while vcc
       rises first. slow_cold showed the same state when the operating point
       started from it.
     - serious
     - A vdd_core absence detector in each shifter clears the latch against
       the cross pMOS, so the off state is the only one without vdd_core.
     - signoff/level_up_ss_bcs.toml (row level_up_off_state and the planted
       fault level_up_weak_clear); det_level_up from the on state at every
       corner and crossing
   * - RV-4
     - Transient runs are noise-free, and the comparator had no noise estimate
       against the reading budget.
     - serious
     - A .noise bench of the hold node and ladder at the comparator input,
       the preamplifier referred to its input, and the latch at its balanced
       point, printed as an estimate and carried in the error budget.
     - det_noise block bench
   * - RV-2
     - A tanh taken from the output stage alone compresses 1 dB at 1.27 Vppd,
       where the whole chain does at about 1.6 to 1.7 Vppd, because the first
       two stages compress too, so such a model could not agree with the
       chain within 0.5 dB.
     - serious
     - The model's tanh is fitted to a DC sweep of the whole signal path up to
       1.5 dB of compression. Its agreement is measured on a 1 GHz tone
       stepped through twelve amplitudes on the chain and on the model, by
       the same code.
     - model bench at every corner (row model_agreement at typ: 0.14 dB;
       row model_compression and the planted fault
       interstage_tails_at_input_size)
   * - RV-5
     - The fitted detector law exists only inside the model bench at one
       corner, while the sequencer bench has no corner, may not read another
       bench's results, and is rerun alone by the logic fault.
     - minor
     - The sequencer bench drives swing_seq around a behavioural detector and
       comparator on the specified code law (threshold of code n at
       0.35 V + (n - 0.5) x 0.95 V / 31 of swing).
     - seq_bench (rows sequencer_bench and sequencer_reset) and the planted
       fault done_before_lsb

3 Findings on the released revision
===================================

The released revision (d8b9fd4) was reviewed for what its rows cannot see:
gain below 100 MHz, mismatch away from the typical corner, and the conditions
that its benches fixed where the specification names a swing. Each row below
was shown by the failing case given and was fixed at its cause, or stands on
signoff/pending with its reason. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - A 0.05 Vppd step held 200 ns grew by 12.7 % after its first 0.3 ns
       at typ (13.1 % at fast_hot), so the DC gain stood 1.10 dB above Sdd21
       at 1 GHz. Self-heating of the gain HBTs: 6.0, 3.9 and 3.4 points from
       the three stages. ngspice's .ac shows the opposite sign and cannot
       judge it. The PRBS eye was taken while its midpoint still drifted
       from the operating point at the first bit's level.
     - serious
     - Input pair at 9 units a side with 51 ohm of degeneration, interstage
       pair at 18 units, cascode lines 0.2, 0.15 and 0.1 V lower, EF1 and
       EF2 at 1 and 1.5 mA a unit, RC degeneration in the first two pairs to
       keep the bandwidth. The PRBS source starts from its middle level. The
       3 % non-thermal tail at 0.25 Vppd was not found: it came from an
       output stage left self-heated by a case-sensitive substitution.
     - lowfreq (rows lowfreq_gain and lowfreq_tail, every corner); prbs
   * - R4-2
     - At 0.5 Vppd slow_cold read code 6 (+6.8 %) and fast_hot code 4
       (-5.5 %) against code 5 at typ, and mismatch at the process corners
       reached about 13 %, while the sign-off samples mismatch at typ only.
     - moderate
     - Not fixed in this revision. A centring (vbd diode from the sinks'
       8/8 um unit, replica of 10 instances, ladder refitted, vbd branch at
       200 uA) read every corner alike, but broke the operating point of
       sparam at typ and -20 C and of startup at typ, 3.465 V and 85 C.
     - testmode at every corner
   * - R4-3
     - Output offset 59 mV sigma over 30 samples, 157 mV in the eight
       sign-off seeds, so about 180 mV could reach the modulator's bias.
     - serious
     - Input stage EF1, sink and pair built from 6, 12 and 9 units a side,
       its level shift, sink and load resistors long and wide. The output
       stage's single Nx = 10 pairs and tails wait for its redraw.
     - offset (row offset, 8 samples at typ); make offset-spread (30)
   * - R4-4
     - fullswing fixed the source at 0.25 V a side, so the pads saw 0.426
       to 0.570 Vppd instead of 0.5, under a sine only, and start-up and
       power-down were never swept for Vce.
     - minor
     - Source levelled at every corner and temperature; PRBS7 case with
       12 ps edges at fast_hot; startup tracks every HBT through power-up,
       power-down and enable. The enable transients exceed 1.5 V and are
       pending (bias start with resistor-held collectors).
     - fullswing (row breakdown); fullswing_prbs (row breakdown_prbs);
       startup (rows startup_breakdown, *pending*, and
       startup_breakdown_off)
   * - R4-5
     - vcc and gnd ideal in the sparam bench, so the emitter followers'
       loops never met supply inductance.
     - minor
     - A network with 80 pH bumps on vcc and gnd; 105 pF of damped MIM
       decoupling between vcc and gnd in the hard block.
     - sparam (row stability, network supply)
   * - R4-6
     - outport swept at 40 points a decade and stopped at 13.34 GHz.
     - minor
     - outport on a linear grid to 14 GHz exactly; sparam's return losses on
       their own grid through 0.1 and 14 GHz, refused if either is missed.
     - outport (row of output_stage.toml); sparam; sparam_figures tests
   * - R4-7
     - The test-mode decks run at reltol 1e-3, checked at typ only.
     - minor
     - Checked at slow_cold and fast_hot against 1e-4 on the centred
       detector of R4-2 (same codes, 0.002 %); not again on the present one.
     - testmode at the three corners
   * - R4-8
     - gnuplot's enhanced text turned corner names into subscripts;
       schematic_threshold_ladder.png was shown in no document.
     - minor
     - Plots set noenhanced; the ladder picture is in the datasheet.
     - make plots, make schematic-plots
   * - R4-9
     - make ran the sequencer's flow alone, because the first target of an
       included fragment became the default goal, and printed no table.
     - serious for the user
     - .DEFAULT_GOAL set to all, which builds every view and prints the
       typical table.
     - makefile.test (default goal all, and a fragment-first case)
   * - R4-10
     - Test mode at full swing: detector input buffers at 1.79 V
       collector-emitter (fast_hot, -20 C); fullswing held test_en low.
     - serious
     - Buffer collectors on a divider to their output, closed by a switch
       in test mode.
     - fullswing, test mode on (row breakdown)
