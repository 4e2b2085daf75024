.. ----------------------------------------------------------------------------
.. design_review.rst   review findings and their coverage
.. ----------------------------------------------------------------------------

=====================
dhowdriver design review
=====================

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
     - One cycle table, done at cycle 19.
     - Icarus test of swing_seq (make check) checks done at cycle 19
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
