# Coord

Coord is a current-mode RF amplitude detector for built-in self-test and gain calibration of a 2.4 GHz transceiver on IHP SG13G2. You place it next to an LNA or a PA driver output, and it gives a DC voltage above analog ground that grows with the carrier's peak amplitude, 0.4 V at the top of either of two pin-selected ranges (20 to 200 mV and 40 to 400 mV peak). It runs from one 1.2 V rail with sg13_lv MOS devices, rppd and rhigh resistors and cap_cmim capacitors. The rectification is done in current mode at the first stage: a complementary, degenerated and cascoded transconductor drives a class-AB pair in weak inversion whose gates are driven by a local inverting amplifier, so that the pair's source node moves little.

The datasheet, written as a user guide with the electrical characteristics, curves, the behavioural model and application notes, is [doc/datasheet.rst](doc/datasheet.rst).

The signal path (coord_core) is drawn by hand as a compact core and extracted, and every whole-detector row is judged on the extracted core. The figures of this paragraph come from the clean-clone CI run of 2026-12-26, 05:07 UTC (Results). The core is clean in DRC and LVS and covers 12,905 um2. A Verilog-A model (model/coord.va), whose parameters the model bench fits from block runs of the extracted core at each corner, agrees with the extracted core within 0.43 dB, both run at a 10 ps maximum step (the model's levels rise with a finer step). Settling, offset, both spreads, full scale, supply, input capacitance and the X amplifier's gain are met at tt, slow and fast. Spread and full scale miss at the other crossings of the supply and temperature ends (signoff/coord_spread.toml): at ss, 1.08 V and 85 C the output at 200 mV is 2.8 dB below typical in the low range and 3.7 dB in the high range against 1.5 dB, and full scale is 2.5 to 2.7 dB low against 2 dB; at ss, 1.32 V and -40 C it is 1.7 and 2.1 dB above typical. The output falls with the supply and with temperature, the slow and fast corners pair them so that they partly cancel, and three recorded trials gain at most 0.6 dB. Conformance is met at slow and misses at tt and fast (2.0 and 2.4 dB), and flatness misses at every corner (up to 2.2 dB): the bottom of each range is still expanded at the carrier, and the signal path's wiring misses its budget on the gate, Y, X, the amplifier's output and M1p's drain, mostly in the MIM bottom plates and the devices' own strips. The list of open items is signoff/pending, and doc/design_notes.rst gives the cause and the attempts for each.

## Block diagram

```
 RANGE -> [2 inverters] -> switch gate (on in the high range)

                        +--Cgp (2 x 0.2 pF)--> [M1p + Rsp] -> [M2p cascode] --+
                        |                                                     |
 RFIN -Cs-+-- gate -----+--------------------> [M1n + Rsn] -> [M2n cascode] --+-- Y -- [Y servo, Miller Cc -> M1p gate DC]
          |                                                                   |
        Csw (switched)                                              C2 (2 x 0.2 pF)
                                                                              |
                         +--------------------------------------------------- X
                         |                                                    |
                  [current-reuse amplifier] --> AC-coupled gates of M7 (N) and M8 (P)
                                           |                  |
                            M6 -> M12 (4:1)      M13 -> M14 (4:1) -> M15 -> M16
                                           \                  /
                                            +---- node A ----+-- R3 --> AGND
                                                  node A -- R4 --+-- DCOUT
                                                                 C3 to AGND

 VREF -> [flipped voltage follower] -> AGND
 VREF -> [OTA over rppd] -> Iq, amplifier bias   [beta multiplier + start-up, gm Rs loop for M1n] -> other bias currents
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.2 V, 1.08 to 1.32 V |
| VSS | ground | ground and substrate |
| RFIN | input | carrier, AC-coupled inside; 20 to 200 mV or 40 to 400 mV peak |
| RANGE | input | CMOS level, static during a measurement; low selects the low range |
| VREF | input | reference for AGND and Iq, 0.45 V nominal, may come from a 1 kOhm source |
| AGND | output | analog ground, equal to VREF within 30 mV |
| DCOUT | output | AGND plus 0 to 0.4 V; rated for 0.5 pF to VSS and 1 MOhm to AGND |

## Results

Figures come from the clean-clone run of .ci/run of 2026-12-26, 05:07 to 06:18 UTC: `signoff run signoff/coord.toml` on the extracted core (coord_bias and coord_agnd stay schematic), `signoff run signoff/coord_core.toml` for the drawn core's own rows, and `signoff run signoff/coord_spread.toml` for the spread and full scale at the ten other crossings of the supply and temperature ends (ss with wcs passives, ff with bcs). The worst corner is given. Every row of the first two was run at tt, slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives), except the rows that the specification gives at tt alone. The offset row is the sigma of 30 fixed-seed mismatch samples. The three configurations end SIGNOFF OPEN: every item that fails stands in signoff/pending.

| Row | Figure | Limit | Corner | View | Met |
|---|---|---|---|---|---|
| conformance_low | 2.43 dB (0.99 at slow, 1.98 at tt) | at most 1 dB | fast | extracted | no |
| conformance_high | 2.31 dB (1.00 at slow, 1.94 at tt) | at most 1 dB | fast | extracted | no |
| conformance_low_10mv (stretch) | 5.47 dB | at most 1 dB | fast | extracted | no |
| flatness_low | 2.22 dB | at most 1 dB | slow | extracted | no |
| flatness_high | 2.16 dB | at most 1 dB | slow | extracted | no |
| spread_low (tt, slow, fast) | 1.45 dB | at most 1.5 dB | slow | extracted | yes |
| spread_high (tt, slow, fast) | 0.63 dB | at most 1.5 dB | slow | extracted | yes |
| settling (steps at the ends of each range; a mid-range step up takes 80.8 ns at slow) | 42.96 ns | at most 100 ns | slow | extracted | yes |
| offset | 1.83 mV | at most 3 mV | tt | extracted | yes |
| supply_low | 438.5 uA | at most 450 uA | tt | extracted | yes |
| supply_high | 440.2 uA | at most 450 uA | tt | extracted | yes |
| cin_low | 47.3 fF | at most 80 fF | slow | extracted | yes |
| cin_high | 78.3 fF | at most 80 fF | slow | extracted | yes |
| fullscale_low_typical | 0.11 dB | at most 0.5 dB | tt | extracted | yes |
| fullscale_high_typical | 0.24 dB | at most 0.5 dB | tt | extracted | yes |
| fullscale_low_corners (tt, slow, fast) | 1.34 dB | at most 2 dB | slow | extracted | yes |
| fullscale_high_corners (tt, slow, fast) | 1.28 dB | at most 2 dB | slow | extracted | yes |
| agnd_phase_margin | 62.1 deg | at least 45 deg | slow | schematic (coord_agnd) | yes |
| bias_startup (reference current) | 0.76 us | at most 5 us | slow, 100 us ramp, held start | schematic (coord_bias) | yes |
| model_agreement | 0.43 dB | at most 0.5 dB | slow | model against extracted core | yes |
| agnd_tracking_low (project) | 10.8 mV | at most 30 mV | fast | extracted | yes |
| agnd_tracking_high (project) | 11.0 mV | at most 30 mV | fast | extracted | yes |
| iq_source_headroom (project) | 122 mV | at least 100 mV | slow | extracted | yes |
| xamp_gain (project) | 2.68 | at least 2.5 | slow | extracted | yes |
| gm_compression (project) | -0.90 dB (-0.46 at tt, -0.35 at fast) | -0.3 to 0.3 dB | slow | extracted | no |
| servo_loop_phase_margin (project) | 83.1 deg | at least 45 deg | fast | schematic blocks with extracted wire loads | yes |
| xamp_loop_phase_margin (project) | 64.4 deg | at least 45 deg | tt | schematic blocks with extracted wire loads | yes |
| gm_rs_tracking (project) | 1.49 to 1.53 | 1.35 to 1.65 | slow | schematic (coord_bias) | yes |
| iq_loop_phase_margin (project) | 72.3 deg | at least 45 deg | fast | schematic (coord_bias) | yes |
| range_step (project) | 5.72 dB | 5.5 to 6.5 dB | fast | extracted core, model block runs | yes |
| core_cin_high (coord_core) | 78.3 fF | at most 80 fF | slow | extracted | yes |
| tie_distance (coord_core) | 16.1 um | at most 20 um | | layout | yes |
| wide_line_space (coord_core) | 0.00 um | at least 0 um | | layout | yes |
| wire_gate (coord_core) | 7.41 fF | at most 6 fF | | extracted | no |
| wire_y (coord_core) | 6.65 fF | at most 6 fF | | extracted | no |
| wire_x (coord_core) | 7.92 fF | at most 6 fF | | extracted | no |
| wire_amplifier (coord_core) | 5.43 fF | at most 4 fF | | extracted | no |
| wire_transconductor (coord_core) | 8.06 fF | at most 5 fF | | extracted | no |
| couple_x (coord_core) | 0.23 fF | at most 0.5 fF | | extracted | yes |
| spread_low at the crossings (coord_spread) | 2.80 dB (1.32 V, -40 C: +1.71 at ss) | at most 1.5 dB | ss, 1.08 V, 85 C | extracted | no |
| spread_high at the crossings (coord_spread) | 3.66 dB (1.32 V, -40 C: +2.05 at ss) | at most 1.5 dB | ss, 1.08 V, 85 C | extracted | no |
| fullscale_low at the crossings (coord_spread) | 2.70 dB | at most 2 dB | ss, 1.08 V, 85 C | extracted | no |
| fullscale_high at the crossings (coord_spread) | 2.55 dB | at most 2 dB | ss, 1.08 V, 85 C | extracted | no |

Settling, offset, spread_high and xamp_gain, open on the one-row core, are met on the compact core, and every row met before is still met. The same run planted the range-buffer fault (tests/faults/range_one_stage.patch), which wires the range switch to the first inverter in the netlist and the layout alike and takes range_step to about -6 dB, and the layout fault (tests/faults/no_well_tie.patch), M8 drawn without its well tie, which fails LVS, as they must. The start-up fault (tests/faults/no_startup.patch), the start-up device removed, fails bias_startup as it must, because the startup bench also holds one copy of coord_bias at zero current until the ramp ends (design notes, Start-up fault hidden by leakage). The new project row gm_compression holds the transconductor's current at 200 mV within 0.3 dB of ten times that at 20 mV and is missed at every corner. The stacks' margin of 50 mV over the model's saturation voltage is missed too, and signoff/pending gives the reasons (design notes, Stack headroom at the top amplitude). coord_core covers 12,905 um2 (19,403 um2 for the one-row core). At typical the detector gives 0.405 V at 200 mV in the low range and 0.411 V at 400 mV in the high range, on a zero-input level of 43 mV (conformance benches of the same run; `make typical` runs the same benches at tt). doc/transfer.png shows the transfer curve at typical, and doc/design_notes.rst gives the cause and the attempts behind each open row, and the wiring of every watched node against the budget view.

![Transfer curve at typical](doc/transfer.png)

![coord_core layout: transconductor and rectifier in signal order along the middle, bias above, mirrors and output filter at the right](doc/coord_core_layout.png)

## Using the project

You need the sign-off tool `signoff`, ngspice, OpenVAF, KLayout with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and make. The first make target that needs Python installs the packages of requirements.txt (numpy, scipy, matplotlib, pytest, gdstk and klayout, at the versions pinned there). The main job draws the core, simulates the whole detector at typical in both ranges on the extracted core, prints the output at the five test amplitudes with the conformance, and writes doc/transfer.png:

    make typical

Run the tests of the measurement code with:

    make test

| Target | What it does |
|---|---|
| `make layout` | draws coord_core into build/gds/coord_core.gds (layout/coord_core.py and its cluster scripts, device cells from layout/devices.py) |
| `python3 layout/coord_core.py --cluster NAME` | draws one cluster (transconductor, rectifier, bias, output) alone into build/clusters, with its own subcircuit and a configuration for `signoff extract` |
| `make doc/coord_core_layout.png` | redraws the layout picture |
| `make sweep`, `make sizes` | gm/ID tables in build/sweep, and the device sizes from them |
| `make signoff` | the whole sign-off of the three configurations |
| `make crossings` | the crossing runs outside CI (crossings/coord_crossings.toml), into build/crossings |
| `make settling-middle` | 6 dB steps in the middle of each range at slow (50 to 100 mV low, 100 to 200 mV high), outside CI |
| `make crossing-causes` | the spread bench at tt, 1.08 V on trial views with one group of devices at a time on 1.2 V, and with 20% more Iq or amplifier bias (crossings/trials.toml, scripts/trial_view.py), outside CI |
| `make crossing-trials` | the spread bench at the worst crossings and conformance at slow for each trial against the spread at the crossings (crossings/trials.toml), outside CI |
| `make budget-view` | writes the budget view (the schematic core with a compact layout's wiring and its own trim, budget/overlay.toml) into build/budget |
| `make budget` | conformance_low, conformance_high, rectifier_path and pair_bias in the budget view at tt, slow and fast, outside CI |
| `make budget-rows` | cin, spread and settling at the three corners and the offset over 30 seeds in the budget view, outside CI |
| `make bias-mismatch` | the mismatch spread of M1n's bias and of Iq over 30 seeds (sweeps/coord_mismatch.toml), outside CI |
| `make model` | compiles model/coord.va with OpenVAF into build/model/coord.osdi |
| `make model-fits` | fits the model at each corner's process and supply at -40, 27 and 85 C (sweeps/coord_model.toml), into build/model/fits |
| `make sweep-amplitude` | the model from 5 to 500 mV in 1 dB steps, both ranges, 2.0, 2.4 and 2.8 GHz, three corners: build/sweep_amplitude.csv and doc/model_transfer.png, doc/model_conformance.png, doc/model_frequency.png |
| `make sweep-temperature` | the model from -40 to 85 C in 5 C steps at the test amplitudes, three corners: build/sweep_temperature.csv and doc/model_temperature.png |
| `make datasheet-curves` | the datasheet's supply and settling curves and its generated tables, from the last sign-off run in build/signoff/coord |

## Sign-off

`signoff` is the project's sign-off tool and the project needs it. signoff/coord.toml (kind models) runs every bench at each corner on the extracted core and holds each figure to the specification's limits in signoff/coord.limits.toml, which is an unchanged copy of the locked limits. signoff/coord_core.toml (kind analog) holds the drawn core's DRC, LVS and extraction, its input capacitance, the layout script's own figures for LU.b and the wide-line spacing rules, and the wiring budget rows of the signal path (gate, Y, X, the X amplifier's nodes, the transconductor's inner nodes and X's coupling to the amplifier's output and to the pair gates). signoff/coord_spread.toml (kind models) runs the spread bench on the extracted core at the ten crossings of 1.08 and 1.32 V with -40 and 85 C and tt, ss and ff that are not the slow and fast corners, with the passives following the process, and holds the spread and full scale in both ranges there. The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. CI (.ci/run) installs what it uses, runs `make sweep`, `make layout` and `make test`, then `signoff run` on each configuration in signoff/.

Inner nodes and device currents of the core are read through benches/probe_deck.py, which names a device by its nets, because the extracted core is flat and its devices are renumbered. The loop benches (servo_loop, xamp_loop) open a loop inside a block, so they simulate the block files with the extracted wire loads added as bench capacitors.

## Bench run times

Wall time of each bench at each corner in the clean-clone CI run of 2026-12-26, 05:07 to 06:18 UTC, with the corners and benches running in parallel on 8 cores. The whole .ci/run (package installs, sweep, layout, tests and the three sign-offs) took 4252 s (70.9 minutes), against the 30-minute aim: signoff/coord.toml took 3299 s and signoff/coord_spread.toml 920 s. The run of the same benches from 03:39 to 05:01 UTC took 4925 s. Each bench ran about twice as long as in the run of 2026-12-25, 10:58 UTC (1866 s in all, conformance_low 487 s at tt against 1034 s here), on the same circuit, when the settling bench still ran its steps one at a time on the free cores. The settling bench runs its four steps side by side, and conformance_stretch, settling, rectifier_path and the spread bench of signoff/coord_spread.toml have 45 minutes each (the model bench 40) against the sign-off's 30 minutes a bench.

| Bench | tt | slow | fast |
|---|---|---|---|
| conformance_low | 1034 s | 1154 s | 1074 s |
| conformance_high | 1084 s | 1164 s | 1073 s |
| conformance_stretch | 721 s | 759 s | 2029 s |
| settling | 1251 s | 1273 s | 1381 s |
| spread | 183 s | 677 s | 939 s |
| rectifier_path | 1145 s | 954 s | 924 s |
| model | 1555 s | 1545 s | 1479 s |

The spread bench of signoff/coord_spread.toml (five runs a crossing) took 667 to 694 s at eight crossings that ran together, and 233 and 245 s at ff_low_hot and ff_high_cold, which ran after them.

## Files

| Folder | Contents |
|---|---|
| netlist/ | one subcircuit a block: coord_divider, coord_gm, coord_rectifier, coord_ivfilter, coord_core, coord_bias, coord_agnd, coord |
| layout/ | the core's layout script and its cluster scripts (transconductor, rectifier, bias, output, joins), the drawing toolkit, the own rule measures, and the KLayout device and picture helpers |
| benches/ | ngspice decks, their Python post scripts, and the command benches (probe decks, spread, loop benches) |
| coord_measure/ | the measurements: cycle average, line fit and conformance, dB deviation, settling time, phase margins, and the model's fits |
| scripts/ | gm/ID sweep, sizing, the transfer plot, the model's fine sweeps and the datasheet's tables and curves |
| signoff/ | the three sign-off configurations, the locked limits and the pending list |
| crossings/ | the crossing configuration that `make crossings` runs outside CI, and the trial views and their configuration for `make crossing-causes` and `make crossing-trials` |
| budget/ | the budget view's configuration and its overlay of wiring and trim, run outside CI |
| model/ | the Verilog-A behavioural model |
| sweeps/ | the fit configuration of the model's fine sweeps, run outside CI |
| tests/ | known-answer tests of the measurements, and planted faults |
| doc/ | design review, design notes and plots |
