.. ----------------------------------------------------------------------------
.. failures.rst   design failures met and their fixes
.. ----------------------------------------------------------------------------

==========================
dhowdriver design failures
==========================

Each failure below was met in simulation or in the layout checks while the
driver was built. The cause and the fix are given, with the run that showed
it. Runs are of the schematic, except those of section 6 and any that name the
extracted output stage.

1 Signal path
=============

1.1 Inverted output
-------------------

The PRBS eye came out at -1.29 V, a fully open but inverted eye. Each of the
three gain stages inverts, so the chain did too. The output cascodes are now
crossed (the pair driven from the p side feeds outn), which makes Sdd21
positive at low frequency. Run: prbs at typical.

1.2 Gain short by 5 dB
----------------------

The first degeneration values, taken from 2 RL / (RE + 2 re) with re = Vt / Ic,
gave 9.7 dB instead of 15 dB. The npn13G2 model carries an ohmic emitter
resistance of 7.13 ohm x 4 / Nx (9.5 ohm at Nx = 3) and its current gain falls
at 1 mA per Nx, both outside the textbook re. The degeneration resistors were
cut to 27, 25 and 31 ohm, which gives 15.0 dB. Run: sparam at typical.

1.3 Emitter followers over 1.5 V in limiting
--------------------------------------------

With their collectors on vcc, EF3 reached 1.53 V at typical and about 1.7 V at
3.465 V and -20 C, and EF2 1.4 V, because a limiting stage pulls its output to
vcc - 0.75 V while the follower's emitter sits a Vbe lower. A shared collector
resistor now drops 0.2 V under EF2 and 0.3 V under EF3, decoupled by 1 pF.
The EF1 and EF2 sinks then reached 1.45 V at fast_hot, so their collector
resistors absorb 0.9 V instead of 0.8 V. The largest Vce is now 1.36 V at
3.465 V. Run: fullswing at typical, fast with -20 C and fast with 85 C.

1.4 Resistors with negative length
----------------------------------

A 8 ohm rsil at 1 um width has a negative body length, because its two heads
alone give 9 ohm, and ngspice crashed on it without a message. Low values are
now drawn wide enough to keep at least 1 um of body (rsil) or 0.5 um (rppd).
Run: op of the chain.

1.5 Common-mode stability margin through the cascode bases
----------------------------------------------------------

With the bias block in place, the least common-mode mu fell to 1.014 at
63 GHz (fast_hot, -20 C), where the ideal bias lines of the first runs had
given 1.06. The cascode bases saw the bias block's 20 ohm damping resistor in
series with its 2 pF decoupling, which is inductive-looking at 60 GHz from the
cascode collectors. A local cap_cmim from each vcas line to vcc at the cascodes
(0.25 pF in the first two stages, 0.5 pF in the output stage) raised the
least mu to 1.066 there. Run: sparam at fast_hot.

1.6 Resistor current density
----------------------------

The first loads and degeneration resistors were rsil of 1 to 2 um width,
carrying up to 3 mA/um, and the kit model warned of its current limit. The
process specification limits rppd to 1.2 mA/um and rsil by its contacts
(0.3 mA each). The loads, degeneration and sink resistors are now rppd at
1 mA/um or less, which also keeps the gain's temperature drift to the HBTs'
own, and rsil remains only in the terminations and the EF damping resistors.
Run: sparam at typ, 85 C.

1.7 THD spread from the chain's offset
--------------------------------------

With mismatch, THD at typical reached 2.455 % (sample 7, HD2 at -33 dBc)
against 1.05 % without it, with a mean of 1.75 % and a sigma of 0.38 % over
the eight samples. HD2 followed the DC offset at s2, the output stage's
input, more closely than the offset at the output. The offset was split by
operating points of the core at typical with the kit's mismatch switched off
(mm_ok=0) in every block but one, or every device group but one. The output
offset was 125 to 137 mV rms (16 seeds). The input stage gave 95 mV of it,
the interstage 47 mV and the output stage 27 mV (8 seeds each). In the input
stage the pair gave 50 mV, EF1's sink 48 mV and EF1 43 mV, then the sink and
level-shift resistors 20 and 15 mV. The sink's current mismatch lands on the
0.3 V level-shift resistor almost one for one, because both resistors drop
0.3 V. The split tails gave only 6 mV in the input stage and 8 mV in the
interstage, though in the output stage the tails (18 mV) matched the pair.

The kit draws npn13G2 mismatch as 10 % of area for each instance, so a device
made of separate Nx=1 units averages its units' draws. EF1, its sink, the
input pair and its tails are now three units each, EF2 and its sink four, and
the interstage pair and its tails six. The level-shift and EF1 sink resistors
have four times the area. The input stage's share fell to 59 mV rms and the
interstage's to 21 mV (12 seeds), and the output offset to 91 mV rms. Over
the eight sign-off samples THD now has a mean of 1.34 %, a sigma of 0.38 %
and a worst of 1.99 %. Over 30 samples the mean is 1.32 %, the sigma 0.38 %
and the mean plus 3 sigma 2.45 %, and the worst sample reads 2.68 % (sample
13, HD2 at -32 dBc with a 211 mV output offset), so the 3 % limit is kept in
every sample but with little room in the tail. The output offset has a mean
of -16 mV and a sigma of 79 mV. Splitting cost 0.6 GHz of bandwidth at
slow_cold and 85 C. Runs: operating points of the core at typical, seeds 1
to 16; thd at typical with 8 samples; make signal-offset (30 samples).

1.8 Resistors at the current limit at fast_hot
----------------------------------------------

The operating point of the whole core at fast_hot, driver and test mode on,
put ten rppd resistors of the input stage and the interstage at 93 % of the
process limit of 1.2 mA/um, and the EF3 damping resistors (rsil, 8 um) at
6.74 mA, 98 % of their 23 contacts at 0.3 mA. The model's own jmax warnings
use defaults and come mostly from gmin stepping, so they were not used. The
rppd resistors of the first two stages were widened at equal value to 74 %
or less. In this revision the output stage's damping, sink and collector
resistors still run at 93 to 98 %. Widened at equal value (damping to 12 um,
the others to 8 um) they come to 64 and 70 %, and the worst resistor of the
core to 74 %. Run: make signal-density, with and without that change.

1.9 Sdd21 rise near 70 GHz
--------------------------

At fast_hot and -20 C, Sdd21 fell to 14.1 dB at 50 GHz and rose to 15.2 dB at
71 GHz, so the bandwidth read 76.6 GHz, and the least mu (1.069 at 71 GHz)
sat on the same feature. The differential voltage at the output stage's bases
fell smoothly through that band, so the rise came from the output network.
With the peaking coil shorted the voltage at the modulator had no rise. Above
about 40 GHz the coil and its winding capacitance make the back-termination
a high impedance, which leaves the output node, the bump and the electrode
undamped. A 100 ohm rppd across each coil removes the rise, and the coil went
from 200 to 220 pH to win back part of the bandwidth that the damping costs.
At fast_hot and -20 C the least mu is now 1.189 at 53 GHz, and it is 1.168
or more at every corner and temperature on the schematic. With 20 fF added at
each EF3 emitter and 50 fF at each output, as an allowance for extraction,
it is 1.130 or more. Runs: sparam at every corner and temperature, with and
without the added capacitance.

2 Bias and start-up
===================

2.1 Slow settling
-----------------

The first mirror ran at 100 uA into about 8 pF of pMOS gate and settled in
about 120 ns. It now runs at 1 mA with 20u/1u units and settles in 7 ns after
en rises. Run: startup at typ.

2.2 Replica Early effect
------------------------

The vbt replica read 2.3 % high, because its Vce (1.12 V) differed from that
of the output tails. Collector resistors of 820 ohm now give the replicas a
0.9 V Vce. Run: bias_load block bench.

2.3 Helper and power-down transistors near 1.5 V
------------------------------------------------

The iref beta helper reached 1.56 V collector-emitter at fast_hot, so its
collector resistor went from 18 kohm to 21.5 kohm. During turn-off at
fast_hot two switch transistors passed through about 2.4 V, and their
avalanche base current held the mirror on (2.39 mA in power-down). Thick-oxide
nMOS clamps on vx, vbn and vbt now hold every line off. Run: startup at
fast_hot.

2.4 Operating point of the whole block
--------------------------------------

After the detector and the output stage changed, the operating point of the
whole core at typical failed: gmin and source stepping both failed, and a
self-heating node received NaN. `rshunt=1e12` in the simulation options (1 pA
per volt on every node) restores convergence at every corner without a visible
effect on any figure. The test-mode bench also enables the driver 1 ns into
the transient, as the power bench does, so that its operating point is taken
with the bias off. Run: sparam and testmode at typ.

3 Test detector
===============

3.1 Output loading
------------------

Direct coupling of the 16-instance peak devices onto the outputs would have
added about 70 fF to each output. Each output now drives one Nx = 1 emitter
follower, and the coupling capacitor follows it. Run: det_law block bench.

3.2 Mirror mismatch in the thresholds
-------------------------------------

A single vbd unit has about 1.6 % current sigma, which scales every threshold.
The ladder sink is built from large-area devices (8u/8u). Run: det_law block
bench.

3.3 No headroom for a pMOS comparator input
-------------------------------------------

Inputs near vcc - 1.2 V leave no tail headroom for a pMOS pair at 3.135 V. The
comparator input is an nMOS pair. Run: det_read block bench.

3.4 Slow detector bias
----------------------

The bias node of the peak devices was fed through 45 kohm into about 10 pF,
so det_pk and det_ref were still rising during the first reading and the
comparator's input pair was off, which gave code 31. A resistor divider from
vcc_det with about 0.5 kohm source resistance now sets it, and the coupling
resistors are 5 kohm. The input buffers' sinks were raised from 50 to 200 uA,
because the coupling capacitor cut them off at power-up. Run: det_read block
bench.

3.5 Readings three codes high
-----------------------------

Once the detector settled, the whole block read codes 8, 24 and 8 for 0.498,
0.969 and 0.498 Vppd, which is 19 % and 12 % high. The detector gave
101.8 mV and 208.3 mV (det_pk less det_ref) at these swings, a slope of
213 mV/V with an offset of -4.7 mV, against which the ladder's fixed part was
about 20 mV low. The fixed resistor R0 was refitted to this law in two steps,
from 3.27 to 4.23 kohm (codes 6, 22, 6) and then to 4.40 kohm (codes 4, 20, 4,
errors -5.2 % and +0.6 %). The second step moved the codes by two where one
was expected, so the ladder's settling between trials still shapes the
thresholds. Run: testmode at typ, each step a whole-block run.

With eight mismatch samples at typical, the 0.5 Vppd reading spread over codes
4, 6 and 7 (no sample read 5), and two samples read 10.37 % and 10.10 % high,
so the row swing_reading_low_mismatch is still missed and stands on the
pending list. Only codes 4 to 6 lie within 10 % of 0.5 Vppd, so the spread
itself must shrink (comparator auto-zero or larger matched devices), and the
missing code 5 points at the comparator or the ladder between trials. Run:
the whole sign-off run of the configuration, testmode with samples.

3.6 Missing and narrow codes
----------------------------

The transfer curve of the read chain at typical (16 plus 16 readings from 0.335
to 1.311 Vppd, edges from the strobe margins) gave codes 0, 0, 1, 2, 3, 4, 6,
6, 7, 8, 10, 12 and so on, with code widths from 0.15 to 2.2 LSB and code 23
missing. Three causes were found in the waveforms of one reading. The strobe
pulled lad down by about 37 mV through the input pair's gate-drain capacitance
while det_ref, on its 6 pF hold, stayed put, so the comparator switched at
lad - det_ref = -22.7 mV, an offset that the earlier refit of R0 had absorbed.
The hold node and the ladder's filter node recovered from the charge that the
tap tree and the comparator input draw at each code change with 4 to 6 ns time
constants (20 uA of hold current on 4 pF), and the 8.4 kohm string charged the
comparator input with a similar time constant, so lad was still 4 to 5 mV
(0.7 LSB) from its final value at the strobe, by an amount that depended on the
trial before. Each trial had one 10 ns cycle to settle.

The input pair is now cascoded and a matched rppd string feeds the ref input,
which took the threshold to 0.7 mV. The ladder runs at 83 uA through
resistors and switches scaled by four, which makes it the hold current too
(1.3 ns), the filter capacitor is 2 pF, and the sequencer gives every trial,
the MSB included, two cycles before its strobe (done at cycle 23). The coarse
curve then had no missing code and widths from 0.44 to 1.55 LSB, with the MSB
edge 0.7 LSB off the line. The step resistors were lengthened by 4.4 % and R0
cut to 0.79 kohm to put the edges on the code law, and the MSB trial now
starts at the end of cycle 7 like the others. The curve of the final ladder
has no missing code and widths from 0.60 to 1.45 LSB, but the MSB edge is
still 0.6 LSB high, so applying its code later was not the cause. The first
strobe comes 70 ns after det_rst, and det_pk - det_ref was seen still rising
by a few mV over the reading, which would make the first trial alone read low.
This is not fixed. Runs: make transfer (scripts/transfer_curve.tcl) and the
det_diag block bench.

3.7 Comparator offset under mismatch
------------------------------------

The 50 um2 input pair (1.4 mV pair sigma) with a preamplifier gain near 1.5
left the 10 um2 latch pair's 3.1 mV almost undivided, about 2.1 mV sigma in
all, a third of an LSB. The input pair is 100 um2, its loads 16 kohm and the
latch pair 40 um2. Run: det_offset block bench and testmode with eight
samples.

3.8 Detector bias on in normal mode
-----------------------------------

The vbd branch of the bias ran whenever en was 1. A pMOS switch in the branch
and a clamp on vbd now follow test_hb, so nothing of the detector draws from
vcc with test_en at 0. Run: power prints detector_off_ua.

3.9 Test-mode drive off at the corners
--------------------------------------

testmode set its input from a fixed 250 MHz gain of 6.0, so slow_cold drove
0.45 and 0.88 Vppd. A gain table per corner from the det_drive block bench
(5.98 and 5.81 at typ, 5.41 and 5.29 at slow_cold, 6.44 and 6.23 at fast_hot,
at 0.5 and 1.0 Vppd) landed every corner within 1 %, but with eight mismatch
samples at typ the swings were 0.469 to 0.528 Vppd, up to 6.2 % off, because
mismatch moves the core's gain. testmode and testmode_probe are now command
benches (scripts/testmode_run.tcl): a 120 ns run of the same deck, with the
same corner and mismatch draws, measures the gain at both swings, and the
readings run at the levels it gives. Sample 1 then drove within 0.45 % and typ
within 0.02 %. Runs: testmode at each corner and with samples.

3.10 Level shifter on without vdd_core
--------------------------------------

At ss with bcs passives (3.135 V, -20 C) det_level_up gave y at 3.135 V and
yb at 0 while vdd_core was absent, with 9.86 uA from vh, so the driver and the
detector would come up on if vcc rose first. The latch had two states there.
The only pull on n2 without vdd_core was a 0.3/10 um keeper, which lost to MP2
(0.3/1 um, gate at 0 V) at ss, low supply and cold, so n1 low with n2 high was
stable too, and the operating point chose the state. slow_cold, which differs
from this crossing only in the passives, landed in the off state by chance.
With the operating point started from the on state (a nodeset on n1 and n2),
the old latch stayed on at slow_cold as well and left it at typ and fast_hot.

The keeper is replaced by a vdd_core absence detector. A 0.3/40 um pMOS pulls
nc to vh and a 1/0.45 um nMOS, gated by vdd_core, holds nc near 0 once
vdd_core is up. nc drives a 2/0.45 um nMOS on n2, which clears n2 against MP2
fully on, so the off state is the only state without vdd_core, and the clear
is off whenever vdd_core is present, so the latch switches as before. The
detector draws 0.51 to 0.91 uA from vh while vdd_core is up. det_level_up now
starts from the on state and reports that current. Off-state y is under
0.1 uV at the five crossings and the three corners, and the delays moved by
at most 0.06 ns. Runs: det_level_up at every crossing and corner, with 20
mismatch samples at ss with bcs passives, and the level_up_ss_bcs
configuration, whose planted fault (MNK back at 0.3/10 um) gives 3.135 V.

3.11 Detector operating point lost at ff with wcs passives
---------------------------------------------------------

det_law at ff with wcs passives (3.465 V, 85 C) stopped in its operating
point, where gmin stepping met a NaN in an HBT self-heating node. It failed at
the revision before the read chain's ladder and reference change, converged
after it, and failed again once the level shifters gained their vdd_core
detector. With the supplies ramped from zero and the run started from rest
the detector settles to the value of the other crossings, so one normal state
exists and only the solver missed it. The bench now ramps both supplies over
10 ns and lets the detector settle for 400 ns before the first amplitude step,
and reads 83.0 mV at 100 mV there (81.2 mV at typ). Runs: det_law at ff with
wcs passives and at typ, make signal-crossings.

3.12 Input buffers over 1.5 V in test mode
------------------------------------------

With test_en at 1 and 0.5 Vppd at the pads at 3.465 V, the peak detector's
input buffers xqbp and xqbn reached 1.55 to 1.79 V collector-emitter at 250
MHz and 1.50 to 1.71 V at 2 GHz over the three corners and both temperature
ends, worst at fast_hot and -20 C. Each buffer's collector sat on vcc
through 1.25 kohm while its emitter followed its output a Vbe down, so its
Vce grew by the whole negative excursion of the output. Its current, which
swings with the coupling node's 5 kohm and the peak devices' charge, also
pulled the collector down at the positive peaks, to 0.1 V Vce at 2 GHz. The
fullswing bench held test_en at 0 and so never saw it. In test mode the
collector now hangs on a divider of 2.2 kohm to vcc and about 1.4 kohm to
the buffer's own output, so it follows about 0.4 of the output swing through
about 0.9 kohm. The fullswing bench now also runs test mode at 2 GHz and 250
MHz through a detector reset. Runs: fullswing at the three corners, 3.465 V,
-20 and 85 C, before and after the change; testmode at the three corners.

The first cut left the divider connected with test_en at 0 as well, which
loads each output with 2.5 kohm in normal mode. In the whole sign-off run of
.ci/run on a clean clone of revision dd59040 the sparam bench then found no
operating point at fast_hot and -20 C: gmin and source stepping failed with
a NaN in a self-heating node, and the transient start had not ended after 30
minutes. The divider's lower leg is now a thick-oxide pMOS switch driven by
on_b, open with test_en at 0, so in normal mode the collector rests on vcc
and the outputs carry only the open switch. A 20 um switch in series with
0.7 kohm lowered the bandwidth at slow_cold and 85 C from 24.3 to 22.9 GHz
through its drain capacitance behind the resistor. A 6 um switch alone,
whose on-resistance is the whole leg, gave 23.9 GHz there and 29.9 GHz at 27
C, below the 30 GHz stretch row that the earlier design met (30.5 GHz). A 4
um switch under 2.2 kohm gives 24.1 and 30.2 GHz. Runs: sparam in the
sign-off run of .ci/run on revision dd59040; sparam at slow_cold, 27 and 85
C, for each switch.

3.13 Operating point lost at -20 C
----------------------------------

With the 4 um switch the sparam bench lost its operating point at typ and
-20 C in the same way. Operating points of the sparam deck at the nine
corner and temperature points, taken for twelve variants of the detector
(the divider always connected, alone or with keeper resistors of 50 to 200
kohm on the buffers' emitters, and switches of 4 and 6 um, alone or with
pull-downs on the hold nodes, a trickle resistor or emitter keepers), failed
at one -20 C point in most variants, and never at 27 or 85 C. Switching off
self-heating, as a diagnostic only, of the two buffers, of the 16 replica
devices or of all 50 detector HBTs made the failing point converge in some
variants and not in others. The simulator's options (rshunt of 1e10 and
1e11, more gmin and source steps, itl1, abstol, vntol, gmin and noopiter)
each left some of the failing cases failed. With test_en at 0 the detector
is unpowered, and its supply, hold, coupling and bias nodes are held only by
leakage at 0 V. Nodesets at 0 V on those seven nodes made all nine failing
cases converge, the always-connected divider at fast_hot and -20 C among
them. The eight points that converged without them give the same figures to
the printed digit. In the sign-off run of .ci/run on a clean clone of
revision 1ba5da1, whose sparam deck carried them, the startup bench lost its
operating point at fast_hot, 3.465 V and -20 C in the same way, and with
them it converges. Every bench that holds test_en at 0 now includes them
(benches/lib/detector_off.spice). Runs: operating points of the sparam deck
at the nine points for each variant, and of the startup deck at fast_hot,
3.465 V and -20 C; sparam at the three corners.

4 Logic
=======

4.1 Unknown test in Icarus
--------------------------

Icarus 13 returned true for `$isunknown` on a concatenation of known values.
The bench tests each output with a reduction XOR compared against 1'bx
instead. Run: seq_bench.

5 Benches
=========

5.1 ngspice crash in an S-parameter measure
-------------------------------------------

ngspice 45 crashed without a message on `meas sp ... when` against a vector
threshold after an .sp analysis. The S-parameter figures are taken by
scripts/sparam_figures.tcl from the written data instead of by `meas`.

5.2 Co-simulation cannot be reset
---------------------------------

An Icarus co-simulation through d_cosim runs once per ngspice session. A second
analysis, or an alterparam and reset loop, prints "This VVP simulation has
already run and can not be reused" and leaves the sequencer dead, and the
S-parameter loop hung. Benches whose logic is idle use the analog core without
the sequencer, and every bench of the whole block runs exactly one analysis.

5.3 Long transients
-------------------

A THD run of four 5 ns transients at a 1 ps step took more than 7 CPU minutes
on the whole core, most of it in the powered-off detector's MOS devices. The
input is now set from a 2 GHz AC gain and corrected once, with a 2 ps step,
and the PRBS record is three pattern repetitions at a 2 ps step. Run: thd and
prbs at typ.

6 Layout
========

6.1 Resistors lost in the drawn stage
-------------------------------------

The first extraction of the drawn output stage found the 16 HBTs, the two rsil
and the two MIM capacitors, but none of the 13 rppd resistors. The script had
read the kit's PCell GDS without `gds readonly true`, so Magic wrote its own
copy of each resistor, without the EXTBlock layer that marks an rppd. Every
kit cell is now read read-only and copied to the output unchanged. Run:
`signoff extract signoff/output_stage.toml output_stage`.

6.2 Supplies and outputs shorted
--------------------------------

LVS then reported vcc, gnd, outp, outn, ltp and ltn shorted. The gnd rails,
the TopMetal2 straps and the cef bus had been drawn with their corners in the
wrong argument order, which painted rectangles tens of microns tall across
the block, and the n side's pin labels had been placed at the p side's
coordinates. Every rectangle and label now goes through the same quadrant
mapping. Run: as 6.1.

6.3 HBT substrate not tied
--------------------------

With the shorts gone, the 16 HBTs' substrate terminal came out as a net of its
own. The kit's ptap1 PCell carries the substrate marker layer (40/0), which
makes Magic treat the tie's substrate as separate from the one under the
HBTs and resistors. The substrate ties are now drawn in Magic (ptap and its
contacts) under both gnd rails. Run: as 6.1.

6.4 Off-grid devices and implant spacing
----------------------------------------

The kit's DRC deck found 14 kinds of error: device sizes off the 5 nm grid
(rsil l of 5.578 um, rppd l of 0.886, 2.433 and 3.578 um, MIM side of
18.257 um), placement origins off the grid, pSD and EXTBlock spacing of
0.3 um between stacked devices where 0.31 um is the rule, and 1.5 um between
two TopMetal1 shapes where 1.64 um is the rule. The sizes were rounded to the
grid in the schematic and the script (each by less than 0.1 %), every origin
is snapped, and the gaps are 0.5 um. Run:
`signoff run signoff/output_stage.toml --only drc`.

6.5 Probes lost their devices
-----------------------------

In the first matched extraction only the EF3 devices kept their schematic
names; the twelve output devices came out as X17 and so on, because their
inner nets carried no label and the two pairs are interchangeable. Benches
that probe @q.xdut.xcore.xout.xqtpa would have read nothing. The c3, e3 and
et nets of each column are now labelled in the layout, and all 16 HBTs keep
their names. Run: as 6.1.

6.6 Unequal coupling of the two halves
--------------------------------------

With b3p routed on Metal4 and b3n on Metal5 all the way from the EF3 columns,
e3pa carried 27.8 fF of wiring and e3na 26.1 fF, because b3p passes 2 um
closer over its pair's emitter sheet. Both b3 lines now arrive on Metal5 and
change layer only at their crossing, which leaves e3pa and e3na at 26.1 fF
each. The outputs still differ by 1.7 fF (outp 44.9 fF, outn 43.2 fF in the
final layout), from their crossing on TopMetal2 and TopMetal1. Run: as 6.1.

6.7 Stability margin lost to the cascode's wiring
-------------------------------------------------

With the stage extracted, the least Rollett mu of the chain fell from 1.07 on
the schematic to 1.012 (fast_hot, -20 C, at 63 GHz). Deleting groups of
extracted capacitors and rerunning showed the cause: 8.3 fF between each
cascode's collector and emitter, from collector straps in Metal2 and Metal3
laid 0.25 um beside the emitter's, which feeds the output back around the
cascode. The cascode collectors are now widened in Metal1 on the side away
from the emitter and stacked up in the channel, which leaves 3.0 fF (mostly
the device's own metal) and gives mu 1.036 at the same point. Run: sparam at
fast_hot, -20 C, with the extracted stage.

7 Real-number model
===================

The failures below were met while the model and its bench were built. Each
run named is the model bench (signoff sim signoff/dhowdriver.toml model) with
the output stage extracted.

7.1 Tanh bound voided the planted fault's run
---------------------------------------------

With the tanh's residual bound at 0.15 dB, the run with the output-tail
mirror at half its multiplier stopped with an error (the tanh missed the DC
sweep by 0.166 dB), because the halved tails clip the output stage harder
than a tanh. A bench that stops gives no figure, so the fault would have
counted as a crash and not as a catch. The bound is now 0.25 dB, half the
0.5 dB agreement limit, which leaves the other half to the difference between
the static curve and the 1 GHz tone. The clean design fits within 0.08 to
0.13 dB and the faulty one within 0.17 dB. Runs: model at typical, clean and
with the patch applied in a scratch copy.

7.2 Tone steps too coarse for a low compression point
-----------------------------------------------------

The first tone stepped through nine amplitudes of 1.5 ns (0.2, 1.0, 1.4 Vppd
and up, at the small-signal gain). With the halved output tails the 1 dB
point fell between the second and third steps, the three-step interpolation
took in the small-signal step, and model and chain disagreed by 0.89 dB at
typical and 0.84 dB at slow_cold, against 0.16 dB and 0.12 dB for the clean
design. The tone now
steps through twelve amplitudes of 1 ns (0.2, 0.6, 0.9, 1.1 to 2.3 Vppd in
0.2 V steps, 2.6, 3.0), and the faulty design agrees within 0.19 dB. The
chain settles within 0.001 dB in the first period after a step at typical,
so a 1 ns step is measured over its whole period. Runs: model at typical and
slow_cold with the patch, then model at typical with and without it.

7.3 The chain's .ac disagrees with its DC gain below 100 MHz
------------------------------------------------------------

The small-signal slope of the DC sweep at typical is 3.44, the .ac gives 3.02
from 0.1 to 1 GHz and 2.70 at 100 Hz. A transient step of 20 mV of EMF
settles to a gain of 3.06 within 1 ns and to 3.42 after about 100 ns, which
agrees with the DC sweep and not with the .ac below about 30 MHz. The slow
part may be the HBTs' self-heating, whose small-signal form in the .ac would
then have the wrong sign. This was not pursued further. The model
takes its gain and filter from the .ac from 0.1 GHz up, where the two agree,
refers the tanh to the output through vsat, and leaves out the slow rise of
the gain. Runs: chain deck at typical (.ac from 100 Hz to 1 GHz, and a 2 us
transient step without the tone). A first step run that left the 1 GHz tone
in the deck was stopped after 12 minutes and gave no result.

7.4 A measure lost after reset
------------------------------

The chain deck printed its 1 GHz gain after the tone's transient, where the
measure of the .ac plot no longer exists, and ngspice reported "no such
variable". The gain is now printed right after the measure, before the
transient resets the circuit. Run: model at typical.

7.5 Bench run time
------------------

The first bench ran for 4 minutes 10 s at typical with other runs on the
machine (chain 121 s, detector 100 s). The tone was cut from 20 ns at a 5 ps
largest step to 12 ns at 10 ps, the DC sweep from 121 to 101 points, and the
detector from six swings of 140 ns to five of 120 ns. A run now takes about
2 CPU minutes at slow_cold. Runs: model at slow_cold and typical.

7.6 Planted fault that stopped the model bench
----------------------------------------------

In the whole sign-off run with --release (revision a68e437) the first planted
circuit fault for the model, the bias block's output-tail mirror MPT at m=5
instead of 10, was not counted as caught. Its model run at fast_hot stopped,
because the operating point of the detector deck failed in gmin and source
stepping and in the transient's own start (timestep too small at the bias
block's reference HBT), while the runs at typical and slow_cold failed the
row as intended. A bench that stops gives no figure, so the fault counted as
a crash. Four changes were tried on patched copies at fast_hot or
slow_cold: the deck's own reltol removed (the operating point still failed),
vcc and vdd_core ramped from zero (fast_hot then ran and failed the row, but
slow_cold stopped at its start at -20 C with every HBT off), test_en raised at
5 ns (fast_hot still failed, and the clean design's law at slow_cold then
missed its 1 mV bound because the detector had not settled), and MPT at m=1
(the chain's small tone then fell below the .ac gain and the bench's own
check stopped it). None of these deck changes was kept.

The planted fault is now a slip in the interstage, whose tail resistors are
drawn at the input stage's 4 um width instead of 8 um, which halves the
interstage tails. The detector deck does not contain the interstage, so its
operating point is that of the clean design. The row model_compression fails
at every corner (1.097, 1.086 and 1.119 Vppd against 1.14 Vppd) and the thd
bench gives 3.30 % at typical. The detector deck's operating point with the
bias block's output-tail mirror at half its size is not mended. Runs: model
at each corner on patched copies of revision a68e437, and thd at typical.

7.7 Biquad bandwidth missed under a planted fault
-------------------------------------------------

With the detector's switched divider in place, the planted fault
interstage_tails_at_input_size stopped the model bench at slow_cold in the
sign-off run of .ci/run on revision 1ba5da1: the fitted biquad put the -3 dB
point at 34.11 GHz against the chain's 32.11 GHz, over the fit's own 5 %
bound, so the row gave no value and the fault counted as not caught. The
chain holds a shelf near -2.5 dB there, where a small error of the fit moves
the -3 dB point far. The points from half the measured bandwidth up now
count four times in the fit, which gives 33.35 GHz (3.9 %) there and keeps
the six chain responses of that run, with and without the fault, within
4 % of their bandwidth. Fitting through the first point past 1.1 times the
bandwidth instead lost the fast_hot fit by 0.74 dB, and a weight of 30 lost
its bandwidth by 5.9 %. Runs: the fit on the ac.dat files of that run; the
model bench at the three corners and, with the fault applied to a copy, at
slow_cold.

8 Low frequency and offset
==========================

8.1 Self-heating shelf
----------------------

A differential step of 0.05 Vppd at the pads, held 200 ns, rose by a further
12.7 % after its first 0.3 ns at typical (12.0 % at slow_cold, 13.1 % at
fast_hot), with a time constant near 13 ns, so the DC gain stood 1.10 dB
above Sdd21 at 1 GHz (lowfreq bench on the netlists of revision d8b9fd4).
The npn13G2 model heats each unit by Rth Vce Ic with Rth = 11.3 kK/W for
Nx = 1, so each degenerated pair sees a negative emitter resistance that
acts only below some tens of MHz. With selft=0 in one stage at a time the
shares were 6.0 points (input stage), 3.9 (interstage) and 3.4 (output
stage). The cascodes take part, because their heating moves the pairs'
collectors, and the emitter followers give a share of the opposite sign
that grows with their current per unit.

Each stage was brought down at its cause. The input pair has 9 units a side
instead of 3 and 51 ohm of degeneration instead of 27, its cascode line sits
0.2 V lower (pair Vce 0.75 V), and EF1 runs at 6 mA a side in 6 units. The
interstage pair has 18 units a side instead of 6, its cascode line sits
0.15 V lower, and EF2 carries 1.5 mA a unit. vcas3 is 0.1 V lower. A
cap_cmim across each of the first two degeneration resistors (RC
degeneration, allowed by the plan) gives back the bandwidth that the larger
pairs took: 24.3 GHz at slow_cold and 85 C, against 22.0 GHz before. Runs:
lowfreq and sparam on edited copies of the netlists at the three corners,
then on the schematics.

8.2 A non-thermal tail that was not there
-----------------------------------------

About 3 % of slow tail at 0.25 Vppd had been reported with every HBT's
self-heating off. With selft=0 on all 151 HBTs the 0.25 Vppd step is flat
to 0.1 % at every corner. Magic writes the extracted output stage's
devices as npn13g2 with nx=, so a case-sensitive substitution on npn13G2
leaves that stage self-heated, and a run with only the output stage heated
gives 3.1 % at 0.05 Vppd and 3.3 % at 0.25 Vppd. Such a copy is now
checked by counting its selft=0 entries. Runs: lowfreq with edited
copies of the netlists at typical, slow_cold and fast_hot.

8.3 More EF units raised the tail
---------------------------------

Doubling EF1's units at the same current, against offset, raised the chain's
tail from 3.8 % to 5.0 %, because an EF at a lower current per unit heats
less and so cancels less of the pair's share. EF1 now carries 1 mA in each
of its 6 units, and EF2 1.5 mA in each of its 4. Runs: lowfreq at typical on
edited copies of the netlists.

8.4 Output cascodes over 1.5 V
------------------------------

With vcas3 0.25 V lower the output pairs' share fell by 1.1 points, but the
output cascodes reached 1.509 V in fullswing and 1.570 V under the PRBS7
case at fast_hot, 3.465 V and -20 C (xqcnb). vcas3 is now 0.1 V lower,
which gives 1.426 V under PRBS7 there. Runs: fullswing and fullswing_prbs
at fast_hot.

8.5 Output offset
-----------------

The offset at rest reached 157 mV in the 8 samples of the sign-off seeds and
59 mV sigma over 30. Turning mismatch off everywhere but one group at a time
over 24 seeds gave the input stage 52 mV sigma at the output (EF1 36, EF1
sink 33, pair 26, resistors 11), the interstage 25 and the output stage 18 to
32. The EF1 sink's current mismatch lands on the level shift, and the 0.5 um
long loads carry 2 % of length mismatch. The input stage now has 9 pair
units, 6 EF1 units and 12 sink units a side, its level shift and sink
resistors are 32 um wide and 5.9 um long, and its loads 16 um by 2.8 um. The
output stage's single Nx = 10 pairs and tails, whose 0.1 V emitter drop
turns each tail's Vbe mismatch into about 2.6 % of its current, are left
for its redraw. Runs: operating points over 24 seeds on edited copies, then
the offset bench.

8.6 Reading centring broke two operating points
-----------------------------------------------

The 2/2 um vbd diode against the 8/8 um ladder and replica sinks gives a
current ratio of 0.800 at slow_cold, 0.827 at typical and 0.852 at fast_hot,
which moves every threshold by about 3 %. Drawing the diode from the same
8/8 um unit (ratio 0.803 to 0.804), with a replica of 10 instances, a
refitted ladder and the vbd branch at 200 uA, read every corner alike. In
the whole sign-off run of .ci/run on revision bd9b867 that change left the
sparam bench at typ and -20 C without an operating point (gmin and source
stepping failed and the transient start did not end in 30 minutes) and
stopped startup at typ, 3.465 V and 85 C with a timestep too small at the
bias block's reference HBT xqhref. It was taken out again. Runs: sparam and
startup in the sign-off run of .ci/run on revision bd9b867.

8.7 Breakdown while the bias starts
-----------------------------------

Tracking every HBT's Vce through the startup bench showed 3.51 V at
fast_hot, 3.465 V and 85 C. While the bias starts after en rises, each tail,
sink and bias HBT whose collector resistor absorbs its drop keeps most of
vcc across it for about 15 ns at up to a fifth of its current, and for about
2 ns while it stops. Not fixed; the row stands on signoff/pending. Runs:
startup at 3.465 V, -20 and 85 C.
