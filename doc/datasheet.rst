.. ----------------------------------------------------------------------------
.. datasheet.rst   dhowdriver datasheet
.. ----------------------------------------------------------------------------

=========================================
dhowdriver linear modulator driver
=========================================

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

All figures in this datasheet are untrimmed and come from ngspice runs of the
schematic (no extracted layout exists yet). Each table names its run.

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
rise first.

3 Characteristics
=================

The table gives the specification's limits and the figures of the typical
corner (tt, 3.3 V, 27 C), from the whole sign-off run of the configuration on
the schematic. S-parameter rows are the worst of -20, 27 and 85 C.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Typical
     - Run
   * - Differential gain Sdd21 at 1 GHz
     - at least 12 dB
     - 15.3 dB
     - sparam
   * - -3 dB bandwidth
     - at least 20 GHz (30 GHz stretch)
     - 33.5 GHz
     - sparam
   * - Peaking
     - at most 2 dB
     - 0 dB
     - sparam
   * - Sdd11, 0.1 to 14 GHz
     - at most -10 dB
     - -19.6 dB
     - sparam
   * - Sdd22, 0.1 to 14 GHz
     - at most -10 dB
     - -21.3 dB
     - sparam
   * - Rollett mu, 0.1 to 100 GHz, reactances varied by 20 %
     - above 1
     - 1.08
     - sparam
   * - THD, harmonics 2 to 6, 1.0 Vppd at 2 GHz
     - at most 3 %
     - 1.05 %
     - thd
   * - Largest HBT collector-emitter voltage, 3.465 V, full swing
     - at most 1.5 V
     - 1.36 V
     - fullswing
   * - Supply power, test mode off
     - at most 500 mW
     - 303 mW
     - power
   * - PRBS7 eye height, 28 Gb/s, 0.25 Vppd in
     - at least 0.5 V
     - 1.23 V
     - prbs
   * - Bias settling after vcc or en
     - at most 200 ns
     - 21.4 ns
     - startup
   * - vcc current in power-down
     - at most 100 uA
     - 1.2 uA
     - startup
   * - Swing reading at 0.5 Vppd, 250 MHz
     - within 10 %
     - 5.2 %
     - testmode
   * - Swing reading at 1.0 Vppd, 250 MHz
     - within 10 %
     - 0.6 %
     - testmode

The corner and mismatch figures are those of the last whole sign-off run,
which the continuous integration prints, and the open items stand on the
pending list of the sign-off configuration.

4 Circuit
=========

4.1 Levels
----------

Every level is set relative to vcc. The stage loads share a common-mode
resistor, which keeps each stage output at least 0.15 V (s1) or 0.25 V (s2)
below vcc in limiting. Each EF current source absorbs about 1.2 V in its
collector and emitter resistors, and the EF2 and EF3 collectors sit 0.2 V and
0.3 V below vcc on a decoupled resistor, so no HBT exceeds 1.5 V
collector-emitter at 3.465 V and full input swing.

The stage currents at typical are given below, from the power bench, which
prints each branch beside its plan.

.. list-table::
   :header-rows: 1

   * - Branch
     - Plan
     - Typical
   * - output pair tail (each of four)
     - 10 mA
     - 10.2 mA
   * - EF3, per side
     - 6 mA
     - 6.06 mA
   * - interstage tail, per side
     - 6 mA
     - 6.07 mA
   * - EF2, per side
     - 4 mA
     - 4.04 mA
   * - input stage tail, per side
     - 3 mA
     - 3.03 mA
   * - EF1, per side
     - 3 mA
     - 3.03 mA

4.2 Internal nodes
------------------

Each internal node's resistance and capacitance are given below. R is the
half-circuit impedance at 100 MHz to a differential test current, the pole is
where that impedance has fallen by 3 dB, and C = 1 / (2 pi R f). EF outputs
have no such pole below 300 GHz, because their impedance rises with
frequency. The output node includes the pad, bump and modulator electrode.
Run: sig_poles block bench, typical, schematic.

.. list-table::
   :header-rows: 1

   * - Node
     - R (ohm)
     - C (fF)
     - Pole (GHz)
   * - ef1 (EF1 emitter)
     - 21.3
     - none
     - above 300
   * - s1 (input stage output)
     - 50.0
     - 29.0
     - 110
   * - b2 (EF2 emitter)
     - 16.1
     - none
     - above 300
   * - s2 (interstage output)
     - 41.7
     - 41.6
     - 92
   * - b3 (EF3 output)
     - 17.9
     - 87.6
     - 101
   * - out (driver output)
     - 25.6
     - 189
     - 33

5 Test mode
===========

With test_en at 1 the detector switch powers vcc_det. The peak detector is
AC-coupled to outp and outn through an EF buffer on each side and holds
det_pk at the peak of the full-wave rectified swing less a Vbe, while a
matched replica holds det_ref at the common mode less a Vbe. The ladder
lowers det_pk by the trial threshold and the comparator decides whether the
swing exceeds it. The ladder current is derived from iref, so the thresholds
are ratios of rppd resistors times 1.2 V, with a PTAT part for the detector
law.

The code stands for the middle of its interval. The swing it reports is

    swing = 0.35 V + code x 0.95 V / 31   (differential peak-to-peak)

and the threshold of code n lies half a step (15.3 mV of swing) below that
value.

The sequencer samples start at 1 (cycle 0) and follows the schedule below.

.. list-table::
   :header-rows: 1

   * - Cycles
     - Action
   * - 1 to 2
     - det_rst at 1 discharges det_pk and det_ref
   * - 3 to 8
     - the detector settles
   * - 9 to 18
     - for each bit from the MSB, one cycle sets the trial code and the next
       strobes cmp_clk; the decision is sampled at its end
   * - 19
     - done at 1; code holds the result until the next start or reset

The sequencer is idle while test_en or rst_n is 0, and a start during a
measurement restarts it.

6 Verification
==============

The sign-off configuration runs every bench at the typical, slow_cold (ss,
wcs, 3.135 V, -20 C) and fast_hot (ff, bcs, 3.465 V, 85 C) corners, the
S-parameter rows also at -20, 27 and 85 C on each corner, and the THD and
test-mode rows with eight fixed-seed mismatch samples. Benches drive the block
from 50 ohm per side through an 80 pH bump onto a 50 fF pad and load each
output with the modulator model (bump, pad, 50 ohm to vcc in parallel with
5 ohm in series with 100 fF). Gain, bandwidth, peaking and stability are taken
with the electrode across the outputs, and output return loss from a second
network without it.

Benches whose logic is idle use the analog core with the sequencer's outputs
at their idle levels, because an Icarus co-simulation in ngspice cannot be
reset or run twice in one session. The power, start-up and test-mode benches
run the whole block with the sequencer.
