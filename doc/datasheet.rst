.. ----------------------------------------------------------------------------
.. datasheet.rst   dhowdriver datasheet
.. ----------------------------------------------------------------------------

==================================
dhowdriver linear modulator driver
==================================

1 Description
=============

dhowdriver is a DC-coupled linear differential driver for the modulator of a
coherent optical transmitter, built in IHP SG13G2 from npn13G2 HBTs on a single
3.3 V supply. Three gain stages, each an emitter follower (EF) into a
degenerated cascode pair, give about 15 dB into the 100 ohm differential
modulator. The stages follow the impedance-mismatching scheme of Rein and
Moeller ("Design considerations for very-high-speed Si-bipolar ICs operating
up to 50 Gb/s", IEEE Journal of Solid-State Circuits, 1996): every
low-impedance EF output drives the high-impedance base of a pair, and every
high-impedance collector drives a low-ohmic load, so each internal node has a
small RC product. The output stage parallels two degenerated cascode pairs
behind 50 ohm back-terminations with lumped shunt-peaking coils.

A test mode, powered only while test_en is 1, measures the output swing with
an AC-coupled peak detector, a 5-bit resistor threshold ladder and a clocked
comparator. The swing_seq sequencer runs a successive-approximation search and
returns the swing as a code, because the wafer-sort tester cannot reach the
signal band.

The block diagram shows the signal path, the bias and the test-mode read
chain.

.. code-block:: text

    inp,inn -- rsil 50R to vcc -- EF1 -- cascode pair (RE) -- s1 -- EF2 -- cascode pair -- s2
                                                                                          |
    outp,outn <-- 50R back-termination + peaking coil to vcc <-- 2 x cascode pair <-- EF3 -+
        |
        +-- peak detector -- threshold ladder -- comparator -- swing_seq --> code[4:0], done
    iref -- bias --> vbn vbt vbd vcas1..3        en, test_en -- level_up --> 3.3 V domain

The circuit figures in this datasheet are untrimmed ngspice results. The
output stage is drawn, and every figure of the signal chain comes from its
capacitance-only extraction inside the otherwise schematic chain
("extracted"); block figures that do not involve the output stage are of the
schematic. The long eyes of Section 8 come from the real-number model, whose
parameters are fitted to the extracted chain at each corner, and the
sequencer's timing from its routed layout. Each table names its run and its
source.

2 Pins
======

The hard block has the following pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vcc
     - supply
     - 3.135 to 3.465 V
     - driver, detector and level shifters
   * - vdd_core
     - supply
     - 1.08 to 1.32 V
     - sequencer and the low side of the level shifters
   * - gnd
     - ground
     - 0 V
     - the one ground and substrate
   * - inp, inn
     - input
     - DC at vcc
     - 50 ohm rsil termination to vcc on each side
   * - outp, outn
     - output
     - DC near vcc - 0.5 V
     - into the modulator, which terminates each side in 50 ohm to vcc
   * - iref
     - input
     - about 1.9 V
     - 100 uA from the platform reference (1.2 V across 12 kohm rppd), which
       must comply up to 2.2 V
   * - en
     - input
     - vdd_core CMOS
     - 1 turns the driver bias on
   * - test_en
     - input
     - vdd_core CMOS
     - 1 powers the detector and releases the sequencer
   * - clk, rst_n, start
     - input
     - vdd_core CMOS
     - tester clock (100 MHz at most), asynchronous reset, one measurement per
       start pulse
   * - code[4:0], done
     - output
     - vdd_core CMOS
     - swing code, valid while done is 1

The output level relies on a 50 ohm termination to vcc on each output. At wafer
sort, where the modulator is absent, the probe card must terminate outp and
outn with 50 ohm each to vcc. Without it each output carries its 20 mA into the
back-termination alone, rests near vcc - 1.0 V, and the output cascodes
saturate.

With en at 0 the bias steers iref to gnd and clamps every base line, and the
vcc current stays below 100 uA (the platform reference itself excluded). Every
level shifter gives its off output while vdd_core is absent, because vcc may
rise first. A vdd_core detector in each shifter clears its latch then, so the
off state is its only state, and costs under 1 uA from the shifter's high
supply while vdd_core is up (det_level_up block bench at every corner and
crossing, schematic).

3 Operating conditions
======================

The block is specified over the conditions below. The sign-off corners and
the crossed corners that cover them are given in Section 10.

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - vcc
     - 3.135 to 3.465 V
   * - vdd_core
     - 1.08 to 1.32 V
   * - Junction temperature
     - -20 to 85 C
   * - Source
     - 50 ohm per side at vcc, through an 80 pH bump onto a 50 fF pad
   * - Load
     - per side an 80 pH bump and 50 fF pad, then 50 ohm to vcc in parallel
       with 5 ohm in series with 100 fF
   * - iref
     - 100 uA into the pin, compliant to 2.2 V

4 Electrical characteristics
============================

The table gives the specification's limits and the project's own rows, the
typical corner (tt, 3.3 V, 27 C) and the worst case over the sign-off
corners, temperatures and mismatch samples, all from the whole sign-off run
of .ci/run on a clean clone of revision bd9b867, whose signal path is the
present one. The test-mode readings and the S-parameters at typ and -20 C
come from the whole sign-off run in the work tree on revision 7651cbf, whose
signal path and detector are the present ones, because revision bd9b867
also held a detector change that is not part of this revision (Section 5.4).
The signal chain runs with the output stage extracted, and the test-mode
readings run the whole block, output stage extracted, with the sequencer
acting.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Typical
     - Worst case
   * - Differential gain Sdd21 at 1 GHz
     - at least 12 dB
     - 15.0 dB
     - 14.5 dB (slow_cold, 85 C)
   * - -3 dB bandwidth
     - at least 20 GHz (30 GHz stretch)
     - 47.2 GHz
     - 24.3 GHz (slow_cold, 85 C)
   * - Peaking
     - at most 2 dB
     - 0 dB
     - 0 dB
   * - Sdd11, 0.1 to 14 GHz
     - at most -10 dB
     - -22.5 dB
     - -15.5 dB (slow_cold, 85 C)
   * - Sdd22, 0.1 to 14 GHz
     - at most -10 dB
     - -15.6 dB
     - -13.4 dB (slow_cold, 85 C)
   * - Rollett mu, 0.1 to 100 GHz, reactances varied by 20 %, supply network
     - above 1
     - 1.142
     - 1.135 (slow_cold, -20 C)
   * - DC gain against Sdd21 at 1 GHz (own row)
     - within 0.5 dB
     - +0.28 dB
     - +0.30
   * - Growth of a 0.05 Vppd step from 0.3 ns to 200 ns (own row)
     - within 6 %
     - 2.86 %
     - 2.87
   * - Differential output offset at rest (own row)
     - at most 100 mV
     - 
     - 36.4
   * - THD, harmonics 2 to 6, 1.0 Vppd at 2 GHz
     - at most 3 %
     - 0.98 %
     - 0.99 % (fast_hot); 1.09 % (typ, mismatch sample 6 of 8)
   * - Largest HBT collector-emitter voltage, 3.465 V, 0.5 Vppd at the pads,
       test mode off at 2 GHz and on at 2 GHz and 250 MHz
     - at most 1.5 V
     - 1.38 V (-20 C)
     - 1.39 V (slow_cold, -20 C)
   * - The same under PRBS7 with 12 ps edges (own row)
     - at most 1.5 V
     - 
     - 1.42 V (fast_hot, -20 C)
   * - The same through power-up, power-down and enable (own row)
     - at most 1.5 V
     - 3.34 V (3.3 V)
     - 3.51 V (fast_hot, 85 C), pending
   * - Collector-base voltage of HBTs held off in power-down (own row)
     - at most 5.1 V
     - 
     - 3.47 V (3.465 V)
   * - Supply power, test mode off
     - at most 500 mW
     - 338.9 mW
     - typical only
   * - PRBS7 eye height, 28 Gb/s, 0.25 Vppd in
     - at least 0.5 V
     - 1.12 V
     - 1.04 V (slow_cold)
   * - Bias settling after vcc or en
     - at most 200 ns
     - 21.5 ns
     - 24.8 ns (slow_cold)
   * - vcc current in power-down
     - at most 100 uA
     - 2.79 uA
     - 2.85 uA (fast_hot)
   * - Swing reading at 0.5 Vppd, 250 MHz
     - within 10 %
     - 0.75 %
     - 6.76 % (slow_cold); 6.90 % (typ, mismatch sample 4 of 8)
   * - Swing reading at 1.0 Vppd, 250 MHz
     - within 10 %
     - 0.20 %
     - 5.47 % (slow_cold); 3.47 % (typ, mismatch sample 8 of 8)
   * - Swing readings with the probe-card load
     - within 10 %
     - 0.75 %, 0.20 %
     - typical only

The stretch bandwidth of 30 GHz is met at every corner and temperature but
slow_cold at 85 C (24.3 GHz); the row is printed and gates nothing. The
response holds a shelf 2 to 2.7 dB below its 1 GHz value from about 15 GHz
up, set by the RC degeneration of the first two pairs, so the -3 dB point
moves far for a small change of the shelf (Section 4.1).

4.1 Frequency response
----------------------

Sdd21 of the present design, relative to its 1 GHz value, is given below at
four corners (sparam bench, load network, extracted, from the sign-off run of
.ci/run on revision bd9b867). The gain falls by about 1 dB up to 7 to 10 GHz,
as in the earlier revision, then holds a shelf, which the RC degeneration of
the first two pairs sets, and falls past it. At fast_hot and -20 C the shelf
rises by 1.3 dB near 60 GHz and stays 0.4 dB below the 1 GHz value.

.. list-table::
   :header-rows: 1

   * - Frequency
     - typ, 27 C
     - slow_cold, 85 C
     - fast_hot, -20 C
     - fast_hot, 85 C
   * - 4 GHz
     - -0.42 dB
     - -0.65 dB
     - -0.25 dB
     - -0.28 dB
   * - 10 GHz
     - -1.33 dB
     - -1.82 dB
     - -0.89 dB
     - -1.02 dB
   * - 20 GHz
     - -1.83 dB
     - -2.59 dB
     - -1.32 dB
     - -1.60 dB
   * - 30 GHz
     - -2.28 dB
     - -3.70 dB
     - -1.65 dB
     - -2.14 dB
   * - 40 GHz
     - -2.74 dB
     - -5.44 dB
     - -1.71 dB
     - -2.55 dB
   * - 60 GHz
     - -3.63 dB
     - -10.5 dB
     - -0.44 dB
     - -2.71 dB

The plot below shows the earlier revision (make plots at revision 7a6e561,
before the repairs of Section 4.5), because make plots was not run again on
the present design.

.. figure:: sparam.png

   Sdd21, Sdd11 and Sdd22 at three corners, earlier revision (generated by
   make plots, extracted).

4.2 Distortion and eye
----------------------

THD against output swing was taken with a 2 GHz tone at typical on the
earlier revision (thd_sweep block bench, make plots at revision 7a6e561,
extracted). It stayed under the 3 % limit up to about 1.5 Vppd. The present
design gives 0.98 % at 1.0 Vppd at typical in the thd row.

.. figure:: thd_swing.png

   THD over harmonics 2 to 6 against output swing at 2 GHz, typical, earlier
   revision (generated by make plots, extracted).

The eye below is the earlier revision's output for a 28 Gb/s PRBS7 pattern at
0.25 Vppd input (prbs bench, make plots at revision 7a6e561, extracted), 1.23 V
high at typical. The present design gives 1.12 V at typical and 1.04 V at
slow_cold in the prbs rows. Its source now starts from its middle level, so
every HBT starts near the mean temperature that the pattern holds it at, and
the differential mean of the output is 5.2 and 5.3 mV in the second and third
pattern periods at typical, where the pattern's own mean is about 5 mV; from
the first bit's level it was -7.9, 0.3 and 3.4 mV over the three periods
(prbs at typical on revision 7651cbf).

.. figure:: prbs_eye.png

   PRBS7 eye at 28 Gb/s, typical, earlier revision (generated by make plots,
   extracted).

4.3 Offset and distortion under mismatch
----------------------------------------

THD and the DC output offset were taken over 30 fixed-seed mismatch samples
at typical (make signal-offset, thd bench, extracted output stage, on the
revision that this datasheet describes).

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Worst
     - Mean + 3 sigma
   * - THD, 1.0 Vppd, 2 GHz
     - 1.22 %
     - 0.22 %
     - 1.83 %
     - 1.89 %
   * - HD2
     - -51.0 dBc
     - 10.6 dB
     - -36.5 dBc
     -
   * - HD3
     - -39.6 dBc
     - 0.5 dB
     - -38.6 dBc
     -
   * - Differential output offset
     - +0.7 mV
     - 59 mV
     - -162 mV
     -

HD2 follows the offset at the output stage's input. The table above is of
the revision before the low-frequency and offset repairs (make
signal-offset on revision d8b9fd4) and was not run again. The offset of the
present design is given in Section 4.5.

The kit draws npn13G2 mismatch for each instance whatever its Nx, so one
large device carries the mismatch of a single unit. The devices built from
separate Nx = 1 units are listed below. The output stage's pairs, tails,
cascodes and EF3 sink are single devices (Nx = 10, 10, 10 and 6), and only
its EF3 is split. Its tails drop 0.1 V on their emitter resistors, so each
tail's Vbe mismatch moves its current by about 2.6 %, and the output stage
gives 20 to 30 mV sigma of the output offset on its own. It is split with
its redraw.

.. list-table::
   :header-rows: 1

   * - Stage
     - EF
     - EF sink
     - Pair
     - Tail
   * - input stage
     - 6 a side
     - 12 a side
     - 9 a side
     - 3 a side
   * - interstage
     - 4 a side
     - 6 a side
     - 18 a side
     - 6 a side
   * - output stage
     - 5 a side
     - one Nx = 6
     - two Nx = 10
     - two Nx = 10

4.4 Stability
-------------

Stability is judged by the Rollett mu factor from 0.1 to 100 GHz, in
differential and common mode, for the loaded network and for five networks
whose bump inductances and pad and electrode capacitances are varied by 20 %.
The sparam bench prints the least mu of every network with its frequency. The
least over all networks, from the sign-off run of CI on revision a950bf0 with
the output stage extracted, is given below with the network that sets it.

.. list-table::
   :header-rows: 1

   * - Corner
     - -20 C
     - 27 C
     - 85 C
   * - typ
     - 1.142 at 50 GHz (stab3)
     - 1.142 at 50 GHz (stab3)
     - 1.142 at 50 GHz (stab3)
   * - slow_cold
     - 1.135 at 53 GHz (stab5)
     - 1.135 at 53 GHz (stab5)
     - 1.136 at 53 GHz (stab5)
   * - fast_hot
     - 1.153 at 50 GHz (stab3)
     - 1.153 at 50 GHz (stab3)
     - 1.152 at 50 GHz (stab3)

Each peaking coil carries a 100 ohm rppd across it, which keeps the
back-termination resistive above about 40 GHz, so Sdd21 falls monotonically
past its bandwidth.

4.5 Gain below 100 MHz and output offset
----------------------------------------

Each gain HBT heats by Rth Vce Ic and its Vbe falls by about 1.7 mV/K, so a
degenerated pair sees a negative emitter resistance that acts only below
some tens of MHz, with a time constant of about 13 ns in the chain. ngspice's
.ac gives this part with the wrong sign, so the lowfreq bench takes the gain
from DC to 1 GHz from a DC sweep across a 0.05 Vppd step at the pads,
against Sdd21 at 1 GHz from .ac in the same network, and holds the step for
200 ns to measure its growth after the first 0.3 ns. A 0.25 Vppd step is
printed as well. The table compares the revision before the repairs (d8b9fd4,
the lowfreq deck run on its netlists) with the present design (sign-off run
of .ci/run on revision bd9b867), both extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain against 1 GHz, before
     - now
     - 0.05 Vppd step growth, before
     - now
     - 0.25 Vppd step growth, before
     - now
   * - typ
     - +1.10 dB
     - +0.28 dB
     - 12.7 %
     - 2.86 %
     - 10.6 %
     - 2.60 %
   * - slow_cold
     - +1.07 dB
     - +0.30 dB
     - 12.0 %
     - 2.87 %
     - 10.4 %
     - 2.65 %
   * - fast_hot
     - +1.11 dB
     - +0.24 dB
     - 13.1 %
     - 2.64 %
     - 10.6 %
     - 2.39 %

Each stage's share was found by switching self-heating off in its HBTs
(selft=0, a diagnostic only) at typical. Before the repairs the shares of
the 0.05 Vppd step were 6.0 points (input stage), 3.9 (interstage) and 3.4
(output stage). Now they are 0.3, 0.0 and 2.6 points. With every HBT's
self-heating off the step is flat to 0.03 % at both heights, so no other slow
part is left. The input stage got 9 pair units a side and 51 ohm of
degeneration, and the interstage 18 pair units, with each cascode line lower
(pair Vce 0.75 V and 0.7 V). EF1 and EF2 carry 1 and 1.5 mA a unit, because
a follower's own heating has the opposite sign and offsets part of its
pair's. The output stage keeps its area until its redraw, and its cascode
line is only 0.1 V lower, because 0.25 V took its cascodes to 1.57 V under
PRBS7 at 3.465 V. The design target of 0.25 dB is therefore missed at
every corner, and the limit of 0.5 dB is met.

The differential output offset at rest is held by the offset row on eight
mismatch samples at typical, and was taken over 30 samples by make
offset-spread on revision bd9b867 (offset bench, extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before (30 samples)
     - Now (30 samples)
     - Now, sign-off seeds 1 to 8
   * - sigma
     - 59 mV
     - 41.2 mV
     -
   * - mean
     - +0.7 mV
     - +14.4 mV
     -
   * - worst
     - -162 mV
     - +130.1 mV (sample 19), -117.1 mV (sample 28)
     - 36.4

Two of the 30 samples lie over the row's 100 mV, so the 30 mV sigma that the
plan aims at is not reached. With mismatch switched off everywhere but one
block at a time (24 seeds, operating points), the output stage alone gives
20 to 30 mV sigma, the interstage about 25 mV and the input stage about
20 mV. The rest waits for the output stage's redraw (Section 4.3).

5 Test mode
===========

With test_en at 1 the detector switch powers vcc_det and the detector's bias
line vbd starts; with test_en at 0 both are off, and the detector draws
0.25 nA from vcc (power bench, typical, schematic). The peak detector is
AC-coupled to outp and outn through an EF buffer on each side and holds
det_pk at the peak of the full-wave rectified swing less a Vbe, while a
matched replica holds det_ref at the common mode less a Vbe. The ladder
current (83 uA, derived from iref) lowers det_pk by the trial threshold and is
also the hold current of det_pk. The comparator compares the ladder tap with
det_ref seen through a matched rppd string, so both of its inputs have the
same source resistance. The thresholds are ratios of rppd resistors times
1.2 V, with a PTAT part from the replica's current density.

In test mode each buffer's collector is fed from a divider of 2.2 kohm to vcc
and a thick-oxide pMOS switch to the buffer's own output, whose on-resistance
(about 1.4 kohm at typical, 1.1 to 2.0 kohm over the corners and
temperatures)
is the lower leg. The collector then follows about 0.4 of the output swing
through about 0.9 kohm. At full swing and 3.465 V the buffers' Vce stays
between 0.53 and 1.22 V with a 250 MHz tone. With a 2 GHz tone it reaches
1.15 V, and the buffers saturate at the output's positive peaks (0.12 V at
least). Both figures hold over the three corners at -20 and 85 C (fullswing
bench). With test_en at 0 the switches are open, so each collector rests on
vcc, each output carries only the open switch's 2 fF, and no junction
conducts from the outputs.

The code stands for the middle of its interval. The swing it reports is

    swing = 0.35 V + code x 0.95 V / 31   (differential peak-to-peak)

and the threshold of code n lies half a step (15.3 mV of swing) below that
value. A reading takes 23 cycles of the tester clock (Section 6).

5.1 Transfer curve
------------------

The transfer curve gives the code against the output swing at typical, from
the schematic of the peak detector, ladder, comparator and sequencer, with the
ladder's trial sequence as in the block (make transfer, det_transfer block
bench). Each edge is located from the comparator's input at every strobe of
two rounds of readings, to better than 2 mV of swing. All 32 codes are read,
the code widths lie between 0.61 and 1.45 LSB, and the edges span 0.359 to
1.273 Vppd against 0.365 to 1.284 Vppd of the code law (30.50 mV a code
against 30.65 mV). The MSB edge lies 0.6 LSB high, which makes code 15
1.45 LSB and code 16 0.61 LSB wide.

.. figure:: transfer_curve.png

   Swing code against output swing at typical (generated by make transfer,
   schematic).

5.2 Error budget
----------------

The reading error at 0.5 Vppd is split as follows. One mV at the comparator
input is 5.0 mV of swing, 1.0 % of 0.5 Vppd. The noise line is an estimate
from .noise (det_noise block bench, typical, schematic), because transient
runs are noise-free: 0.31 mV rms at the comparator's decision point, the hold
node and ladder included, against an LSB of 6.2 mV there. The comparator has
no auto-zero.

.. list-table::
   :header-rows: 1

   * - Source
     - Allowance
     - Estimate (schematic)
   * - quantization, codes linear from 0.35 to 1.3 Vppd
     - 3.0 %
     - 3.1 % (half an LSB)
   * - detector law over corners and temperature
     - 1.0 %
     - about 4 % (slow_cold one code high)
   * - mismatch, 3 sigma (peak against replica, ladder current, comparator)
     - 3.5 %
     - 5.2 % from the per-device budget (1.7 mV sigma)
   * - noise, 3 sigma, estimate from .noise
     -
     - 0.9 %
   * - ripple, droop, settling
     - 1.0 %
     - 0.6 %
   * - driver offset after AC coupling
     - 0.5 %
     - 0.5 %

The law and mismatch lines exceed their allowances. The readings still meet
10 % at every corner and mismatch sample of the sign-off (Section 4).

The comparator and the matched devices were sized from the per-device offset
budget below (1 sigma, referred to the comparator input).

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - At the comparator input
   * - input pair
     - 50/2 um, 100 um2 a side
     - 0.99 mV
   * - loads
     - rppd 1 by 61.4 um
     - 0.24 mV
   * - latch pair
     - 20/2 um, 40 um2
     - 0.43 mV
   * - latch cross pairs
     - 2/0.45 um
     - about 0.5 mV
   * - ladder sink against the vbd diode
     - 8 units of 64 um2
     - 0.5 mV at 0.5 Vppd
   * - peak devices against replica
     - 16 and 16 against 16 instances
     - about 1.0 mV
   * - total, root sum of squares
     -
     - about 1.7 mV

5.3 Test-mode drive
-------------------

The testmode benches level their drive before they read: a short run of the
same deck at the same corner and sample measures the core's 250 MHz gain at
both swings, and the readings run at the levels it gives. The readings are
judged against the measured output amplitude. The drive error is printed as
testmode.drive_error_pct, 0.23 % at worst in the sign-off run of CI on
revision a950bf0.

5.4 Readings at the corners
---------------------------

The readings are those of the earlier detector. Without mismatch 0.5 Vppd
reads code 5 at typ, one code high at slow_cold (6.76 %) and within 0.84 %
at fast_hot (testmode, whole sign-off run in the work tree on revision
7651cbf, whose detector is the present one). A centring of the thresholds'
corner and temperature terms was built and reads codes 5, 21 and 5 at every
corner, with eight mismatch samples at slow_cold and fast_hot within -7.04
and +6.80 %. It is not part of this revision, because with it the sparam
bench found no operating point at typ and -20 C and the startup bench
stopped at typ, 3.465 V and 85 C (timestep too small at the bias block's
reference HBT), so the corner sampling target is not part of it either.

The test-mode decks run at reltol 1e-3. On that centred detector at
slow_cold and fast_hot both 1e-3 and 1e-4 read codes 5, 21 and 5 with
amplitudes within 0.002 %, and a run took 321 to 374 CPU seconds at 1e-3
against 572 to 616 at 1e-4, over the 6 CPU minutes that the sign-off budget
gives the bench, so 1e-3 stays. It was not checked again on the present
detector.

6 Sequencer
===========

swing_seq is the successive-approximation sequencer of the test mode, written
in synthesisable SystemVerilog and placed and routed with the kit's standard
cells in the vdd_core domain. It drives the ladder's trial code, the
comparator's strobe and the detector's reset, and returns the swing code to
the tester.

6.1 Timing
----------

swing_seq runs from the tester clock, at most 100 MHz (10 ns a cycle), and
every output is a register that changes on a rising edge of clk. The cycle
in which start is sampled at 1 is cycle 0, and cycle n begins at the n-th
rising edge after it. A reading takes 23 cycles (230 ns at 100 MHz) from that
edge to done.

The outputs follow the schedule below during a search, where b4 to b0 are the
decided bits of the result.

.. list-table::
   :header-rows: 1

   * - Cycle
     - det_rst
     - code (trial applied)
     - cmp_clk
     - done
   * - 1 to 2
     - 1
     - 00000
     - 0
     - 0
   * - 3 to 7
     - 0
     - 00000
     - 0
     - 0
   * - 8 to 9
     - 0
     - 10000
     - 0
     - 0
   * - 10
     - 0
     - 10000
     - 1, decides b4
     - 0
   * - 11 to 12
     - 0
     - b4 1 0 0 0
     - 0
     - 0
   * - 13
     - 0
     - b4 1 0 0 0
     - 1, decides b3
     - 0
   * - 14 to 15
     - 0
     - b4 b3 1 0 0
     - 0
     - 0
   * - 16
     - 0
     - b4 b3 1 0 0
     - 1, decides b2
     - 0
   * - 17 to 18
     - 0
     - b4 b3 b2 1 0
     - 0
     - 0
   * - 19
     - 0
     - b4 b3 b2 1 0
     - 1, decides b1
     - 0
   * - 20 to 21
     - 0
     - b4 b3 b2 b1 1
     - 0
     - 0
   * - 22
     - 0
     - b4 b3 b2 b1 1
     - 1, decides b0
     - 0
   * - 23 onwards
     - 0
     - b4 b3 b2 b1 b0
     - 0
     - 1

Each trial code is applied at the end of the cycle before its two settling
cycles, so the ladder holds it for 20 ns before cmp_clk rises. The
comparator's decision must be valid at the rising edge that ends the strobe
cycle, 10 ns after cmp_clk rises, where it is sampled into the bit under
trial. The result stays on code with done at 1 until the next start, reset
or fall of test_en.

A start sampled during a search restarts it from cycle 1 with code at 00000,
and a start held for several cycles restarts it at each of them. rst_n is an
asynchronous reset, active low, that sets code, done, cmp_clk and det_rst to
0 at once. While test_en is 0, the same outputs go to 0 at the next rising
edge and start is ignored. After either, the sequencer stays idle until the
next start and never resumes the search it left.

6.2 Bench
---------

The sequencer bench runs the RTL of swing_seq in Icarus Verilog 13.0 around a
behavioural detector and comparator on the code law of Section 5, so no
circuit takes part. The hold node is discharged by det_rst and while test_en
is 0, charges towards the swing with a 5 ns time constant and never droops.
The comparator compares it with the threshold of the trial code on each
rising edge of cmp_clk, 0.8 ns before its output changes, and its output is
unknown until its first strobe after test_en rises. Every output is checked
in every cycle of each search against the schedule above, with the expected
result counted from the code law. The bench covers the cases below.

.. list-table::
   :header-rows: 1

   * - Case
     - Readings
   * - every code with the swing at its middle and 0.1 mV inside each edge,
       from code 31 down so that the swing falls across every edge; the
       open outer edges of codes 0 and 31 are taken half a step beyond their
       nominal swing
     - 96
   * - no swing, and 2.0 Vppd (over range)
     - 3
   * - result held for 30 cycles after done
     - 1
   * - start during a search, at the end of each cycle 1 to 23
     - 23
   * - test_en dropped in each cycle 1 to 23, start while it is 0, then a
       new reading
     - 23
   * - rst_n asserted between clock edges in each cycle 1 to 23, start while
       it is 0, then a new reading
     - 23

The reset test asserts rst_n at power-up, before the first clock edge, and
counts an unknown (X or Z) sample of code, done, cmp_clk or det_rst each
nanosecond from then on. The bench ran 169 readings and 5180 checked cycles
in 58 us of simulated time, and printed the figures below (signoff sim
signoff/dhowdriver.toml seq_bench --corner typ on revision 89ff06d).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - failures
     - 0
     - 0
   * - unknown_outputs
     - 0
     - 0

With the planted fault done_before_lsb, which raises done in cycle 22 while
the LSB is still on trial, the same bench prints failures = 875 and
unknown_outputs = 0, so the row sequencer_bench fails.

6.3 Layout and timing closure
-----------------------------

swing_seq is synthesised with the kit's stock SG13G2 standard cells and placed
and routed by the ORFS flow for ihp-sg13g2 (scripts/seq_flow.tcl, settings in
flow/swing_seq). The flow repairs timing with the slow (1.08 V, 125 C) and the
fast (1.32 V, -40 C) Liberty corners loaded together. The routed block is then
timed with one corner loaded at a time, on the parasitics that OpenRCX
extracted from the routed layout (the flow's own 6_final.spef, one nominal RC
set), with propagated clocks and a 5 % derate (0.95 early, 1.05 late). The
clock is 10 ns with 0.2 ns of setup and 0.05 ns of hold uncertainty. Tester
inputs arrive 0.5 to 3.0 ns after the clock edge, cmp 1.0 to 4.0 ns after it,
and every output has 2.0 ns of the next cycle outside the block.

The table gives the figures of the routed layout from the command bench
seq_flow (``signoff sim signoff/dhowdriver.toml seq_flow --corner typ``) on
revision edbb9e3. Repeated runs on 5058e54 and 9a8cfd2 gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Standard cells, fillers excluded
     - 98 (13 flip-flops)
   * - Cell area
     - 1422 um²
   * - Core and die
     - 65 by 65 um core, 101.8 by 101.8 um die with the supply rings
   * - Core utilisation
     - 33.4 %
   * - Setup slack, slow corner
     - 5.220 ns
   * - Setup slack, fast corner
     - 5.572 ns
   * - Hold slack, slow corner
     - 0.388 ns
   * - Hold slack, fast corner
     - 0.134 ns
   * - Detailed-routing DRC violations
     - 0
   * - Antenna violations after routing
     - 0
   * - Flow time, one thread, with both timing sessions
     - 55 to 80 s (the higher figure with the machine loaded)

The worst setup path runs from cmp to code[2], and the worst hold path is a
code register's own feedback at the fast corner. Both slack rows
(sequencer_setup, sequencer_hold) and the routing row (sequencer_route) are
met. The picture below is drawn by OpenROAD from the same routed database,
with the filler cells hidden.

.. figure:: swing_seq_layout.png

   Routed swing_seq (generated by make flow).

7 Layout of the output stage
============================

The output stage is the drawn block of dhowdriver. One Magic script places
the kit's devices, drawn by the kit's PCells, and draws the wiring, and
`make layout` builds it from source. The shunt-peaking coils stay outside as
lumped models, reached through ltp and ltn.

The stage measures 154.0 by 112.5 um. The four output columns form a
cross-quad about the vertical axis and the horizontal output channel: pair a
in the upper row and pair b in the lower row, with each pair's halves mirror
images about the axis, so the p and n halves share one centroid. Each column
stacks cascode, pair device, tail and tail resistor, joined by Metal3 sheets
as wide as the devices, with the cascodes facing the output channel and the
tail resistors under the gnd rails above and below. Each cascode's collector
is taken out in Metal1 on the side away from its emitter, because collector
straps beside the emitter fed the output back around the cascode and cost
most of the chain's stability margin. The degeneration resistors lie across
the axis between the halves of their pair. outp and outn are mirror images
that cross once at the centre (TopMetal2 and TopMetal1), and b3p and b3n
cross once in the central gap (Metal4 and Metal5). The EF3 rows, five
separate units a side, and the back-terminations sit at the outer edges, and
the EF3 collector supply, its decoupling and the cascode base bypass lie
above the core.

.. figure:: output_stage_layout.png

   Output stage layout (generated by make layout-plot from the built layout).

The drawn stage is checked by the sign-off configuration of kind analog,
whose results in the run of CI on revision a950bf0 are given below.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - 0 errors (density and antenna rules are for the whole die and are not run)
   * - LVS against the schematic
     - 41 devices and 11 ports match
   * - Extraction
     - capacitance only, 562 fF of wiring in all
   * - Sdd22, 0.1 to 14 GHz, the extracted stage alone, fed from the interstage
     - -16.9 dB at typical, -14.4 dB worst (slow_cold, 85 C), limit -10 dB
   * - Planted layout fault (a Via1 row left out of both degeneration resistors' heads)
     - caught by LVS

The extracted wiring adds about 35 fF to each output (outp 44.9 fF, outn
43.2 fF in all, against 10 fF estimated on the schematic), 24.5 fF to each
EF3 output b3 and 25 fF to each pair emitter.

8 Real-number model
===================

The fits, agreement figures and eyes of this section are of the revision
before the repairs of Section 4.5. On the present design the sign-off run of
.ci/run on revision bd9b867 gives a model 1 dB compression swing of 1.774,
1.752 and 1.797 Vppd at typ, slow_cold and fast_hot, agreeing with the chain
within 0.03, 0.04 and 0.01 dB, and a least PAM-4 eye ratio of 0.760, 0.691
and 0.847. Its filter is fitted up to 1.1 times the chain's bandwidth, from
two starts, because the chain's shelf at fast_hot (Section 4.1) and its
steep fall past it cannot both be followed by one zero.

The real-number model (rtl/dhowdriver_model.sv) describes the driver as a
Wiener model, a linear filter followed by a static compression, from the
differential source EMF to the differential voltage across the modulator. It
also describes the test detector as a law from output swing to held level,
followed by a successive-approximation search of the ladder's thresholds. It
runs the records that are too long for the transistors, the PRBS15 NRZ eye
and the PAM-4 eye. Its parameters are fitted at each corner by the model
bench, from block runs of the chain and the detector at that corner, and are
never typed in.

8.1 Equations
-------------

The signal path is

    v(s)  = gain (1 + s/wz) / (1 + s/(Q w0) + s^2/w0^2) x emf(s)
    out   = offset + vsat tanh(v / vsat)

where emf is the differential EMF of the 50 ohm sources and out is
v(mp) - v(mn) at the modulator. The filter is discretised by the bilinear
transform, prewarped at w0, at 32 samples per unit interval of 28 GBd
(896 GS/s). At every corner the fitted Q lies below 0.5, so the two poles are
real. The zero lies near the lower pole and models the gentle fall of the
gain from 0.3 to 10 GHz (15.61 to 14.65 dB at typical). The higher pole sets
the bandwidth.

The detector holds the peak-to-peak output swing since det_rst and turns it
into the level det_pk - det_ref by the law

    held = law_slope x swing + law_offset + law_log x ln(swing)

For each bit from the MSB, the trial code c is kept when held exceeds the
ladder drop of tap c, as the comparator decides it. The reported swing is
0.35 V + code x 0.95 V / 31.

The model runs in Verilator 5.046. Verilator accepts the unpacked real
parameter array of the 32 ladder drops, which Icarus rejects, and it builds
the model in about 10 s and runs both eyes (2.2 million samples) in about
2 s.

8.2 Parameter fits
------------------

The model bench (signoff bench model, scripts/model_run.tcl) runs two decks
through the sign-off's kit header and netlist at the corner, with the output
stage extracted, one after the other on one thread:

- benches/model/chain.sp, the whole core between 50 ohm sources and the
  modulator load: an .ac from 0.1 to 100 GHz, a DC sweep of the differential
  EMF from -0.5 to 0.5 V, and a 1 GHz tone whose amplitude steps every 1 ns;
- benches/model/detector.sp, the detector with the bias block and an output
  stand-in of 25 ohm per side: five 250 MHz swings from 0.3 to 1.4 Vppd,
  each after a det_rst, with code 31 set so that every ladder tap shows its
  drop below det_pk at once.

The biquad is fitted to the magnitude of the .ac in dB from 0.1 GHz to 1.5
times the measured bandwidth. The tanh is fitted to the odd part of the DC
sweep up to 1.5 dB of compression, which takes in the compression of all
three stages. The law is a least-squares fit to the five swings. The fits
are checked as follows, and a fit outside its bound stops the bench with an
error.

.. list-table::
   :header-rows: 1

   * - Fit
     - Bound
     - Reason
   * - biquad magnitude up to the bandwidth
     - 0.5 dB
     - gain and bandwidth carried within a small share of their margins
   * - biquad bandwidth against the chain's
     - 5 %
     - as above
   * - tanh against the static curve
     - 0.25 dB
     - half the 0.5 dB agreement limit, leaving half to the difference
       between the static curve and the 1 GHz tone
   * - law against each step
     - 1 mV
     - 1 % of a 0.5 Vppd reading, the detector law's allowance

The fitted parameters at the three corners are given below (model bench,
output stage extracted, revision ead260b).

.. list-table::
   :header-rows: 1

   * - Parameter
     - typ
     - slow_cold
     - fast_hot
   * - gain (EMF to modulator, V/V)
     - 3.021
     - 2.737
     - 3.249
   * - Sdd21 at 1 GHz of the fit
     - 15.56 dB
     - 14.69 dB
     - 16.21 dB
   * - zero wz / 2 pi
     - 3.08 GHz
     - 3.01 GHz
     - 3.12 GHz
   * - w0 / 2 pi, Q
     - 9.71 GHz, 0.273
     - 8.87 GHz, 0.286
     - 10.60 GHz, 0.259
   * - real poles
     - 2.88, 32.7 GHz
     - 2.78, 28.3 GHz
     - 2.97, 37.9 GHz
   * - -3 dB bandwidth, fit against chain
     - 28.8 against 28.9 GHz
     - 24.3 against 24.8 GHz
     - 34.4 against 33.4 GHz
   * - biquad error up to the bandwidth
     - 0.15 dB
     - 0.14 dB
     - 0.15 dB
   * - vsat
     - 1.370 V
     - 1.342 V
     - 1.386 V
   * - tanh error up to 1.5 dB of compression
     - 0.10 dB
     - 0.13 dB
     - 0.08 dB
   * - offset
     - 0.2 uV
     - 0.2 uV
     - 0.2 uV
   * - law_slope, law_offset, law_log
     - 0.2334, -26.3 mV, -15.9 mV
     - 0.2337, -24.1 mV, -13.1 mV
     - 0.2338, -29.6 mV, -20.3 mV
   * - law error
     - 0.08 mV
     - 0.03 mV
     - 0.06 mV
   * - ladder drop at codes 0 and 31
     - 65.5, 264.8 mV
     - 63.2, 254.4 mV
     - 67.6, 273.9 mV

The offset is that of the design without mismatch. The model bench runs no
mismatch samples.

8.3 Agreement
-------------

The model's 1 dB compression output swing is compared with the chain's on
the same 1 GHz tone. The chain's tone steps through twelve amplitudes, 1 ns
each, that the small-signal gain would turn into 0.2 to 3.0 Vppd. The model
is driven with the EMF amplitudes measured from the chain's own record. For
both, one DFT over each step gives the input and output fundamentals, the
gain is referred to that of the first step, and the output swing (twice the
output fundamental) at 1 dB of compression is interpolated through the three
steps about it. The same Tcl code measures both records.

The results at the three corners follow (model bench, revision ead260b). The
specification holds the error to 0.5 dB at typical.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Chain (output stage extracted)
     - Error
   * - typ
     - 1.746 Vppd
     - 1.718 Vppd
     - 0.14 dB
   * - slow_cold
     - 1.709 Vppd
     - 1.689 Vppd
     - 0.10 dB
   * - fast_hot
     - 1.768 Vppd
     - 1.746 Vppd
     - 0.11 dB

The model's compression swing is also held by the project's own row
model_compression at every corner, at 1.14 Vppd or more. A tanh that gives
the specification's 3 % THD (harmonics 2 to 6) at exactly 1.0 Vppd has
vsat = 0.898 V and compresses 1 dB at 1.14 Vppd, so a driver whose fitted
tanh compresses lower would miss the THD limit. The planted fault
interstage_tails_at_input_size draws the interstage's tail resistors at the
input stage's 4 um width instead of 8 um, which halves the interstage tails.
The model then compresses at 1.097 Vppd at typical, 1.086 Vppd at slow_cold
and 1.119 Vppd at fast_hot, and the row fails at every corner. The thd bench
at typical gives 3.30 % for the same fault, so the row and the THD limit
agree (model and thd benches on a patched copy of revision a68e437).

8.4 Eyes
--------

The model runs a PRBS15 (x^15 + x^14 + 1, from all ones) NRZ eye at 28 Gb/s
and a PAM-4 eye at 28 GBd. The PAM-4 symbols are the PRBS15 bits taken in
pairs and Gray coded, so two pattern periods give 32767 symbols. Both source
EMFs have linear edges of 12 ps from 10 to 90 %, and 64 symbols run before
the record starts. The NRZ source is 0.5 Vppd of EMF (0.25 Vppd at the
matched input), as in the transistor PRBS7 bench. The PAM-4 source puts its
outer levels at 1.0 Vppd of output at the small-signal gain. The eye height is
the least sample of one level less the greatest of the level below, at the
sampling instant that makes it largest. The PAM-4 figure is the least of its
three eye heights over a third of the outer swing at that instant (the mean
of the top level less that of the bottom one).

The eye figures at the three corners follow (model bench, revision ead260b).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow_cold
     - fast_hot
   * - NRZ eye height, PRBS15, 28 Gb/s
     -
     - 1.268 V
     - 1.132 V
     - 1.381 V
   * - PAM-4 least eye over a third of the swing, 28 GBd
     - at least 0.6 (stretch)
     - 0.843
     - 0.801
     - 0.882
   * - PAM-4 outer swing at the sampling instant
     -
     - 0.917 V
     - 0.904 V
     - 0.929 V

The NRZ eye of the model (1.268 V at typical) lies close to the transistor
PRBS7 eye at the same drive (1.23 V, prbs bench). The PAM-4 row is met at
every corner. Its top and bottom eyes are the smaller ones, because the tanh
compresses the outer levels.

.. figure:: model_nrz_eye.png

   NRZ eye, PRBS15 at 28 Gb/s, at typical (model, make model-eyes).

.. figure:: model_pam4_eye.png

   PAM-4 eye, PRBS15 at 28 GBd, at typical (model, make model-eyes).

8.5 Detector readings
---------------------

The model also reads a 250 MHz tone set for 0.5 and 1.0 Vppd at its
small-signal gain. The codes and the swings they report are given below
against the model's own output swing (model bench, revision ead260b).

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.5 Vppd: swing, code, reading
     - 1.0 Vppd: swing, code, reading
   * - typ
     - 0.494 V, 5, 0.503 V (+1.8 %)
     - 0.957 V, 20, 0.963 V (+0.6 %)
   * - slow_cold
     - 0.494 V, 6, 0.534 V (+8.1 %)
     - 0.956 V, 22, 1.024 V (+7.2 %)
   * - fast_hot
     - 0.494 V, 5, 0.503 V (+1.8 %)
     - 0.958 V, 19, 0.932 V (-2.7 %)

The detector's output stand-in is 25 ohm per side at vcc - 0.5 V, so these
readings leave out the driver's own output. The transistor readings of the
testmode bench remain the specification's figures.

8.6 Limits of the model
-----------------------

The model's gain is the band gain from 0.1 GHz up. A transient step of the
chain at typical settles to a gain of 3.42 (the DC sweep gives 3.44), 1.1 dB
above the band gain of 3.02, over some tens of ns. The model leaves out this
slow rise. Note that the chain's .ac gives 2.70 at 100 Hz, below the band
gain, which contradicts both the transient and the DC sweep, so the .ac is
used from 0.1 GHz up only. The tanh is referred to the output through vsat,
so the compression follows the output swing whatever the low-frequency gain.
The model has no noise, no jitter and no mismatch, and its detector has no
comparator offset, ripple or droop.

8.7 Run time
------------

One run of the model bench takes about 2 CPU minutes at the slowest corner
(slow_cold: chain 44 s, detector 54 s, Verilator build and run 15 s, figures
9 s, with two runs on the machine at once) and about 1.5 minutes at typical
alone. In a whole sign-off the bench runs once at each corner for its rows and
once more at each corner for the planted fault, six runs in all, each on one
thread.

9 Circuit
=========

9.1 Levels
----------

Every level is set relative to vcc. The stage loads share a common-mode
resistor, which keeps each stage output at least 0.15 V (s1) or 0.25 V (s2)
below vcc in limiting. Each EF current source absorbs about 1.1 V (EF1, EF2)
or 1.0 V (EF3) in its collector and emitter resistors, and the EF2 and EF3
collectors sit 0.2 V and 0.3 V below vcc on a decoupled resistor. The
detector's input buffers take their collectors from a divider to their own
output (Section 5). No HBT exceeds 1.5 V collector-emitter at 3.465 V and
full input swing, with test mode off or on.

The stage currents at typical are given below, from the power bench, which
prints each branch beside its plan (sign-off run of CI on revision a950bf0).

.. list-table::
   :header-rows: 1

   * - Branch
     - Plan
     - Typical
   * - output pair tail (each of four)
     - 10 mA
     - 10.24 mA
   * - EF3, per side
     - 6 mA
     - 6.06 mA
   * - interstage tail, per side
     - 6 mA
     - 6.05 mA
   * - EF2, per side
     - 4 mA
     - 4.03 mA
   * - input stage tail, per side
     - 3 mA
     - 3.03 mA
   * - EF1, per side
     - 3 mA
     - 3.02 mA

9.2 Internal nodes
------------------

Each internal node's resistance and capacitance are given below. R is the
half-circuit impedance at 100 MHz to a differential test current, the pole is
where that impedance has fallen by 3 dB, and C = 1 / (2 pi R f). EF outputs
have no such pole below 300 GHz, because their impedance rises with
frequency. The output node includes the pad, bump and modulator electrode.
Run: sig_poles block bench at typical, output stage extracted, the rest
schematic, on the revision before the repairs of Section 4.5. It was not run
again, and the larger pairs of the first two stages load b1 and b2 more.

.. list-table::
   :header-rows: 1

   * - Node
     - R (ohm)
     - C (fF)
     - Pole (GHz)
   * - ef1 (EF1 emitter)
     - 21.1
     - none
     - above 300
   * - s1 (input stage output)
     - 50.0
     - 29.0
     - 110
   * - b2 (EF2 emitter)
     - 15.9
     - none
     - above 300
   * - s2 (interstage output)
     - 41.7
     - 45.5
     - 84
   * - b3 (EF3 output)
     - 17.7
     - 105
     - 86
   * - out (driver output)
     - 25.7
     - 212
     - 29

The s2 and b3 poles now lie below the 90 GHz that the plan allotted to every
internal node, because the separate HBT units of the offset repair and the
extracted wiring add capacitance there. The bandwidth row still holds at the
worst corner (Section 4).

9.3 Reliability
---------------

Every resistor's current is taken from the operating point of the whole core
at fast_hot (ff, bcs, 3.465 V, 85 C) with the driver and test mode on, and
held against the process specification's limits (Maximum Current Densities):
1.2 mA per um of width for rppd, and 0.3 mA per contact for rsil, with the
contacts of one head counted as the kit's PCell places them. The table lists
every resistor at 64 % of its limit or more (make signal-density on revision
bd9b867, 118 resistors, the drawn stage's schematic, because a
capacitance-only extraction moves no DC current). The interstage's RCE now
carries EF2's 12 mA and stands at 93 % of its limit, against 74 % for the
worst resistor before EF2's current was raised. It meets the limit, and it
is to be widened with the next change of that stage.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Type
     - Width (um)
     - Current (mA)
     - Share of limit
   * - interstage EF2 collector resistor (RCE)
     - rppd
     - 12
     - 13.36
     - 93 %
   * - input stage EF1 sink collector resistors (RC)
     - rppd
     - 8
     - 7.34
     - 76 %
   * - interstage EF2 sink and collector resistors (RSEF, RC)
     - rppd
     - 7.5
     - 6.69
     - 74 %
   * - output stage EF3 collector resistor (RCE)
     - rppd
     - 16
     - 13.48
     - 70 %
   * - output stage EF3 sink and level resistors (RSEF, RC)
     - rppd
     - 8
     - 6.73
     - 70 %
   * - input stage tails (RST)
     - rppd
     - 4
     - 3.36
     - 70 %
   * - input stage common-mode resistor (RCM)
     - rppd
     - 8
     - 6.72
     - 70 %
   * - interstage tails and loads (RST, RL)
     - rppd
     - 8
     - 6.72
     - 70 %
   * - interstage common-mode resistor (RCM)
     - rppd
     - 16
     - 13.41
     - 70 %
   * - output stage EF3 damping resistors (RD)
     - rsil, 35 contacts a head
     - 12
     - 6.75
     - 64 %

The output stage's wiring and vias are held to the same specification
(Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, contacts
0.3 mA, Via1 to Via4 0.4 mA, TopVia1 1.4 mA). The densest places at
typical are the gnd rail (13 mA/um on TopMetal1 if all 52 mA left at one
end), the EF3 cef riser (1.7 mA/um on Metal5) and the contact bars of the
EF3 resistors and RCE (0.26 mA for each contact's share of the bar, an
estimate of the project, since the specification gives a figure per
contact and the kit's PCells draw a bar).

9.4 Schematics
--------------

The three gain stages and the detector's peak detector, threshold ladder and
comparator are shown below as drawn in xschem, each device with the reason
for its size beside it. The pictures are generated from the schematics by
make schematic-plots.

.. figure:: schematic_input_stage.png

   Input stage: 50 ohm rsil terminations, EF1 with its level shift and
   sink, the cascode pair of 9 units a side with RC degeneration.

.. figure:: schematic_interstage.png

   Interstage: EF2 and its sink, the cascode pair of 18 units a side with
   RC degeneration, the low-ohmic loads and the shared common-mode resistor.

.. figure:: schematic_output_stage.png

   Output stage: EF3 into two paralleled, degenerated cascode pairs with
   50 ohm back-terminations, halves mirrored about the centre.

.. figure:: schematic_peak_detector.png

   Peak detector: AC-coupled EF buffers into the differential peak devices,
   with the matched replica that holds det_ref.

.. figure:: schematic_threshold_ladder.png

   Threshold ladder: rppd taps grouped by length, with the switches of each
   bit level drawn as instance arrays.

.. figure:: schematic_comparator.png

   Comparator: cascoded thick-oxide input pair against a matched rppd string,
   then the clocked latch and its core-domain driver.

10 Verification
===============

The sign-off configuration of the driver runs every bench at the typical,
slow_cold (ss, wcs, 3.135 V, -20 C) and fast_hot (ff, bcs, 3.465 V, 85 C)
corners, the S-parameter rows also at -20, 27 and 85 C on each corner, the
breakdown row at 3.465 V at both temperature ends, and the THD and test-mode
rows with eight fixed-seed mismatch samples. The breakdown row's bench drives
0.5 Vppd at the pads with test mode off at 2 GHz, then with test mode on at
2 GHz and 250 MHz through a detector reset as long as the sequencer's, and
takes the largest Vce of every HBT over the three runs. Benches drive the block from
50 ohm per side through an 80 pH bump onto a 50 fF pad and load each output
with the modulator model. Gain, bandwidth, peaking and stability are taken
with the electrode across the outputs, and output return loss from a second
network without it. The drawn output stage has a configuration of its own,
whose one row is its Sdd22 alone, fed from the interstage, with its coils,
pads, bumps and the modulator's terminations.

Benches whose logic is idle use the analog core with the sequencer's outputs
at their idle levels, because an Icarus co-simulation in ngspice cannot be
reset or run twice in one session. The power, start-up and test-mode benches
run the whole block with the sequencer. The breakdown bench's test-mode runs
drive the sequencer's outputs from sources on its schedule, because its three
runs share one session. The benches that hold test_en at 0 start the
unpowered detector's supply, hold, coupling and bias nodes at 0 V, where
they settle, because the core's operating point otherwise fails at -20 C
after small changes of the netlist.

The model bench runs at each corner, fits the model to that corner's chain
and detector runs and compares the two (Section 8). The sequencer's bench and
its flow run once, with no analog corner, because the logic bench uses the
specified code law and the flow times the standard cells at their own slow
and fast corners (Section 6).

The whole sign-off with --release, which admits no open item, passed on
revision 70f2277 for all three configurations: the driver's (28 of 28
specification items and 3 of 3 planted faults, 881 s on 8 cores), the drawn
output stage's and the crossed-corner level shifter's.

Each planted fault below is a patch applied to a copy of the project by the
sign-off, which must then see the named row fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - output_tails_on_vbn
     - the output stage's tail bias pin wired to vbn at the top level
     - row thd
   * - interstage_tails_at_input_size
     - the interstage's tail resistors drawn at the input stage's 4 um width,
       which halves the interstage tails
     - row model_compression (the fitted compression swing falls to
       1.09 to 1.12 Vppd)
   * - done_before_lsb
     - the sequencer's last step counted from 0, so done rises in cycle 22
       while the LSB is still on trial
     - row sequencer_bench
   * - re_via_left_out
     - a Via1 row left off both degeneration resistor heads of the drawn
       output stage
     - LVS of the output stage's configuration
   * - level_up_weak_clear
     - the level shifter's clear device MNK sized back to the 0.3/10 um of
       the keeper it replaced, too weak to clear the latch without vdd_core
     - row level_up_off_state of the crossed-corner configuration

Each block's shortest bench was also run once, outside CI, at the crossings
of the specification's ranges: slow process at -20 C with the high supply and
at 85 C with the low supply, fast process at 85 C with the low supply, and each
process against the opposite passives. The slow process at -20 C with the low
supply and the fast process at 85 C with the high supply are the sign-off's
own corners. The table gives each block bench's main figure at the five crossings (make
signal-crossings at revision 7e29dca, det_law again at 49043b6 after its
ramped start, output stage extracted, the rest schematic).

.. list-table::
   :header-rows: 1

   * - Block (bench)
     - Figure
     - ss, -20 C, 3.465 V
     - ss, 85 C, 3.135 V
     - ff, 85 C, 3.135 V
     - ss, bcs passives, 3.135 V, -20 C
     - ff, wcs passives, 3.465 V, 85 C
     - Result
   * - signal path (sparam)
     - Sdd21 at 1 GHz (dB)
     - 14.77
     - 14.42
     - 16.12
     - 12.88
     - 17.42
     - every row met
   * -  
     - -3 dB bandwidth (GHz)
     - 25.1
     - 22.0
     - 33.1
     - 29.0
     - 27.8
     -  
   * -  
     - Sdd11, Sdd22 max (dB)
     - -23.6, -13.7
     - -16.3, -13.3
     - -24.4, -18.1
     - -15.7, -17.5
     - -16.5, -14.0
     -  
   * -  
     - least mu
     - 1.135
     - 1.136
     - 1.152
     - 1.151
     - 1.135
     -  
   * - signal path (sig_poles)
     - s2, b3 poles (GHz)
     - 74, 77
     - 67, 59
     - 95, 93
     - 84, 82
     - 84, 83
     - below the plan's pole budget at ss and 85 C, no row missed
   * - bias (bias_load)
     - iref (uA), worst sink ratio (%)
     - 92.1, 0.7
     - 90.5, 0.4
     - 110.5, -1.5
     - 112.5, -3.6
     - 90.5, 3.6
     - works; sink ratios within 3.7 %
   * - bias (bias_startup)
     - settling (ns), current error (%)
     - 25.5, 0.12
     - 28.3, 0.11
     - 23.3, 0.14
     - 26.4, 0.13
     - 23.1, 0.12
     - works
   * - det_switch (bias_det_switch)
     - on drop (mV)
     - 18
     - 20
     - 16
     - 21
     - 13
     - works
   * - level_up (det_level_up)
     - y without vdd_core (V)
     - 6e-12
     - 6e-9
     - 7e-8
     - 5e-12
     - 7e-8
     - failed at ss with bcs passives (3.135 V) before the repair, met after it
   * - sequencer and detector (det_cosim)
     - done cycle
     - 23
     - 23
     - 23
     - 23
     - 23
     - works
   * - peak_detector (det_law)
     - law at 125 mV (mV)
     - 101.6
     - 101.4
     - 100.9
     - 99.6
     - 102.5
     - operating point failed at ff with wcs passives before the bench's ramped start, works after it
   * - read chain (det_read)
     - codes at 0.5, 1.0, 0.5 Vppd
     - 3, 20, 4
     - 2, 18, 3
     - 4, 22, 6
     - 6, 26, 7
     - 2, 17, 3
     - reads; the bench's 10 uA reference is fixed, so its thresholds do not follow the rppd corner as iref does in the block

The whole-block benches (testmode, thd, prbs) were not run at the crossings.

The level shifter at ss with bcs passives stays in CI as a small
configuration of its own (that corner, its bench and the row
level_up_off_state).

11 Unmet and unchecked items
============================

Every binding row of the specification is met in the sign-off. One own row
is not met and stands on signoff/pending. The items below are that row, a
stretch row that is missed, figures outside the plan's own allowances, and
checks that were not run, each with its reason.

- The largest Vce through power-up, power-down and enable reaches 3.51 V at
  fast_hot, 3.465 V and 85 C (row startup_breakdown, pending). When en
  rises, every tail, sink and bias HBT whose collector resistor absorbs its
  drop passes some 15 ns with most of vcc across it while its current builds
  (Vbe up to 0.86 V at typical, xbias.xqhref worst), and about 2 ns when en
  falls. No fix has been tried yet. A thick-oxide MOS cascode on those
  collectors, or collectors held low until the bias lines settle, would
  bound it.
- The stretch bandwidth of 30 GHz is missed at slow_cold and 85 C
  (24.3 GHz). The row gates nothing.
- The gain from DC to 1 GHz stands up to +0.30 above Sdd21 at 1 GHz, within
  the 0.5 dB limit and above the plan's 0.25 dB target, because the output
  stage keeps its area until its redraw (Section 4.5).
- The output offset is 41.2 mV sigma over 30 samples against the plan's
  30 mV, and 2 of the 30 samples exceed 100 mV (Section 4.5). The eight
  sign-off samples lie within the row.
- The plots of Sections 4.1 and 4.2, the node table of Section 9.2 and the
  model's fit tables and eyes of Section 8 are of the revision before the
  repairs of Section 4.5 and were not run again. The
  interstage's RCE runs at 93 % of its current-density limit (Section 9.3). The mismatch table of Section 5.4 was
  run with the present detector on the earlier signal path.
- The error budget of the swing reading exceeds its allowances for the
  detector law and for mismatch (Section 5.2), and the MSB edge of the
  transfer curve lies 0.6 LSB high. Every reading still meets 10 %.
- The internal poles at s2 and b3 lie below the plan's budget (Section 9.2),
  and the bias sinks' ratio to iref moves by up to 3.7 % at the crossings of
  process against passives.
- The model leaves out the chain's remaining low-frequency rise (Section 4.5),
  and its long eyes are not checked against a slow tail.
- The model's detector readings use a 25 ohm output stand-in and are not
  held to any row (Section 8.5).
- The model bench's detector deck found no operating point at fast_hot with
  the bias block's output-tail mirror at half its size, a planted fault that
  was tried and replaced, so a bias slip of that kind would stop the bench
  rather than fail a row.
- The sequencer's timing uses the flow's one nominal extraction at both
  Liberty corners, not minimum and maximum RC. The routed sequencer's GDS
  was not run through the kit's DRC or LVS.
- Density and antenna rules are not run on the drawn stage alone. They belong
  to the whole die.
- The whole-block benches (swing readings, THD, PRBS eye) were not run at the
  crossed corners, and the read chain's block bench there uses a fixed
  reference current (Section 10).
