# dhowdriver

dhowdriver is a linear differential modulator driver for the transmit lane of a
coherent optical link, built in IHP SG13G2 with npn13G2 HBTs on a 3.3 V supply.
It drives a 100 ohm differential modulator with 15.0 dB of gain and a bandwidth
of 47.2 GHz at typical (24.3 GHz at slow_cold and 85 C), with its output
stage extracted. A test mode, in which an on-chip peak detector and a
successive-approximation sequencer report the output swing as a 5-bit code,
serves the wafer-sort tester. It is delivered as a hard block, with a
real-number SystemVerilog model fitted to the transistors at each corner.

```
 inp,inn ─ rsil 50R to vcc ─ EF1 ─ cascode pair (RE) ─ s1 ─ EF2 ─ cascode pair ─ s2
                                                                                 │
 outp,outn ◄── 50R back-termination + peaking coil to vcc ◄── 2 x cascode pair ◄─ EF3
     │
     └─ peak detector ─ threshold ladder ─ comparator ─ swing_seq ─► code[4:0], done
 iref ─ bias ─► vbn vbt vbd vcas1..3          en, test_en ─ level_up ─► 3.3 V domain
```

## Results

The figures below come from the whole sign-off run of `.ci/run` on a clean
clone of revision bd9b867, whose signal path is the present one. The
test-mode readings and the S-parameters at typ and -20 C come from the whole
sign-off run in the work tree on revision 7651cbf, whose signal path and
detector are the present ones, because bd9b867 also held a detector change
that is not part of this revision. The output stage is drawn, and every figure of
the signal chain is taken with its capacitance-only extraction inside the
otherwise schematic chain (extracted); the test-mode readings run the whole
block with the extracted output stage and the sequencer acting. The model's
figures come from the real-number model fitted to that chain at the same
corner, and the sequencer's from Icarus and from its routed layout. Typical
is tt, 3.3 V, 27 C; the worst case is taken over the typical, slow_cold (ss,
wcs, 3.135 V, -20 C) and fast_hot (ff, bcs, 3.465 V, 85 C) corners, with the
S-parameter rows also at -20, 27 and 85 C on each corner and eight mismatch
samples where the row names them.

| Figure | Limit | Typical | Worst case | Where | Source |
|---|---|---|---|---|---|
| Sdd21 at 1 GHz | at least 12 dB | 15.0 dB | 14.5 dB | slow_cold, 85 C | extracted |
| -3 dB bandwidth | at least 20 GHz | 47.2 GHz | 24.3 GHz | slow_cold, 85 C | extracted |
| Peaking | at most 2 dB | 0 dB | 0 dB | every corner | extracted |
| Sdd11, 0.1 to 14 GHz | at most -10 dB | -22.5 dB | -15.5 dB | slow_cold, 85 C | extracted |
| Sdd22, 0.1 to 14 GHz | at most -10 dB | -15.6 dB | -13.4 dB | slow_cold, 85 C | extracted |
| Rollett mu, 0.1 to 100 GHz, supply network included | above 1 | 1.142 | 1.135 | slow_cold, -20 C | extracted |
| DC gain against Sdd21 at 1 GHz (own row) | within 0.5 dB | +0.28 dB | +0.30 dB | slow_cold | extracted |
| Growth of a 0.05 Vppd step over 200 ns (own row) | within 6 % | 2.86 % | 2.87 % | slow_cold | extracted |
| Output offset, 8 mismatch samples (own row) | at most 100 mV | | 36.4 mV | typ, sample 6 | extracted |
| THD at 1.0 Vppd, 2 GHz | at most 3 % | 0.98 % | 0.99 % | fast_hot | extracted |
| THD, 8 mismatch samples | at most 3 % | | 1.09 % | typ, sample 6 | extracted |
| Largest HBT Vce, 3.465 V, 0.5 Vppd at the pads, test mode off at 2 GHz and on at 2 GHz and 250 MHz | at most 1.5 V | 1.38 V (-20 C) | 1.39 V | slow_cold, -20 C | extracted |
| Largest HBT Vce, 3.465 V, PRBS7 at full swing (own row) | at most 1.5 V | | 1.42 V | fast_hot, -20 C | extracted |
| Largest HBT Vce through power-up, power-down and enable (own row) | at most 1.5 V | 3.34 V (3.3 V) | 3.51 V | fast_hot, 85 C | extracted, **pending** |
| Supply power, test mode off | at most 500 mW | 338.9 mW | | typical only | extracted |
| PRBS7 eye height, 28 Gb/s, 0.25 Vppd in | at least 0.5 V | 1.12 V | 1.04 V | slow_cold | extracted |
| Bias settling | at most 200 ns | 21.5 ns | 24.8 ns | slow_cold | extracted |
| Power-down vcc current | at most 100 uA | 2.79 uA | 2.85 uA | fast_hot | extracted |
| Swing reading at 0.5 Vppd | within 10 % | 0.75 % | 6.76 % | slow_cold | extracted |
| Swing reading at 1.0 Vppd | within 10 % | 0.20 % | 5.47 % | slow_cold | extracted |
| Swing reading at 0.5 Vppd, 8 mismatch samples | within 10 % | | 6.90 % | typ, sample 4 | extracted |
| Swing reading at 1.0 Vppd, 8 mismatch samples | within 10 % | | 3.47 % | typ, sample 8 | extracted |
| Swing reading, probe-card load | within 10 % | 0.75 %, 0.20 % | | typical only | extracted |
| Model 1 dB compression swing against the chain | within 0.5 dB | 0.03 dB | | typical only | model and extracted |
| Model 1 dB compression swing (own row) | at least 1.14 Vppd | 1.774 Vppd | 1.752 Vppd | slow_cold | model |
| PAM-4 eye at 28 GBd, least of three over a third of the swing (stretch) | at least 0.6 | 0.760 | 0.691 | slow_cold | model |
| Sequencer bench failures | 0 | 0 | | no corner | Icarus |
| Sequencer outputs unknown after reset | 0 | 0 | | no corner | Icarus |
| Sequencer setup slack, 5 % derate | at least 0 ns | | 5.220 ns | slow Liberty corner | routed layout |
| Sequencer hold slack, 5 % derate | at least 0 ns | | 0.134 ns | fast Liberty corner | routed layout |
| Sequencer routing violations | 0 | | 0 | | routed layout |
| Drawn stage alone, Sdd22 to 14 GHz | at most -10 dB | -16.3 dB | -14.0 dB | slow_cold, 85 C | extracted |
| Level shifter off without vdd_core | at most 0.3 V | | 4.9e-12 V | ss, bcs passives, 3.135 V, -20 C | schematic |

The response holds a shelf about 2 to 2.7 dB below its 1 GHz value from some
15 GHz upward (1.3 dB down at 10 GHz at typical), set by the RC degeneration
of the first two pairs, so the -3 dB point moves far for a small change of
the shelf: 47 GHz at typical and 27 C, 24.3 GHz at slow_cold and 85 C, and
above 60 GHz at fast_hot, where -20 C also shows a 1.3 dB rise near 60 GHz
that stays below the 1 GHz value. The stretch bandwidth of 30 GHz is missed
at slow_cold and 85 C only. The one unmet row, the Vce of the tail and bias
HBTs for some 15 ns while the bias starts after en rises, stands on
signoff/pending with its reason. The sign-off labels the chain's rows "on the
schematic", because every block but the output stage is a schematic;
"extracted" above is the specification's term for that chain with the output
stage extracted.

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`),
ngspice 45, xschem, Magic, a Python with the klayout module (`$PYTHON_EXE`,
for the kit's PCells), Icarus Verilog, Verilator 5, OpenROAD with Yosys and
the OpenROAD flow scripts (`$FLOW_HOME`, default `/opt/orfs/flow`), Tcl 8.6
with tcllib, and the sign-off command `signoff`. Icarus runs the sequencer in
its own bench and inside ngspice (d_cosim). The real-number model runs in
Verilator, which takes its unpacked real parameter arrays (the ladder
thresholds) and runs the two PRBS15 eyes in about 2 s after a 10 s build,
where Icarus rejects such parameters. The plot targets install gnuplot,
librsvg and ImageMagick from Debian where they are missing. Only a last line of SIGNOFF PASS from `signoff` counts as
signed off. Two commands do the rest on a fresh machine:

```
make          # builds every view, runs every bench at typ and prints the table
make check    # builds, then runs the project's own tests (last line: N passed, N failed)
```

`make build` makes the netlists, the sequencer image and the output stage's
layout (build/layout/output_stage.gds, never committed). Longer runs are make
targets whose results are recorded in the datasheet: `make offset-spread`
(the output offset over 30 mismatch samples), `make signal-offset`
(THD and offset over 30 mismatch samples), `make signal-density` (resistor
current densities at fast_hot), `make signal-crossings` (each block's bench at
the crossed corners), `make transfer` (the swing-reading transfer curve),
`make layout-plot` (the layout picture), `make flow` (the sequencer through
the kit's OpenROAD flow into build/flow, with its slack, its routing
violations and doc/swing_seq_layout.png), `make model-eyes` (the model's
NRZ and PAM-4 eye diagrams at typ), `make plots` (the datasheet's
S-parameter, THD and PRBS eye plots from runs at typ and the corners) and
`make schematic-plots` (pictures of six leaf schematics). The sign-off runs
the same flow as its command bench seq_flow.

The whole sign-off, over corners, temperatures and mismatch samples, is
`signoff run` on each configuration in signoff/: dhowdriver.toml (every row of
the driver), output_stage.toml (the drawn stage: DRC, LVS, extraction and its
own return-loss row) and level_up_ss_bcs.toml (the level shifter at the one
crossed corner that failed before its repair). The continuous-integration
script `.ci/run` installs Tcl where it is missing, checks for the other
tools, builds everything, runs `make check` and the three sign-off runs side
by side, and prints signoff/pending, which lists every figure not yet met
and every part not yet built (at present the one row of the enable
transients' Vce).

## Contents

The table lists where each view is kept.

| Folder | Contents |
|---|---|
| xschem | leaf cells as xschem schematics, each device with the reason for its size |
| layout | Magic script of the output stage and its PCell step |
| spice | hand-written SPICE above the leaves: top level, detector, sequencer wrapper, peaking coil |
| rtl | swing_seq sequencer in SystemVerilog, and the real-number model of the driver and detector |
| flow | ORFS settings, constraints and timing script of the sequencer |
| benches | ngspice testbenches of the sign-off rows, with block benches in benches/blocks, the crossed corners in benches/crossed, the model bench's decks and SystemVerilog testbench in benches/model, and the sequencer's bench |
| scripts | Tcl measurement scripts that turn bench data into figures, and the PRBS7 source generator |
| tests | the project's own tests, with their inputs in tests/cases and planted faults in tests/faults |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | datasheet, design review table, design failures and the plots |
| mk | make fragments of the layout, the signal path, the read chain, the sequencer flow, the model eyes and the plots |
