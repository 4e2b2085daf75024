.. ----------------------------------------------------------------------------
.. failures.rst   design failures met and their fixes
.. ----------------------------------------------------------------------------

========================
dhowdriver design failures
========================

Each failure below was met in simulation while the first cut was built. The
cause and the fix are given, with the run that showed it. All runs are of the
schematic.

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

2 Benches
=========

2.1 ngspice crash in an S-parameter measure
-------------------------------------------

ngspice 45 crashed without a message on `meas sp ... when` against a vector
threshold after an .sp analysis. The S-parameter figures are taken by
scripts/sparam_figures.tcl from the written data instead of by `meas`.
