# dhowdriver

dhowdriver is a linear differential modulator driver for the transmit lane of a
coherent optical link, built in IHP SG13G2 with npn13G2 HBTs on a 3.3 V supply.
It drives a 100 ohm differential modulator with 15 dB of gain over more than
30 GHz, and carries a test mode in which an on-chip peak detector and a
successive-approximation sequencer report the output swing to a wafer-sort
tester as a 5-bit code. It is delivered as a hard block.

```
 inp,inn ─ rsil 50R to vcc ─ EF1 ─ cascode pair (RE) ─ s1 ─ EF2 ─ cascode pair ─ s2
                                                                                 │
 outp,outn ◄── 50R back-termination + peaking coil to vcc ◄── 2 x cascode pair ◄─ EF3
     │
     └─ peak detector ─ threshold ladder ─ comparator ─ swing_seq ─► code[4:0], done
 iref ─ bias ─► vbn vbt vbd vcas1..3          en, test_en ─ level_up ─► 3.3 V domain
```

## Results

The figures below are from `make` (one `signoff sim` run of each bench at the
typical corner, tt, 3.3 V, 27 C, without mismatch samples), all on the
schematic. The S-parameter rows also run at -20 and 85 C, and the worst of the
three is given. No block has been drawn yet, so nothing here comes from an
extracted layout, and the corner, mismatch and test-mode figures are on the
pending list (signoff/pending) until a whole sign-off run has held them.

| Figure | Limit | Typical | Source | Run |
|---|---|---|---|---|
| Sdd21 at 1 GHz | at least 12 dB | 15.3 dB | schematic | sparam, typ, 85 C |
| -3 dB bandwidth | at least 20 GHz | 32.1 GHz | schematic | sparam, typ, 85 C |
| Peaking | at most 2 dB | 0 dB | schematic | sparam, typ |
| Sdd11, 0.1 to 14 GHz | at most -10 dB | -19.7 dB | schematic | sparam, typ, -20 C |
| Sdd22, 0.1 to 14 GHz | at most -10 dB | -21.4 dB | schematic | sparam, typ, 85 C |
| Rollett mu, 0.1 to 100 GHz | above 1 | 1.07 | schematic | sparam, typ, -20 C |
| THD at 1.0 Vppd, 2 GHz | at most 3 % | 1.05 % | schematic | thd, typ |
| Largest HBT Vce at 3.465 V | at most 1.5 V | 1.35 V | schematic | fullswing, typ, -20 C |
| Supply power, test mode off | at most 500 mW | 303 mW | schematic | power, typ |
| PRBS7 eye height, 28 Gb/s | at least 0.5 V | 1.23 V | schematic | prbs, typ |
| Bias settling | at most 200 ns | 21.5 ns | schematic | startup, typ |
| Swing reading, 0.5 and 1.0 Vppd | within 10 % | pending | schematic | testmode |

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
