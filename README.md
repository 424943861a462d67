# Coord

Coord is a current-mode RF amplitude detector for built-in self-test and gain calibration of a 2.4 GHz transceiver on IHP SG13G2. You place it next to an LNA or a PA driver output, and it gives a DC voltage above analog ground that grows with the carrier's peak amplitude, 0.4 V at the top of either of two pin-selected ranges (20 to 200 mV and 40 to 400 mV peak). It runs from one 1.2 V rail with sg13_lv MOS devices, rppd and rhigh resistors and cap_cmim capacitors. The rectification is done in current mode at the first stage: a degenerated, cascoded transconductor drives a class-AB pair in weak inversion whose gates are driven by a local inverting amplifier, so that the pair's source node moves little.

This is the first cut. Every block is transistors and the detector works at the typical corner, but most rows of the specification are still open over corners, and nothing is drawn yet. The list of open items is signoff/pending.

## Block diagram

```
 RANGE -> [2 inverters] -> switch gate (on in the high range)

 RFIN -Cs-+- gate -> [M1 + Rs] -> [M2 cascode] -Y- [PMOS load + trim, Y servo]
          |                                       |
       Cp, Csw (switched)                         C2 (0.5 pF)
                                                  |
                         +---------------------- X
                         |                        |
                  [amplifier, -2.9] --> AC-coupled gates of M7 (N) and M8 (P)
                                           |                  |
                              M6 -> M12 (4:2)      M13 -> M14 (4:2) -> M15 -> M16
                                           \                  /
                                            +---- node A ----+-- R3 --> AGND
                                                  node A -- R4 --+-- DCOUT
                                                                 C3 to AGND

 VREF -> [flipped voltage follower] -> AGND     [beta multiplier + start-up] -> bias currents
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.2 V, 1.08 to 1.32 V |
| VSS | ground | ground and substrate |
| RFIN | input | carrier, AC-coupled inside; 20 to 200 mV or 40 to 400 mV peak |
| RANGE | input | CMOS level, static during a measurement; low selects the low range |
| VREF | input | reference for AGND, 0.45 V nominal, may come from a 1 kOhm source |
| AGND | output | analog ground, equal to VREF within 30 mV |
| DCOUT | output | AGND plus 0 to 0.4 V; rated for 0.5 pF to VSS and 1 MOhm to AGND |

## Results

Figures come from `signoff run signoff/coord.toml` of 2026-12-24, started 00:18 UTC, on the schematic (no layout exists yet). The worst corner is given; every row was run at tt, slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives), except the rows that the specification gives at tt alone. The offset row is the sigma of 30 fixed-seed mismatch samples.

| Row | Figure | Limit | Corner | View | Met |
|---|---|---|---|---|---|
| conformance_low | 3.16 dB | at most 1 dB | fast | schematic | no |
| conformance_high | 3.03 dB | at most 1 dB | fast | schematic | no |
| conformance_low_10mv (stretch) | 6.34 dB | at most 1 dB | fast | schematic | no |
| flatness_low | 2.53 dB | at most 1 dB | slow | schematic | no |
| flatness_high | 2.56 dB | at most 1 dB | slow | schematic | no |
| spread_low | 4.38 dB | at most 1.5 dB | slow | schematic | no |
| spread_high | 5.80 dB | at most 1.5 dB | slow | schematic | no |
| settling | 45.1 ns | at most 100 ns | slow | schematic | yes |
| offset | 5.88 mV | at most 3 mV | tt | schematic | no |
| supply_low | 440.7 uA | at most 450 uA | tt | schematic | yes |
| supply_high | 441.9 uA | at most 450 uA | tt | schematic | yes |
| cin_low | 33.5 fF | at most 80 fF | tt | schematic | yes |
| cin_high | 75.4 fF | at most 80 fF | slow | schematic | yes |
| fullscale_low_typical | 0.04 dB | at most 0.5 dB | tt | schematic | yes |
| fullscale_high_typical | 0.08 dB | at most 0.5 dB | tt | schematic | yes |
| fullscale_low_corners | 4.42 dB | at most 2 dB | slow | schematic | no |
| fullscale_high_corners | 4.43 dB | at most 2 dB | slow | schematic | no |
| agnd_phase_margin | 68.3 deg | at least 45 deg | slow | schematic | yes |
| bias_startup | 1.35 us | at most 5 us | slow, 1 us ramp | schematic | yes |
| model_agreement | not measured | at most 0.5 dB | | model | no, the model is not built |
| agnd_tracking_low (project) | 16.8 mV | at most 30 mV | tt | schematic | yes |
| agnd_tracking_high (project) | 16.9 mV | at most 30 mV | tt | schematic | yes |
| xamp_gain (project) | 2.76 | at least 2.5 | slow | schematic | yes |

The same run planted the start-up fault (tests/faults/no_startup.patch), and bias_startup failed with it, as it must. At typical the detector gives 0.398 V at 200 mV in the low range and 0.404 V at 400 mV in the high range, with a zero-input level of 72 mV. doc/transfer.png shows the transfer curve at typical from the same run, and doc/design_notes.rst explains what limits each open row.

![Transfer curve at typical](doc/transfer.png)

## Using the project

You need the sign-off tool `signoff`, ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and make. Set up the Python side once, then run the main job, which simulates the whole detector at typical in both ranges, prints the output at the five test amplitudes with the conformance, and writes doc/transfer.png:

    make setup
    make typical

Run the tests of the measurement code with:

    make test

`make sweep` builds the gm/ID tables in build/sweep, `make sizes` prints the device sizes from them, and `make signoff` runs the whole sign-off.

## Sign-off

`signoff` is the project's sign-off tool and the project needs it: it runs every bench at each corner and holds each figure to the specification's limits in signoff/coord.limits.toml, which is an unchanged copy of the locked limits. The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the state of this first cut. CI (.ci/run) installs what it uses, runs `make sweep` and `make test`, then `signoff run` on each configuration in signoff/.

## Bench run times

Wall time of each bench at each corner in the run named above, with the corners and benches running in parallel on 8 cores. The whole spec check took 9.9 minutes and the planted fault 4 s. A CI run adds the package installs, the sweep and the tests; a clean-clone run of .ci/run took 9.8 minutes in all.

| Bench | tt | slow | fast |
|---|---|---|---|
| conformance_low | 231 s | 222 s | 232 s |
| conformance_high | 239 s | 247 s | 224 s |
| conformance_stretch | 157 s | 158 s | 163 s |
| settling | 349 s | 364 s | 354 s |
| spread | 36 s | 71 s | 65 s |
| offset (30 samples at tt) | 2 s each | | |
| cin | 1 s | 1 s | 1 s |
| rectifier_block | under 1 s | under 1 s | under 1 s |
| agnd_loop | 2 s | 2 s | 1 s |
| startup (both ramps) | 6 s | 5 s | 4 s |

## Files

| Folder | Contents |
|---|---|
| netlist/ | one subcircuit a block: coord_divider, coord_gm, coord_rectifier, coord_ivfilter, coord_core, coord_bias, coord_agnd, coord |
| benches/ | ngspice decks and their Python post scripts, and the spread command |
| coord_measure/ | the measurements: cycle average, line fit and conformance, dB deviation, settling time, phase margin |
| scripts/ | gm/ID sweep, sizing and the transfer plot |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | known-answer tests of the measurements, and planted faults |
| doc/ | design review, design notes and plots |
