# dhowdriver

dhowdriver is a linear differential modulator driver for the transmit lane of a
coherent optical link, built in IHP SG13G2 with npn13G2 HBTs on a 3.3 V supply.
It drives a 100 ohm differential modulator with 15 dB of gain and a bandwidth
of 33 GHz at typical (26 GHz at the slow corner and 85 C). A test mode, in
which an on-chip peak detector and a successive-approximation sequencer report
the output swing as a 5-bit code, serves the wafer-sort tester. It is
delivered as a hard block.

```
 inp,inn ─ rsil 50R to vcc ─ EF1 ─ cascode pair (RE) ─ s1 ─ EF2 ─ cascode pair ─ s2
                                                                                 │
 outp,outn ◄── 50R back-termination + peaking coil to vcc ◄── 2 x cascode pair ◄─ EF3
     │
     └─ peak detector ─ threshold ladder ─ comparator ─ swing_seq ─► code[4:0], done
 iref ─ bias ─► vbn vbt vbd vcas1..3          en, test_en ─ level_up ─► 3.3 V domain
```

## Results

The figures below come from the whole sign-off run of this revision
(`signoff run signoff/dhowdriver.toml`), all on the schematic, because no block
has been drawn yet. Typical is tt, 3.3 V, 27 C; the worst case is taken over
the typical, slow_cold (ss, wcs, 3.135 V, -20 C) and fast_hot (ff, bcs,
3.465 V, 85 C) corners, with the S-parameter rows also at -20, 27 and 85 C on
each corner. Rows not yet met or not yet built stand in signoff/pending.

| Figure | Limit | Typical | Worst case | Where |
|---|---|---|---|---|
| Sdd21 at 1 GHz | at least 12 dB | 15.3 dB | 14.3 dB | slow_cold, 85 C |
| -3 dB bandwidth | at least 20 GHz | 33.5 GHz | 25.9 GHz | slow_cold, 85 C |
| Peaking | at most 2 dB | 0 dB | 0 dB | every corner |
| Sdd11, 0.1 to 14 GHz | at most -10 dB | -19.6 dB | -15.7 dB | fast_hot, -20 C |
| Sdd22, 0.1 to 14 GHz | at most -10 dB | -21.3 dB | -17.4 dB | slow_cold, 85 C |
| Rollett mu, 0.1 to 100 GHz | above 1 | 1.08 | 1.07 | fast_hot, -20 C |
| THD at 1.0 Vppd, 2 GHz | at most 3 % | 1.05 % | 2.46 % | typ, mismatch sample 7 |
| Largest HBT Vce, 3.465 V, full swing | at most 1.5 V | 1.36 V | 1.38 V | fast_hot, 85 C |
| Supply power, test mode off | at most 500 mW | 303 mW | | typical only |
| PRBS7 eye height, 28 Gb/s, 0.25 Vppd in | at least 0.5 V | 1.23 V | 1.10 V | slow_cold |
| Bias settling | at most 200 ns | 21.4 ns | 24.6 ns | slow_cold |
| Power-down vcc current | at most 100 uA | 1.2 uA | 1.3 uA | fast_hot |
| Swing reading at 0.5 Vppd | within 10 % | 5.2 % | 10.4 % (missed) | typ, mismatch sample 5 |
| Swing reading at 1.0 Vppd | within 10 % | 0.6 % | 9.3 % | typ, mismatch sample 5 |
| Swing reading, probe-card load | within 10 % | 5.2 %, 0.6 % | | typical only |

The stretch bandwidth of 30 GHz is met at typical and fast_hot but not at
slow_cold and 85 C (25.9 GHz). The model, the drawn output stage and the
sequencer's flow are not built yet.

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`),
ngspice 45, xschem, Icarus Verilog, Tcl 8.6 with tcllib, and the sign-off
command `signoff`. Only a last line of SIGNOFF PASS from `signoff` counts as
signed off. Two commands do the rest on a fresh machine:

```
make          # netlists the schematics, runs every bench at typ and prints the table
make check    # netlists, then runs the project's own tests (last line: N passed, N failed)
```

The whole sign-off, over corners, temperatures and mismatch samples, is
`signoff run signoff/dhowdriver.toml`. The continuous-integration script
`.ci/run` installs Tcl where it is missing, builds everything, runs
`make check` and the sign-off, and prints signoff/pending.

## Contents

The table lists where each view is kept.

| Folder | Contents |
|---|---|
| xschem | leaf cells as xschem schematics, each device with the reason for its size |
| spice | hand-written SPICE above the leaves: top level, detector, sequencer wrapper, peaking coil |
| rtl | swing_seq sequencer in SystemVerilog |
| benches | ngspice testbenches of the sign-off rows, with block benches in benches/blocks |
| scripts | Tcl measurement scripts that turn bench data into figures, and the PRBS7 source generator |
| tests | the project's own tests, with their inputs in tests/cases and planted faults in tests/faults |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | datasheet, design review table and design failures |
