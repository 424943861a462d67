Design notes
============

Coord now has the complementary current-reuse transconductor, the reworked rectifier with 4:1 mirrors and a current-reuse X amplifier, a bias that holds M1n's gm Rs and makes Iq from VREF, and a compact, hand-drawn and extracted core. These notes keep the design failures with their cause and fix, the block figures, the crossing runs, the cost of a simulation step and the attempts on every row still open.

Figures marked *sign-off* come from ``signoff run signoff/coord.toml`` (the run recorded in the README), on the extracted core. Figures marked *bench* come from ``signoff sim signoff/coord.toml BENCH --corner C`` on the extracted core, and *schematic bench* from the same with ``--schematic``. Figures marked *crossing* come from ``make crossings``. Figures from development decks that are not kept are not quoted here.

Sizing basis
------------

``make sweep`` runs scripts/sweep.py, which sweeps sg13_lv_nmos and sg13_lv_pmos at seven lengths over VGS at the three corners and writes the gm/ID tables to build/sweep. ``make sizes`` prints each device of scripts/targets.csv from those tables. doc/gmid.png shows the main curves. Long NMOS devices have a much lower threshold than short ones (0.23 V at L = 2 um against 0.45 V at 0.13 um, tt), which sets the mirror diodes' headroom. The overlap capacitance is about 0.42 fF/um for NMOS and 0.36 fF/um for PMOS, so every device on Y and X is counted by its width.

Blocks
------

Transconductor
   M1n (20/0.13 um, 8 fingers) with Rsn and cascode M2n (6/0.13 um), and M1p (40/0.13 um, 16 fingers) with Rsp and cascode M2p (8/0.13 um), share one branch of 190 uA at tt. Rsn and Rsp are four 1 um rppd segments of 9 um each (596 Ohm), the width of R3, so that R3 over Rs follows no width error. M1p's gate is AC-coupled from the gate node through Cgp (two 0.2 pF halves with opposite plates, 0.4 pF in all, about ten times M1p's gate) and takes its DC from the Y servo through Rgp (50 kOhm rhigh). The servo compares Y with an rppd divider at 0.52 of VDD, because the NMOS stack has less room than the PMOS one at 1.08 V and 85 C. It is compensated by a 0.5 pF Miller capacitor from Y to its output, since a grounded capacitor would need hundreds of picofarads against the gain of about 90 through M1p into Y. The cascodes are narrow to keep Y light, and their gates are set by 1/40 replicas over 90 kOhm rppd resistors with 1 pF bypasses. C2, which ties Y to X at the carrier, is two 0.2 pF halves with opposite plates as well.

Divider
   Cs (95 fF) in series, no fixed shunt, and Csw (185 fF) switched to ground by an NMOS bottom-plate switch in the high range. On the compact core the low-range ratio is 0.554 and the high-range ratio 0.280 at tt (bench cin), 2:1 within 0.3 dB over the corners (range_step 5.72 to 5.99 dB), and cin_high is 78.4 fF at slow against 80 fF.

Rectifier
   The pair M7 (7/0.35 um) and M8 (6/0.13 um) sits on X with AC-coupled gates (100 fF to M7, 50 fF to M8). M8 and the M11 units sit in wells of their own, M11's on its sources and M8's on b, the chain's copy of X, which a 200 fF capacitor holds at AC ground so that the well's capacitance stays off X. The long M7 runs at a lower VGS than a 0.2 um device (reverse short-channel effect), so VGS7 + VSG8 is 0.96 V at slow and the Iq source keeps 122 mV at slow (row iq_source_headroom). The bias replicas M10 and M11 are each a 2 x 2 series-parallel copy of the pair device, so their area is four times the pair's. The X amplifier is a current-reuse stage (Ma 4.8/0.13 um, Mb 6/0.13 um) on about 108 uA at tt, driven from X through 200 fF and 96 fF. Ma was widened from 4 um, which raises its current at the same density through the 18:1 mirror from the replica (gain 2.68 at 2.8 GHz at slow against 2.33 with the 4 um Ma, extracted core). The mirrors are 4:1 (M6 four units into M12, M13 four units into M14), and M15 into M16 is 1:1. R3 is an rppd of 1 um segments (20.65 um, two bends, about 18 kOhm at slow), set from the extracted full scale, and R4 and C3 (5 kOhm, 50 fF) take the carrier ripple off DCOUT.

Bias
   The long 1:4 beta multiplier (10/2 um, 1.25 uA) with its start-up device stays. A short constant-gm loop of two equal 0.25/0.13 um copies of M1n's finger at a 4:1 current ratio, with an rppd of 80 Rsn, sets vgn, so that gm Rs of M1n is 1.50, 1.53 and 1.49 at tt, slow and fast (bench bias_track). Iq comes from an OTA that forces VREF across a 300 kOhm rppd, so it follows 1/Rs. The X amplifier's 6 uA comes from four copies of the same 1.5 uA unit, so its current stays within 13% of tt at slow and 17% at fast, where the beta multiplier gave 52 to 118 uA. The Y servo's tail and the ground buffer each run from one 1.25 uA unit, and the buffer's level-shift PMOS sits in a well of its own.

Design failures
---------------

Wire loads far above their estimates
   The one-row core put 20 to 33 fF of wiring on the gate, Y, X and A and 12 to 22 fF on each node of the X amplifier, because every net ran the length of the row to its track. The core is now drawn by hand in clusters (Drawn core), which brings the gate, Y and X to 6.7 to 7.9 fF and the amplifier's nodes to 2.6 to 5.4 fF.

MIM plates over routed devices
   The first cut of the compact core laid Cgp's plate over the PMOS half and C2's over the NMOS half, so that each node reached its plate by a straight stack. A plate couples to every net below it far more than to the substrate, so Y carried 10.0 fF and M1p's gate 12.0 fF (transconductor cluster). Every plate now lies over bare field, and the split pairs put one bottom plate on each node.

TopMetal1 and long lines
   The 1.64 um TopMetal1 strap from C2b to Cai and Caip was expected to be shielded by the plates below it, but removing it from a copy of the rectifier cluster took 1.8 fF off X, and the Metal2 line from C2a's plate to the pair cost about 1.4 fF. Straps and lines are kept short, and the pair under C2a's plate edge is the next lever on X.

Source strip in a wide line
   Joining a source bar to its tie strip on Metal1 made the device's strips part of a line wider than 0.3 um, and the layout's own wide-line measure then read -0.02 um against the 0.22 um space (the kit's deck, which also takes the run length, passed it). Tie strips now carry a 0.28 um Metal1 line, or are joined to the source over Metal2.

Supply metal joined only through the substrate
   The core's vss metal came in two halves, the transconductor with the output cluster and the bias cluster with the rectifier's chain, joined only through the substrate, and so was the amplifier replica's tie. LVS refuses a device that reaches its net only through the substrate. A Metal4 line from Cb's plate to the bottom link and a Metal2 line from the replica's tie to the bias cluster's strap join them.

AGND slews after a full-scale current step
   With R3 at about 18 kOhm the full-scale R3 current is 22 uA, against 6.3 uA with the one-row core's 63 kOhm. When the current into A steps from zero to full scale, the ground buffer slews: in the model's injection runs at slow AGND rose to 0.70 V within 60 ns and held node A against VDD, so the rectifier's efficiency read 0.47 at 148 uA instead of about 0.8, and the model missed the core by 3.6 dB. The injection runs now last 200 ns, long enough for AGND to settle. The settling row reads DCOUT against AGND and is met (41 ns at slow), but a step from zero to full scale moves AGND itself for about 100 ns at slow, which the datasheet states. A faster buffer needs more current than the supply row leaves.

Share at X that expands
   On the compact core the share of the transconductor's current that reaches X rises by 2.1 dB from the bottom to the top of a range, where the one-row core's stayed within 0.2 dB. The model's compression law could not follow a rise, so at slow it read 0.85 dB off the transconductor runs. The law now has an expansion voltage as well as its knee (coord_measure/fitting.py compressed()), fitted to transconductor runs up to a gate of 0.14 V, since the earlier runs up to 0.26 V bent the fit inside the ranges.

A layout fault that the netlist alone planted
   The range fault patched the netlist, and the one-row script drew the layout from it. The hand-routed core keeps its routes whatever the netlist says, so the patched copy would fail LVS instead of the range row. The fault now wires the switch to the first inverter in the netlist and in the layout alike, as a designer would.

Extracted devices renumbered
   The drawn core is extracted flat, with inner nets named as ``xgm_xstage_mid_n`` and devices renumbered, so the decks that read ``@n.xdut.xcore.xgm...`` failed on it. benches/probe_deck.py now finds a device inside the core by its nets and a node by its extracted name, in either view. The loop benches, which open a loop inside a block, include the block files themselves and carry the extracted wire loads as bench capacitors.

Resistors cut into segments
   Long resistors were first drawn as series segments of 24 um. Each segment is one r3_cmc instance with a thermal node of its own, and the carrier transients on the extracted core ran 2.4 times slower than with one instance a resistor. Every resistor over about 30 um is now written with bends (its l a segment and its b), drawn as one bent PCell and extracted as one device.

Grounded compensation for the Y servo
   A grounded capacitor at the servo output would have needed hundreds of pF to cross below the Y pole. A 0.5 pF Miller capacitor from Y to the servo output splits the poles: crossover at 2 to 4 MHz with 83 to 85 degrees.

Device currents stale after reset
   ngspice drops ``save @dev[...]`` at ``reset``, so the C2 and M7 currents stayed at their operating-point values through the transients. The decks repeat ``save`` after every ``reset``.

Strong pull-down put Csw back on the gate
   The 0.3/0.13 um pull-down left part of Csw on the gate node in the low range. A 0.15/1 um device restores the ratio.

Narrow dense device in the M1n loop
   The first gm loop used a 0.5 um replica and a 0.15 um dense device, whose narrow-width threshold shift did not track the replica's, so gm Rs ran 1.49, 1.31 and 1.22 at slow, tt and fast. Equal 0.25 um devices at a 4:1 ratio give 1.53, 1.50 and 1.49.

Replica loop stuck at slow
   A long sense device switched the loop's start-up off at vgn = 0.33 V, before the loop could hold itself on the 1 us ramp. A short sense device fixed it.

Slow start with a 1.25 uA reference
   With 4 um long 1:4 output mirrors (about 10 pF on vp) the 1 us ramp settled in 5.2 us at slow. 2 um mirrors bring it to 1.3 us.

Start-up fault hidden by leakage
   Once the beta multiplier's outputs were cut to the cascode source and two single units, the circuit without its start-up device (tests/faults/no_startup.patch) still started on both ramps. It settled in 3.97 us at slow on the 1 us ramp, and on the 100 us ramp at slow it reached half its reference at 85 us (VDD 0.92 V), before the ramp ended. The ramp itself lifts the loop out of its zero-current state, so neither ramp shows whether the start-up device works. The case that needs the device is the dead state, in which the ramp ends with both loops at zero current (vn and vgn at VSS, vp and nrep at VDD). There xmp1 carries 11 fA at slow, and only the leakage on vp (0.19 nA at slow, 24 nA at tt and 0.39 uA at fast, read in an operating point with vn and vp held) pulls vp down until the mirrors conduct. Without the start-up device the held reference took 604 us after the ramp to settle at slow, 7.3 us at tt and 0.86 us at fast, in a 2 ms run of the held copy alone with its loads, made outside the bench at 08:45 UTC. The startup bench now carries a third copy of coord_bias whose loop nodes are held at the dead state by switches until the ramp ends, and settle_us is the worst of the reference and the replica loop in the ramped and the held copy. The same checks against the forced start and on the start-up device's share apply to the held copy.

   The figures below come from ``signoff sim signoff/coord.toml startup --corner tt,slow,fast --schematic -j 2``, run at 09:11 UTC on the design and at 09:12 UTC on a copy with the fault applied. Without the start-up device the held reference is still at 2 to 4 fA at slow when the run ends, so the bench prints no figure and the row fails.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Ramp
        - Ramped copy (us)
        - Held copy (us)
        - settle_us (us)
        - settle_us without xmsu (us)
      * - tt
        - 1 us
        - 0.20
        - 0.37
        - 0.37
        - 7.27
      * - tt
        - 100 us
        - 0
        - 0.44
        - 0.44
        - 7.50
      * - slow
        - 1 us
        - 0.75
        - 0.73
        - 0.75
        - none
      * - slow
        - 100 us
        - 0
        - 0.76
        - 0.76
        - none
      * - fast
        - 1 us
        - 0.07
        - 0.27
        - 0.27
        - 0.86
      * - fast
        - 100 us
        - 0
        - 0.30
        - 0.30
        - 0.91

   In the fault check of ``signoff run signoff/coord.toml --only faults -j 2`` (08:59 UTC), the patched copy failed bias_startup in the same way. That run was stopped at 09:11 UTC before its clean baseline, which runs every row of the configuration, had finished, so the check itself gave no verdict.

AGND followed VDD
   The level-shift PMOS had its body on VDD, so AGND moved about 0.1 V/V. An own well, matched inversion levels and a short follower give -10.8 to +11.9 mV at every corner (bench agnd_loop).

The old amplifier's input capacitance dominated X
   It added 25 fF at X and drew 103 uA. The current-reuse amplifier gives 3.4 at 2.8 GHz on 79 uA on the schematic, and the active CN at tt fell from 40.7 to 12.7 fF there.

The pair could not carry the peak at X's level
   With M6 at 4 x 10/1 um, d6 sat below X at 150 uA, so X had to fall 0.44 V. Wider M6 and M13 units hold X within 1 mV at tt and fast.

Pair chain out of room at slow
   VGS10 plus VSG11 was 1.065 V at 1.08 V and -40 C, so the Iq source had no headroom and Iq fell to about 1 uA in the whole detector at slow. M8 and M11 in wells of their own and the longer M7 and M10 units bring the chain to 0.96 V at slow, and the Iq source keeps 122 mV (row iq_source_headroom).

Cascode channel current short of the current into Y
   The model bench first took the transconductor's current as the channel currents of M2n and M2p and the rectifier's law from a current injected into Y. The model came out 0.8 dB low at the top of each range at tt, because the channel currents leave out the cascodes' charge currents and run 5% below the current that actually reaches Y. The bench now fits the transconductor to the current through C2 into X and the rectifier against the C2 current of its own runs, so that both sides of the split are read at one place (0.18 dB at tt).

Square-law rectifier fit at slow
   A rectifier law that rose as the square of the current and then saturated missed the slow corner by up to 1 dB, because there the output grows a little faster than the square (local exponent 2.0 to 2.15). A log-quadratic efficiency law, kept below 1, fits every corner within 0.1 dB at 2.4 GHz, and the band edges are the same law with the current scaled.

Injection runs not yet settled
   At slow the current into A still rose by 1% between 30 and 40 ns of an injection run. The injection runs now last 80 ns, and their change over the last 20 ns is under 0.4%.

Model operating point at zero input
   The first model failed its operating point, because the square root of a zero mean square has no derivative. A floor that stands for 1 uV keeps both roots smooth.

Efficiency overflow far outside the fit
   The known-answer tests found that the efficiency law overflowed for a huge q and returned 0 and then NaN. It is now taken in logs, in the model and in the fit.

Earlier failures
   The first circuit met open bias pins, resistor lengths off by two, the Y servo at its rail, loss at Y from the load's own gate, signal current lost in the rectifier-node capacitance, ranges not 2:1, clipping that hid the expansion and the offset traded for conformance. Each was fixed in that circuit, and the PMOS load they concern is gone.

A lower pair current lost the bottom
   The static pair law favours a low Iq, so chain ratios of 2 to 4 were tried to give the Iq source room at slow. At 2 x 1.4 uA the bottom efficiency halved against 2 x 3.8 uA (budget, rectifier_path), because the pair's zero-input conductance, multiplied by the amplifier's gain, is what takes the current from C2 at the bottom, and with less of it X turns capacitive (its impedance angle went from -24 to -45 degrees). The pair now keeps about 7.5 uA at tt, and the headroom comes from its devices and wells.

M8's well on X
   Tying M8's well to its source removes its body effect but puts the well's 6 fF on X, which cost about 0.45 dB of conformance at tt. The well now sits on b, the chain's own copy of X's level, with a 200 fF capacitor to ground, so it keeps the DC benefit without loading X.

Narrow cascodes starved M1
   Halving M2p and narrowing M2n took 6 fF off Y, but their higher VGS at the peak left M1n 55 mV and M1p 60 mV at slow (budget, conformance_low). Raising the replicas' resistors from 76 to 90 kOhm restored 72 and 64 mV.

Feedforward cut the gate drive
   Capacitors from M1n's source to the pair gates (finding D3) split each gate between the amplifier and the source, so the gain from X to the gates fell from 2.00 to 0.56 and conformance rose to 4.2 dB. The trial was dropped.

Corners that hid the supply and temperature together
   The slow corner pairs 1.08 V with -40 C and the fast corner 1.32 V with 85 C. The level at 200 mV falls with the supply and with temperature, so the two partly cancel at both corners, and the spread was not run at the other crossings of the specification's ranges. There they add: at ss, 1.08 V and 85 C the level is 2.80 dB below typical in the low range and 3.66 dB in the high range. signoff/coord_spread.toml now holds the spread and full scale at the ten other crossings in CI (Spread at the crossings).

Settling steps that waited for free cores
   The settling bench started a step only while the machine's run queue left a core free, so while the model bench's 24 runs were going its four steps ran one at a time. On a machine that ran each bench about twice as long as in the earlier CI runs (conformance_low 902 s at tt against 487 s), a clean-clone CI run on 2026-12-26 from 02:31 UTC took 15 minutes for the first step at each corner, and the steps' runs stopped 30 minutes after the bench began, at the sign-off's limit for a bench, with the second step unfinished and two not yet started. A bench that runs out of time fails, and the clean-clone CI run of the same commit elsewhere ended with exit 1 after 4111 s. The steps now start together, as the spread bench's runs do: in the CI run of 03:39 to 05:01 UTC the bench took 1407 to 1582 s beside the model bench. The same run took 2262 s for conformance_stretch at fast, so the four longest command benches now have 45 minutes each and the model bench 40.

Drawn core
----------

``make layout`` runs layout/coord_core.py, which draws coord_core into build/gds/coord_core.gds from four cluster scripts, each a table of device positions followed by the route of every net written out: layout/transconductor.py, layout/rectifier.py (both in one frame, the signal path in signal order), layout/bias.py (the servo, the cascode bias and the range buffer, above them) and layout/output.py (the mirrors and the output filter, at the right). layout/joins.py routes between the clusters and places the port labels, and layout/draw.py holds the device wrappers and the wire and via helpers. MOS devices and resistors are kit PCells made by KLayout (layout/devices.py); the MIM capacitors are drawn by the script, each with a single TopVia1 under a minimum TopMetal1 pad, because the PCell's TopMetal1 over the whole plate added 2.5 fF to the top plate of an 18 um capacitor. ``python3 layout/coord_core.py --cluster NAME`` draws one cluster alone with its own subcircuit, so that each can be checked in DRC and LVS by itself.

The floorplan follows the signal. Cs and Csw stand at the left, right-aligned so that their trim moves only their left edges. The Cgp pair follows, then the NMOS half (M1n halves about M2n) below the flipped PMOS half (M1p halves about M2p), so that the cascode drains meet at Y in the middle column, with Rsn and Rsp (four 1 um rppd segments each, the width of R3) below and above. The C2 pair stands at the right of the halves, and the rectifier continues in the same frame: the input couplers Cai and Caip, one column with the amplifier, the pair and the pair's bias chain, the pair couplers Cc7 and Cc8 on the column's right, and Cb. Each of Cgp and C2 is drawn as two 0.2 pF halves with opposite plates, so that each of its two nodes carries one bottom plate (2.56 fF a plate, against 4.9 fF for one 0.5 pF plate). The gaps between the halves of a pair hold the TopVia1 drops that join each top plate to the other node. The mirrors are in common centroid (M6a M6b M12 M6c M6d, M13a M13b M14 M13c M13d, M15 and M16 halves as ABBA), M7 and M8 stand in one column with their bias replicas M10 and M11, and every N+ area is within 16.1 um of a substrate tie (LU.b, 20 um). The core covers 12,905 um2 (the one-row core 19,403 um2).

The layout_rules bench of signoff/coord_core.toml measures the drawn GDS with the script's own code (LU.b and the wide-line spaces) and prints the extracted wiring of each watched node. A coupling beside a drawn MIM capacitor between the same two nets (the gate strap over Csw's plate, the X strap over Caip's) only adds to that capacitor, whose value is trimmed on the extracted core, so it is printed apart (``beside_mim_*``) and left out of the node's wiring. The rows wire_gate, wire_y, wire_x, wire_amplifier, wire_transconductor and couple_x hold the budgets of the plan. Against the budget view, node by node (coord_core sign-off of the final layout, fF):

.. list-table::
   :header-rows: 1

   * - Node
     - Budget view
     - Extracted
     - What sets it
   * - gate
     - 6
     - 7.41
     - Cgpb's bottom plate 2.56, three top-plate pads 0.75, M1n's gate to its own strips 1.1
   * - Y
     - 6
     - 6.65
     - C2b's bottom plate 2.56, the cascodes' drain-to-source strips 1.7
   * - X
     - 6
     - 7.92
     - C2a's bottom plate 2.56, the pair's own strips 2.0, the TopMetal1 strap to Cai and Caip about 1.8
   * - ampin, ampinp, ampout, g7, g8
     - 4
     - 3.76, 3.18, 5.43, 3.77, 2.56
     - on ampout the drains of the wider Ma and of Mb and two coupler pads
   * - src_n, mid_n, src_p, mid_p, pgate
     - 5
     - 4.47, 4.58, 7.81, 8.06, 7.52
     - 4.87 fF between M1p's own source and drain strips
   * - X to ampout, g7, g8
     - (0.5)
     - 0.03, 0.23, 0.15
     - the pair's gates against their own sources

The coupling inside a kit MOS PCell between its source and drain strips is about 0.12 fF for every micrometre of width, and the PCell fixes the strip pitch, so M1p's 40 um alone puts 4.9 fF between its source and its drain, and the pair's strips 2.0 fF on X. Lines cost 0.06 to 0.08 fF/um on any level: removing the X strap from a copy of the rectifier cluster took 1.8 fF off X, and removing the Metal2 line to the pair took 1.7 fF with the pair's own share. Three attempts were recorded on every wiring row (coord_core sign-off and cluster extractions):

.. list-table::
   :header-rows: 1

   * - Attempt
     - gate
     - Y
     - X
     - Amplifier (worst)
     - Transconductor (worst)
   * - 1. First cut, each plate over the devices that it serves (clusters alone)
     - 5.72
     - 10.01
     - 8.29
     - 4.97 (ampout)
     - 12.00 (pgate)
   * - 2. Plates over bare field, Cgp and C2 split into halves with opposite plates, Ma 4.8 um
     - 7.44
     - 6.68
     - 8.08
     - 5.43 (ampout)
     - 8.06 (mid_p)
   * - 3. Gate strap over Cgpb, Rf in the gap beside the Y drop, Cc 1.5 um higher, Caip beside C2a
     - 7.41
     - 6.65
     - 7.92
     - 5.43 (ampout)
     - 8.06 (mid_p)

A plate over routed devices couples to every net below it far more strongly than to the substrate (Metal5 to Metal4 is 67 aF/um2 against 7 to the substrate), so attempt 1's plates put 1.5 fF of pgate on Y and 2.2 fF of vdd on pgate. couple_x is met. The rows still missed are listed in signoff/pending with these causes. The next levers are the pair under the edge of C2a's plate, with its sources stacked straight up to the plate (about 1.4 fF off X), and smaller Cgp and C2 halves (0.43 fF off each node for 0.15 pF halves, at about 3% of the PMOS half's drive and of the share at X).

Block figures
-------------

Sign-off of 05:12 to 05:46 UTC on 2026-12-25, compact extracted core (rectifier_path, low range):

.. list-table::
   :header-rows: 1

   * - Corner
     - CN at X (fF)
     - Amplifier gain at 2.8 GHz
     - CN / (1 + A) (fF)
     - Amplifier current (uA)
     - Delivered spread, 20 to 200 mV (dB)
     - Efficiency at 20 mV / 200 mV
     - Peak into X at 200 mV (uA)
     - X swing (mV pp)
   * - tt
     - 42.0
     - 2.73
     - 11.3
     - 108
     - 2.22
     - 0.21 / 0.83
     - 161
     - 227
   * - slow
     - 43.5
     - 2.68
     - 11.8
     - 94
     - 2.04
     - 0.24 / 0.80
     - 147
     - 208
   * - fast
     - 43.7
     - 2.82
     - 11.4
     - 125
     - 1.97
     - 0.18 / 0.76
     - 161
     - 227

Against the one-row core (CN 100 to 108 fF, gain 1.18 to 1.66, half the transconductor's current at X) the compact core delivers 0.66 of the current to X at 20 mV and 0.85 at 200 mV (tt), so the share now rises over the range by 2 dB, and the pair rectifies 0.18 to 0.24 of it at the bottom against 0.76 to 0.83 at the top. That expansion at the bottom is the conformance error at tt and fast.

The loss at the bottom of a range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

rectifier_path splits the rectified current at each amplitude into the steps that lose it. The pair's static law (i7 i8 held at the square of half the zero-input pair current, so that i7 + i8 is the square root of the differential current squared plus the zero-input sum squared) is applied first to the whole current into X and then to the pair's own differential current i7 - i8, beside the measured i7 + i8 less its zero-input value. The bench also prints the amplitude and phase of both pair gates against X, the ripple of VGS7 + VSG8 (g7 - g8), each half's mean current, X's and Y's swing and X's large-signal impedance, at 2.4 GHz and again at 240 MHz, where every coupling still passes and the node capacitances count ten times less. The figures below come from ``signoff sim signoff/coord.toml rectifier_path --corner tt,slow,fast`` on the compact extracted core (2026-12-25, 08:38 to 08:43 UTC), low range.

.. list-table::
   :header-rows: 1

   * - At 20 mV (200 mV)
     - tt
     - slow
     - fast
   * - Current into X over the transconductor's (delivered)
     - 0.70 (0.90)
     - 0.72 (0.91)
     - 0.67 (0.84)
   * - X's impedance, ohm
     - 1147 (691)
     - 1169 (706)
     - 1084 (702)
   * - Share of X's current in the pair, at the carrier
     - 0.66 (0.96)
     - 0.62 (0.93)
     - 0.68 (0.91)
   * - Static law on all of X's current, uA
     - 3.84 (90.9)
     - 4.42 (82.7)
     - 3.30 (88.3)
   * - Static law on the pair's own current, uA
     - 1.93 (81.5)
     - 2.07 (70.4)
     - 1.66 (74.2)
   * - Measured rectified current, uA
     - 1.65 (81.1)
     - 1.82 (70.0)
     - 1.40 (73.4)
   * - Gate gain from X, g7 and g8
     - 2.68, 2.64
     - 2.65, 2.64
     - 2.73, 2.68
   * - Gate phase from X, g7 and g8, degrees
     - 100.1, 100.5
     - 97.9, 98.3
     - 102.9, 103.5
   * - Ripple of VGS7 + VSG8, mV pp
     - 1.4 (16.7)
     - 1.1 (16.9)
     - 1.6 (18.5)
   * - Zero-input pair current, uA
     - 7.51
     - 5.11
     - 9.60
   * - At 240 MHz: share in the pair, X's impedance, efficiency
     - 0.95, 477, 0.47
     - 0.96, 467, 0.56
     - 0.93, 510, 0.39

The conformance error of each step's current at the five test amplitudes (the line fit of the measurement code, with 2/pi of the carrier amplitudes for the transconductor's and X's currents) shows where the error grows:

.. list-table::
   :header-rows: 1

   * - Current
     - tt (dB)
     - slow (dB)
     - fast (dB)
   * - Transconductor
     - 0.50
     - 1.16
     - 0.33
   * - Into X
     - 1.01
     - 0.33
     - 1.15
   * - Static law on X's current
     - 1.51
     - 0.42
     - 1.90
   * - Static law on the pair's own current
     - 2.58
     - 1.01
     - 2.90
   * - Measured rectified current
     - 2.70
     - 1.06
     - 3.05

The gates are driven alike: their gains differ by 1.5% and their phases by 0.6 degrees, and VGS7 + VSG8 ripples by 1.1 to 1.6 mV at 20 mV, so the pair follows its static law within 0.84 to 0.88 at the bottom and 0.99 at the top. The couplers' balance is no lever. The bottom is lost in two shunt divisions. The pair's admittance at zero input is its quiescent transconductance (about 0.22 mS for both devices at tt in weak inversion) times 1 - A, where A is the gate gain from X. That gain has turned to quadrature at the carrier (100 degrees), so 1 - A has an in-phase part of only 1.47. X's large-signal impedance is therefore 1.1 to 1.2 kOhm at 20 mV. Against it, the capacitance on Y (the cascode drains, C2b's plate and the servo's Miller capacitor) keeps 30% of the transconductor's current, and the capacitance on X (C2a's plate, the pair's sources, the amplifier's couplers and the wiring) keeps a third of the rest. As the amplitude rises, the conducting device's transconductance grows with its current, X's impedance falls to 0.7 kOhm and both shares rise to 0.9 or more. At 240 MHz the same pair takes 0.93 to 0.96 of X's current at 20 mV. Because the law is square at the bottom, the pair's share counts twice there, so the share at X costs more than the delivered fraction does. At slow the transconductor's compression (1.16 dB, the headroom table) runs the other way and cancels most of it.

The levers that follow lower X's impedance at the bottom against the capacitance of Y and X, or cut that capacitance. More quiescent current in the pair raises the share but steepens the law (the Iq sweep of rectifier_inject, at the end of this section, left the efficiency ratio within 0.02 over 2 to 6 uA), so the pair current is near its optimum. The in-phase part of 1 - A follows the amplifier's phase at the carrier. A faster amplifier (the npn13G2 trial of the budget view, 3.26 at 2.8 GHz) raises it, whereas a resistive load lowers the magnitude of 1 - A at 2.4 GHz (finding E3). The capacitance of Y and X is set by the wiring rows and the cascode widths of the headroom table, so the headroom sizing and the bottom are one trade. More signal current shifts the bottom up the pair's curve, within the headroom table and the supply.

Headroom at the top amplitude, low range (sign-off and crossing, compact extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - M1n (mV)
     - M2n (mV)
     - M2p (mV)
     - M1p (mV)
     - Output mirrors (mV)
     - Y swing (mV pp)
   * - tt
     - 152
     - 184
     - 216
     - 118
     - 327
     - 218
   * - slow
     - 71
     - 237
     - 246
     - 63
     - 285
     - 204
   * - fast
     - 232
     - 150
     - 191
     - 175
     - 475
     - 222
   * - 1.08 V, 85 C, ff
     - 138
     - 144
     - 180
     - 102
     - 319
     - 218
   * - 1.08 V, 85 C, ss
     - 101
     - 165
     - 230
     - 67
     - 329
     - 230

At slow M1n and M1p keep only 71 and 63 mV at the signal peak, and Y swings 204 to 230 mV peak to peak against the 0.2 V of the plan, as the architecture's headroom section expects of this circuit. The Y servo keeps 83 to 85 degrees at every corner and crossing (row servo_loop_phase_margin), and the X amplifier's local loop 64 to 77 degrees at the corners and 64 degrees or more at every crossing (xamp_loop).

The conformance benches also print each stack device's least margin of VDS over the model's saturation voltage (PSP's vdss) over the top cycles. On the compact extracted core (``signoff sim signoff/coord.toml conformance_low --corner tt,slow,fast``, 2026-12-25, 09:14 to 09:23 UTC, and ``signoff sim crossings/coord_crossings.toml conformance_low rectifier_path --corner slow_hot_low,fast_hot_low``, 09:35 to 09:44 UTC) the margins are:

.. list-table::
   :header-rows: 1

   * - Corner
     - M1n (mV)
     - M2n (mV)
     - M2p (mV)
     - M1p (mV)
     - Compression, 200 over 20 mV (dB)
   * - tt
     - -33 (vdss 185)
     - -73 (256)
     - -109 (325)
     - -76 (194)
     - -0.46
   * - slow
     - -96 (167)
     - +23 (214)
     - -7 (253)
     - -107 (170)
     - -0.90
   * - fast
     - +26 (206)
     - -158 (308)
     - -201 (393)
     - -47 (222)
     - -0.35
   * - 1.08 V, 85 C, ss (slow_hot_low)
     - -94 (195)
     - -84 (251)
     - -91 (321)
     - -155 (222)
     - -0.83
   * - 1.08 V, 85 C, ff (fast_hot_low)
     - -69 (208)
     - -147 (292)
     - -185 (365)
     - -123 (225)
     - -0.62

Every corner and both crossings miss the 50 mV margin on at least three of the four devices, most of all the cascodes at fast, where the peak current is highest and vdss reaches 0.31 and 0.39 V. The compression row misses at every corner, worst at slow, where M1n and M1p have the least room. At slow_hot_low the amplifier's gain at 2.8 GHz falls to 2.37, the pair takes 0.52 of X's current at 20 mV and the efficiency there is 0.12, so conformance_low is 3.37 dB at that crossing.

The Iq sweep of the rectifier with an injected current (15 to 150 uA into Y, schematic bench ``signoff sim signoff/coord.toml rectifier_path -D path_deck=rectifier_inject --at iqset=2u,3u,4u,5u,6u``, before the new transconductor was merged) gave efficiency ratios of 0.27, 0.28, 0.28, 0.27 and 0.26 at tt and 0.25, 0.26, 0.25, 0.23 and 0.22 at fast for 2 to 6 uA. The bottom-amplitude efficiency stays at 0.2 to 0.25 for any Iq, so the loss at the bottom is capacitive current at X, not the pair law.

Budget view
-----------

The budget view is the schematic core with the extracted wiring budget of a compact layout on each signal node (6 fF on the gate, Y and X, 4 fF on A and on each node of the X amplifier, 5 fF on each inner node of the transconductor) and its own trim of Cs, Csw and R3. budget/overlay.toml holds both, and ``make budget-view`` writes the view into build/budget. ``make budget`` runs conformance_low, conformance_high and rectifier_path in it at tt, slow and fast, and ``make budget-rows`` runs cin, spread, settling and offset (30 seeds). Figures marked *budget* come from these targets, or from ``signoff sim budget/coord_budget.toml BENCH --corner C`` for a single bench. The view is outside CI, which still judges the extracted core.

Starting point
   The circuit that the extracted core was drawn from gave these figures in the view (budget, ``make budget``):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Conformance, low / high (dB)
        - Flatness, low / high (dB)
        - CN/(1 + A) (fF)
        - Amplifier gain, current
        - Pair current (uA)
        - Delivered spread (dB)
        - Efficiency ratio
      * - tt
        - 2.27 / 2.12
        - 2.31 / 2.34
        - 12.6
        - 2.44, 81.8 uA
        - 7.72
        - 3.04
        - 0.24
      * - slow
        - 3.04 / 2.94
        - 4.38 / 4.33
        - 19.3
        - 2.00, 52.5 uA
        - 2.41
        - 2.98
        - 0.15
      * - fast
        - 2.12 / 1.91
        - 1.54 / 1.59
        - 9.8
        - 2.96, 118.0 uA
        - 10.53
        - 2.25
        - 0.26

   The supply was 428.9 uA in the low range and 433.4 uA in the high range at tt.

Floor of CN/(1 + A)
   rectifier_floor runs the node at zero input with the amplifier at its own bias and with half as much again, at the same widths, and reads the line of CN/(1 + A) against 1/(1 + A) (budget). In the starting circuit the intercept was -3.1, +0.03 and -2.6 fF at tt, slow and fast, and the grounded part 59.2, 59.5 and 55.2 fF. In the circuit below it is -2.8, -2.0 and -2.7 fF against 57.9, 57.1 and 58.7 fF. The intercept is negative because the amplifier is an integrator at 2.8 GHz (its gain is -0.1 + j2.19 at tt), so the pair's conductance, multiplied by a gain in quadrature, appears at X as a negative capacitance of a few femtofarads. The floor is therefore no limit. The grounded part is, because 5 fF needs 1 + A of about 12, and the amplifier's gain at 2.8 GHz is its transconductance over about 30 fF of load (mostly the pair gates through their couplers), 2.2 to 2.7 at 77 to 141 uA.

Where the bottom current goes
   rectifier_path prints the transconductor's current (igm), the current into X (ix) and the rectified current at each amplitude. In the starting circuit at tt the rectified current over the five amplitudes has 3.0 dB of conformance by itself. The current into X alone has 1.57 dB, because the delivered fraction rises from 0.65 at 20 mV to 0.92 at 200 mV. The static pair law applied to a constant share of igm gives only 0.13 dB. The loss at the bottom is the zero-input admittance of X, (gm7 + gm8)(1 + A) in parallel with CN, against Y's and the transconductor's own capacitance. A higher pair current lowers it, so lowering Iq, which the static pair law favours, costs more at 2.4 GHz than it gains (attempts below).

Attempts on the rectifier node (budget, conformance_low unless noted):

.. list-table::
   :header-rows: 1
   :widths: 22 34 34 10

   * - Lever
     - Change
     - Figures
     - Kept
   * - Feedforward from M1n's source (D3)
     - 50 fF from M1n's source to each pair gate
     - Conformance 4.18 / 4.21 dB at tt / slow, full scale 6.9 / 10.3 dB low, flatness 0.63 / 1.34 dB. The gain from X to the pair gates falls from 2.00 to 0.56, because the summing capacitors halve the amplifier's share and load its output.
     - no
   * - Amplifier bias from VREF over an rppd
     - Three copies of the Iq source's 1.5 uA unit instead of the beta multiplier's 5 uA
     - Amplifier 81.2 / 71.6 / 93.2 uA (tt / slow / fast, from 81.8 / 52.5 / 118.0), gain 2.44 / 2.40 / 2.58. Conformance 2.27 / 2.14 / 2.49 dB, flatness 2.31 / 3.79 / 1.70 dB.
     - yes
   * - Amplifier width
     - Ma and Mb 1.5 times as wide, then 0.75 times, at about the same current
     - Wider: gain 2.57 at tt but CN 48.4 fF, bottom rectified current 1.38 against 1.60 uA. Narrower: gain 2.11, bottom current 1.51 uA at tt and 0.89 against 0.97 uA at slow.
     - no
   * - Iq doubled
     - Two more copies of the Iq source, pair 14.0 uA at tt
     - Delivered spread 1.89 against 3.04 dB, bottom current 1.92 uA, CN/(1 + A) 8.4 fF. Not taken further, because the zero-input level and its mismatch double and the supply has no room.
     - no
   * - CN at its source, Y
     - M2n 6 um and M2p 8 um (from 8 and 16 um), replicas kept at 1/40, cascode bias resistors 90 kOhm
     - CN 37.4 fF at tt (from 43.2). Conformance 2.12 / 1.73 / 2.52 dB, flatness 2.13 / 3.65 / 1.55 dB, M1n's least VDS 151 / 72 mV as before. With the 76 kOhm resistors M1n fell to 55 mV at slow.
     - yes
   * - Current from other branches
     - Servo tail and ground buffer bias from one 1.25 uA unit each (7.7 uA), a fourth 1.5 uA copy for the amplifier
     - Amplifier 89.0 / 77.2 / 103.6 uA, gain 2.56 / 2.49 / 2.73. Conformance 1.96 / 1.56 / 2.37 dB, flatness 2.07 / 3.61 / 1.50 dB, conformance_high 1.79 dB at tt with 427.7 uA. Every loop holds (servo 83 degrees, ground buffer 75 degrees, start-up 0.85 us at slow).
     - yes
   * - Degeneration zero
     - 100 fF across each Rs, then 90 fF across Rsp, then 30 fF and 80 fF, then Rs 1.2 times with 100 fF
     - 100 fF: 1.59 / 1.91 dB at tt / slow, but M1n's peak reaches 0.76 of its branch at slow and the supply 435.5 uA. 30 and 80 fF, the largest inside the branch row: 2.19 / 2.71 / 2.13 dB, flatness 2.25 / 4.18 / 1.50 dB. The gm Rs loop holds gm Rs at 1.5, so a zero can raise each half's current at 2.4 GHz by only 5 to 18% before the row breaks.
     - no
   * - Pair bias chain (D2)
     - M8 and M11 in their own wells, M7 and the M10 units 7/0.35 um
     - Headroom 109 mV or more at every corner and crossing, pair current 5.1 to 9.6 uA. With the well on X, conformance 3.53 / 3.58 / 3.06 dB. The wells and their 6 fF on X cost about 0.45 dB at tt and the longer M7, which loads its coupler, about 0.8 dB.
     - yes
   * - M8's well off X
     - M8's well on b, the chain's copy of X, held by 200 fF
     - CN 45.1 against 50.8 fF, bottom current 1.20 against 1.03 uA at tt and slow
     - yes
   * - M7's coupler
     - 100 fF instead of 50 fF against the longer gate
     - Gain to the M7 gate 1.87 against 1.71, bottom current 1.26 against 1.20 uA at tt and slow
     - yes

Lower pair currents (chain ratios of 2 to 4, 2 x 1 to 2 x 2 uA) were also run with pair_bias and rectifier_path. At 2 x 1.4 uA the bottom efficiency halves against 2 x 3.8 uA, and the ratios of 2 to 4 miss either the headroom or the 1.5 spread.

The circuit
   The circuit now in the netlists gives these figures in the view (budget, ``make budget`` and ``make budget-rows``):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Conformance, low / high (dB)
        - Flatness, low / high (dB)
        - Full scale, low / high (dB)
        - CN/(1 + A) (fF)
        - Amplifier gain, current
        - Pair current (uA)
        - Delivered spread (dB)
        - Efficiency ratio
        - Iq source headroom (mV)
      * - tt
        - 2.76 / 2.63
        - 2.08 / 2.14
        - 0.13 / 0.50
        - 13.9
        - 2.19, 89.0 uA
        - 7.51
        - 2.23
        - 0.21
        - 471
      * - slow
        - 1.58 / 1.39
        - 2.65 / 2.65
        - 1.50 / 1.25
        - 15.2
        - 2.09, 77.2 uA
        - 5.11
        - 2.05
        - 0.23
        - 122
      * - fast
        - 2.91 / 2.74
        - 1.63 / 1.71
        - 0.44 / 0.12
        - 13.5
        - 2.33, 103.6 uA
        - 9.60
        - 2.01
        - 0.20
        - 813

   The supply is 415.6 uA in the low range and 420.3 uA in the high range at tt. The peak current into X at the top amplitude is 147.5 uA at tt and 130.8 uA at slow. The view's R3 (about 18 kOhm, l = 22.3 um with two bends) gives a zero-input level of 46 mV at tt.

   The other rows in the view (budget, ``make budget-rows``, 30 seeds for the offset):

   .. list-table::
      :header-rows: 1

      * - Row
        - tt
        - slow
        - fast
        - Limit
      * - settling (ns)
        - 33.8
        - 40.7
        - 30.8
        - 100
      * - spread_low / spread_high (dB)
        - 0 / 0
        - 1.63 / 0.88
        - 0.57 / 0.12
        - 1.5
      * - cin_low / cin_high (fF)
        - 43.0 / 68.8
        - 45.3 / 74.9
        - 41.0 / 62.7
        - 80
      * - range ratio (high over low gate drive)
        - 0.518
        - 0.516
        - 0.529
        - 
      * - offset, sigma of the zero-input level (mV)
        - 2.05 (mean 46)
        - 
        - 
        - 3

   Settling and offset are met in the view. With R3 near 18 kOhm the output pole with the 0.5 pF next stage is about 9 ns, and the zero-input level falls to 46 mV with 2.05 mV of sigma. spread_low misses at slow by 0.13 dB, where the output at full scale is 0.337 V against 0.406 V at tt.

Why conformance and flatness stay out of reach
   Conformance and flatness have had ten recorded attempts in the view (the table above), and the best circuit that also meets the pair's headroom row gives 2.91 dB of conformance (fast) and 2.65 dB of flatness (slow). The bottom of each range is set by the delivered fraction, and the delivered fraction by CN/(1 + A) at X. The floor runs show that the grounded 57 to 59 fF of Y and X is the part that counts, so the 5 fF of the plan needs 1 + A near 12 at 2.8 GHz. The amplifier works as an integrator there, with a gain of its transconductance over about 30 fF, most of it the pair gates through their couplers, so a gain of 11 needs five times its transconductance, which takes at least five times its 89 uA. The supply row leaves 10 to 15 uA at tt. The pair's gates cannot shrink either, because the headroom row needs the long M7. Every lever left in this topology moves conformance by tenths of a decibel, so the rows are carried at these figures until the topology at X changes.

Stack headroom at the top amplitude
   The conformance benches print, for M1n, M2n, M2p and M1p, the least magnitude of VDS over the last 20 carrier cycles at the top amplitude, the least of that magnitude minus the PSP model's vdss over the same cycles (``m1n_sat_margin_mv`` and so on), vdss at that instant (``m1n_vdss_mv``), the worst margin of the four (``stack_sat_margin_mv``) and X's swing. The transconductor's compression is the row gm_compression, which rectifier_path prints (``gm_compression_db``). When the trials below were run, conformance_low also printed it as ``igm_compression_db`` from M1n's current minus M1p's, and both gave the same figure on the committed core (-0.457 dB at tt). That copy has since been removed, so only rectifier_path prints it. The headroom table's budget asks for 50 mV of margin on every device. On the committed compact extracted core the worst margin is -109, -107 and -201 mV at tt, slow and fast (M2p, M1p and M2p), and the compression -0.46, -0.90 and -0.35 dB (``signoff sim signoff/coord.toml conformance_low``, 09:41 to 09:50 UTC).

   That budget cannot be met in this stack. PSP's vdss does not fall below about five thermal voltages: the kit's 10/0.13 um NMOS in deep weak inversion reads 125 mV at tt, 91 mV at ss and -40 C, 134 mV at ss and 85 C and 148 mV at ff and 85 C, the PMOS within 3 mV of it. Halving the gate drive leaves it unchanged, and it moves by under 0.01 mV with VDS from 0.05 to 0.6 V (bench vdss_floor, ``signoff sim signoff/coord.toml vdss_floor --corner tt,slow,fast`` and ``signoff sim crossings/coord_crossings.toml vdss_floor --corner slow_hot_low,fast_hot_low``, 2026-12-25, 10:02 to 10:06 UTC). Four devices at 50 mV above that floor, two Rs drops at gm Rs = 1.35 and the 0.2 V of Y need at least 1.16 V at ff, 1.08 V and 85 C and about 1.09 V at ss, 1.08 V and 85 C, whatever the widths. At tt the budget fits only with all four devices in deep weak inversion, hundreds of um wide. The margins are therefore printed and balanced, and the compression row (0.3 dB) is the target of the sizing trials below.

   Y's swing is X's swing plus the current through C2, and at the top amplitude it is within 7 mV of X's (218 to 241 mV peak to peak in every trial). X's swing is set by the pair and its amplifier, so the 0.2 V of the headroom table is not reached by the transconductor's sizing.

   Sizing trials in the view (budget, ``signoff sim budget/coord_budget.toml conformance_low --corner C``, 2026-12-25 08:38 to 09:26 UTC). The margin is the worst of the four devices, and the trials are cumulative from the row above unless the change says otherwise:

   .. list-table::
      :header-rows: 1

      * - Trial
        - Change
        - Worst margin, tt / slow / fast (mV)
        - Compression, tt / slow / fast (dB)
        - Conformance, tt / slow / fast (dB)
        - Flatness, tt / slow / fast (dB)
        - Y swing at tt (mV pp)
        - Supply at tt (uA)
      * - 0
        - committed circuit, M2n 6 um, M2p 8 um
        - -115 / -102 / -205
        - -0.47 / -0.90 / -0.34
        - 2.50 / 1.21 / 2.73
        - 1.95 / 2.47 / 1.49
        - 233
        - 434.7
      * - 1
        - M2n 12 um, M2p 16 um, replicas kept
        - -135 / -51 / -221
        - -0.33 / -0.45 / -0.31
        - 3.01 / 1.63 / 3.32
        - 2.13 / 2.74 / 1.72
        - 235
        - 443.0
      * - 2
        - half of each cascode current from VREF/R, Y at half of VDD
        - -61 / -56 / -87
        - -0.36 / -0.47 / -0.30
        - 2.73 / 1.60 / 2.61
        - 2.10 / 2.74 / 1.60
        - 237
        - 436.8
      * - 3
        - M2n 18 um, M2p 24 um
        - -71 / -31 / -98
        - -0.30 / -0.35 / -0.25
        - 3.18 / 2.15 / 2.98
        - 2.30 / 2.86 / 1.73
        - 234
        - 438.8
      * - 4
        - VREF/R shares raised by 6 to 10%, which gives M1n and M1p 5 to 16 mV more
        - -91 / -43 / (not run)
        - -0.29 / -0.33 / (not run)
        - 3.23 / 2.17 / (not run)
        - 2.32 / 2.87 / (not run)
        - 233
        - 440.3
      * - 5
        - M2n 24 um, M2p 32 um
        - -95 / -46 / -124
        - -0.26 / -0.28 / -0.22
        - 3.64 / 2.69 / 3.40
        - 2.53 / 3.19 / 1.90
        - 226
        - 437.6
      * - 6
        - M2n 18 um, M2p 24 um, shares raised by another 9 to 11%
        - -123 / -52 / -156
        - -0.29 / -0.31 / -0.25
        - 3.38 / 2.19 / 3.21
        - 2.37 / 2.88 / 1.79
        - 230
        - 440.4
      * - 7
        - M2n 21 um, M2p 28 um
        - -125 / -54 / -158
        - -0.28 / -0.29 / -0.24
        - 3.62 / 2.51 / 3.43
        - 2.49 / 3.09 / 1.88
        - 225
        - 438.5

   Trial 7 (M2n 21 um, M2p 28 um, part of each cascode current from VREF/R, Y at half of VDD) meets the compression row. Its compression is within 0.3 dB at every corner, and at the crossings too: -0.29 dB at fast_hot_low and -0.26 dB at slow_hot_low, against -0.61 and -0.77 dB for the committed circuit (budget view with the crossings' corners, ``signoff sim`` of conformance_low, 09:26 and 09:31 UTC). Conformance at those crossings rises from 3.16 and 3.83 dB to 4.13 and 4.51 dB, and full scale falls from 2.63 and 3.38 dB low to 3.37 and 3.55 dB low. Its four margins at the top amplitude:

   .. list-table::
      :header-rows: 1

      * - Corner
        - M1n (mV)
        - M2n (mV)
        - M2p (mV)
        - M1p (mV)
        - Y swing (mV pp)
      * - tt
        - 23
        - -87
        - -125
        - 53
        - 225
      * - slow
        - -2
        - -54
        - -41
        - 1
        - 227
      * - fast
        - 35
        - -101
        - -158
        - 61
        - 223
      * - fast_hot_low
        - 3
        - -161
        - -182
        - -6
        - 209
      * - slow_hot_low
        - -11
        - -125
        - -111
        - -41
        - 229

   The compression follows the margins of M1n and M1p several times more strongly than those of the cascodes (trials 3 to 5), so the bias gives the input devices the room and leaves the cascodes short. Every trial that takes compression out takes conformance with it. Less compression no longer hides part of the bottom's expansion (finding E4), and the wider cascodes add their drains to Y, so conformance at tt rises from 2.50 to 3.62 dB and flatness at slow from 2.47 to 3.09 dB. rectifier_path in the view puts the cost at X: CN rises from 43.7 to 66.3 fF at tt and from 46.6 to 67.8 fF at slow, while the amplifier's gain at 2.8 GHz stays at 2.52 and 2.41 (budget, 09:50 to 10:00 UTC). The gain at slow is under the 2.5 of xamp_gain in the view for the committed circuit too, against 2.68 on the extracted core. The other rows hold with trial 7: supply 438.5 uA in the low range and 441.3 uA in the high range at tt (budget; for the committed circuit the extracted core draws 3.8 uA more than the view in the low range), cin_high 74.2 fF at slow (budget, range ratio 0.507 to 0.519, so Cs and Csw keep their trim), iq_source_headroom 122 mV at slow (budget, pair_bias), settling 42.3 ns at slow with Y's DC inside 517 to 549 mV through the steps (budget, 40.7 ns before), gm_rs_tracking 1.49 to 1.53 (schematic, bias_track), iq_loop_phase_margin 76.6 degrees or more (schematic), servo_loop_phase_margin 82.8 degrees or more and xamp_loop_phase_margin 60.3 degrees or more at tt, slow and fast (block files of trial 7 with the committed layout's extracted wire loads).

   The design keeps M2n at 6 um, M2p at 8 um, its cascode bias and Y at 0.52 of VDD. Trial 7 buys the project's compression row with about 1 dB of the specification's conformance and 0.6 dB of its flatness at every corner, and the margin above vdss stays out of reach at any width, so it was not drawn. These seven trials are the recorded attempts on gm_compression and on the headroom table. The levers left for them are the ones that do not add capacitance to Y: less peak current in each half (the bottom's need sets it) and a larger supply share for the stacks, which the 1.08 V rail does not give.

Crossings
---------

``make crossings`` ran each block's shortest bench and conformance_low once at five crossings of the ranges (crossings/coord_crossings.toml, compact extracted core), on 2026-12-25 from 05:49 to 06:04 UTC. Passives against transistors means ss with bcs passives at 1.08 V and -40 C, and ff with wcs passives at 1.32 V and 85 C. Iq, its headroom and the pair current come from pair_bias, the AGND error from bias_track, the amplifier's gain from rectifier_path and the start-up time from the 1 us ramp.

.. list-table::
   :header-rows: 1

   * - Crossing
     - cin_high (fF)
     - Servo margin (deg)
     - X loop margin (deg)
     - Amplifier gain at 2.8 GHz
     - Iq (uA)
     - Iq source headroom (mV)
     - Pair current (uA)
     - AGND error (mV)
     - AGND loop margin (deg)
     - Start-up (us)
     - conformance_low (dB)
     - flatness_low (dB)
     - Full scale (dB)
   * - slow_cold (ss, 1.08 V, -40 C, wcs)
     - 78.3
     - 83.7
     - 76.6
     - 2.68
     - 2.71
     - 122
     - 5.11
     - -10.8
     - 62.1
     - 0.75
     - 0.99
     - 2.22
     - 1.34
   * - fast_hot_low (ff, 1.08 V, 85 C, bcs)
     - 66.0
     - 83.7
     - 70.2
     - 2.60
     - 3.37
     - 573
     - 8.72
     - -0.3
     - 63.2
     - 0.09
     - 2.90
     - 1.51
     - 2.64
   * - slow_hot_low (ss, 1.08 V, 85 C, wcs)
     - 78.1
     - 84.7
     - 86.9
     - 2.37
     - 2.73
     - 327
     - 6.29
     - -7.6
     - 67.5
     - 0.48
     - 3.37
     - 2.18
     - 2.70
   * - slow_bcs (ss, 1.08 V, -40 C, bcs)
     - 66.0
     - 83.3
     - 85.0
     - 2.90
     - 3.29
     - 109
     - 6.11
     - -10.1
     - 62.6
     - 0.74
     - 0.82
     - 1.68
     - 3.31
   * - fast_wcs (ff, 1.32 V, 85 C, wcs)
     - 78.5
     - 83.4
     - 63.8
     - 2.58
     - 2.76
     - 833
     - 7.99
     - -2.3
     - 66.5
     - 0.09
     - 2.80
     - 1.83
     - 0.60

Every block works at every crossing: the loops keep 62 degrees or more, the bias starts within 0.75 us, the Iq source keeps 109 mV or more, and cin_high keeps 1.5 fF of margin at fast_wcs. Three crossings fail a row that holds at the corners, and signoff/pending lists them: the amplifier's gain is 2.37 at slow_hot_low against 2.5, where the hot ss devices lose transconductance at the same current, and full scale is 2.6 to 3.3 dB low at fast_hot_low, slow_hot_low and slow_bcs against the 2 dB of the corners' row, where the rppd corner and the transconductor's gm Rs no longer track (gm Rs 1.40 at fast_hot_low, bias_track). Conformance is 0.82 to 3.37 dB, open at the corners already.

Spread at the crossings
-----------------------

The specification's corners run over 1.08 to 1.32 V and -40 to 85 C. signoff/coord_spread.toml runs the spread bench at the ten crossings of those ends with tt, ss and ff that are not the slow and fast corners, with the passives following the process, and holds spread_low, spread_high and full scale in both ranges there (the bench's ``--full-scale`` adds 400 mV in the high range). The levels below are signed, negative below typical, and come from that configuration in the clean-clone CI run of 2026-12-26, 03:39 to 05:01 UTC (extracted core).

Level at 200 mV against typical (404.9 mV in the low range, 202.4 mV in the high range), and full scale against 0.4 V (200 mV in the low range, 400 mV in the high range), in dB:

============  ======================  ===========  ============  ===============  ================
Crossing      Corner                  200 mV, low  200 mV, high  Full scale, low  Full scale, high
============  ======================  ===========  ============  ===============  ================
tt_low_cold   tt, 1.08 V, -40 C       -0.83        -0.28         -0.72            -0.54
tt_low_hot    tt, 1.08 V, 85 C        -2.60        -2.99         -2.49            -2.24
tt_high_cold  tt, 1.32 V, -40 C       +1.19        +1.79         +1.30            +1.38
tt_high_hot   tt, 1.32 V, 85 C        -0.07        -0.37         +0.04            +0.16
ss_low_hot    ss, 1.08 V, 85 C, wcs   -2.80        -3.66         -2.70            -2.55
ss_high_cold  ss, 1.32 V, -40 C, wcs  +1.71        +2.05         +1.82            +1.73
ss_high_hot   ss, 1.32 V, 85 C, wcs   +0.47        -0.34         +0.58            +0.52
ff_low_cold   ff, 1.08 V, -40 C, bcs  -1.15        -0.29         -1.05            -0.70
ff_low_hot    ff, 1.08 V, 85 C, bcs   -2.74        -2.57         -2.64            -2.22
ff_high_cold  ff, 1.32 V, -40 C, bcs  +0.62        +1.56         +0.73            +1.01
============  ======================  ===========  ============  ===============  ================

The limits are 1.5 dB for the spread and 2 dB for full scale, so the spread misses at all three 1.08 V, 85 C crossings and at ss, 1.32 V, -40 C in the low range, and at the same four and at tt and ff, 1.32 V, -40 C in the high range. Full scale misses at the three 1.08 V, 85 C crossings in both ranges.

The level falls with the supply and with temperature, and the two add at 1.08 V with 85 C. ``make crossing-causes`` (2026-12-26, 00:15 to 00:53 UTC) runs the spread bench on trial views of the extracted core (scripts/trial_view.py, crossings/trials.toml). At tt, 1.08 V and 27 C the level at 200 mV is 1.37 dB below typical in the low range and 1.41 dB in the high range. With one group of devices at a time on a fixed 1.2 V and the rest at 1.08 V it is:

===============================================================  =========  ==========
Group on 1.2 V                                                   Low range  High range
===============================================================  =========  ==========
none                                                             -1.37 dB   -1.41 dB
inverted mirror (M15, M16)                                       -1.03 dB   -1.04 dB
straight mirror (M6, M12)                                        -1.14 dB   -1.07 dB
amplifier's PMOS (Mb)                                            -1.23 dB   -1.21 dB
PMOS half with its cascode bias, the servo and Y's reference     -0.86 dB   -0.94 dB
===============================================================  =========  ==========

So the supply dependence is spread over four blocks, none more than 0.5 dB. M14's drain sits at VDD - VSG15, so the inverted half's 4:1 ratio follows VDD. M7's drain sits at VDD - VSG6, which leaves M7 little VDS at the current peak at 1.08 V. Ma's drain sits at VDD - VSGb, so its current follows VDD through the short device's DIBL. The PMOS half takes 0.48 of a smaller supply, and M1p sits at its saturation voltage at 1.08 V. The temperature dependence is at X. The pair and the amplifier run in weak and moderate inversion on currents from VREF over an rppd, which do not follow temperature, so their transconductance for a given current falls as the temperature rises and less of the transconductor's current is rectified. The same views with 20% more Iq raise the level by 0.16 and 0.37 dB at tt (low and high range), by 0.30 and 0.60 dB at tt_low_hot and by 0.09 and 0.21 dB at tt_high_cold. With 20% more amplifier bias the rises are 0.03 and 0.14 dB, 0.15 and 0.31 dB, and -0.04 and -0.01 dB.

``make crossing-trials`` (m14_cascode from 2026-12-25 23:40 to 2026-12-26 00:32 UTC, ptat_bias from 00:32 to 01:01 UTC, and combined from 01:01 to 01:11 UTC, with its conformance at slow from 03:22 to 03:39 UTC) ran three trials at these causes on the extracted core with each trial's edits (crossings/trials.toml). A device that a trial adds has no wiring of its own, and each trial's spread is taken against its own typical.

m14_cascode
   An NMOS cascode (10/0.13 um) on M14 with its gate on iamp, so that M14's drain no longer follows VDD.
ptat_bias
   One of the two Iq copies and one of the four amplifier-bias copies moved from the VREF OTA to the beta multiplier, whose current rises with temperature, so that the pair and the amplifier keep more of their transconductance when hot.
combined
   Both, with Y's reference at half of VDD instead of 0.52, since the PMOS half has less room than the NMOS one at 1.08 V.

The level at 200 mV against each view's own typical, low range / high range, in dB (bench spread; the as-drawn slow and fast figures are from signoff/coord.toml in the same CI run as the table above):

============  =============  =============  =============  =============  =============  =============  =============
View          tt_low_hot     ss_low_hot     ff_low_hot     tt_high_cold   ss_high_cold   slow           fast
============  =============  =============  =============  =============  =============  =============  =============
as drawn      -2.60 / -2.99  -2.80 / -3.66  -2.74 / -2.57  +1.19 / +1.79  +1.71 / +2.05  -1.45 / -0.63  -0.64 / -0.37
m14_cascode   -2.45 / -2.78  -2.64 / -3.43  -2.63 / -2.38  +0.91 / +1.49  +1.49 / +1.79  -1.32 / -0.36  -0.84 / -0.57
ptat_bias     -2.42 / -2.64  -2.67 / -3.38  -2.52 / -2.17  +1.15 / +1.66  +1.66 / +1.90  -1.49 / -0.92  -0.41 / +0.07
combined      -2.22 / -2.37  -2.46 / -3.09  -2.37 / -1.93  +0.83 / +1.32  +1.41 / +1.59  -1.39 / -0.69  -0.59 / -0.10
============  =============  =============  =============  =============  =============  =============  =============

None closes the rows. The best, combined, gains 0.34 and 0.57 dB at ss_low_hot and still misses there by 0.96 and 1.59 dB; no trial gains more than 0.62 dB at any crossing, against the 1.3 and 2.2 dB that ss_low_hot needs. The cascode on M14 also takes the typical level from 0.405 to 0.346 V, so R3 would have to rise by about 17% to keep full scale (2.59 and 2.53 dB low at slow without it), and the layout would have to be redrawn. Conformance at slow stays met with it (0.90 and 0.91 dB). The PTAT share takes Iq and the amplifier's bias down at -40 C: spread_low at slow rises from 1.45 to 1.49 dB against 1.5, flatness at slow from 2.22 and 2.16 to 2.54 and 2.46 dB, and conformance at slow changes from 0.99 and 1.00 to 0.96 and 0.97 dB. The combined trial takes conformance at slow from 0.99 and 1.00 to 1.05 and 1.05 dB, so it misses a row that the circuit meets now, and flatness at slow to 2.61 and 2.54 dB (the target's conformance step, rerun alone after its first run was stopped before its end). The circuit is therefore unchanged. The spread and full-scale rows at the crossings stand in signoff/pending with the figures above. Closing them needs mirrors and a rectifier whose ratios do not follow the supply, and a bias for X whose transconductance holds over temperature, with the headroom that 1.08 V leaves; none of the three trials finds that room in this topology.

Behavioural model
-----------------

The model bench (benches/model.py) fits model/coord.va at the corner it runs at from 31 runs of the extracted core: the divider's AC ratio and input admittance in each range with the output impedance at A and the next stage (one AC run), nine transient runs of the transconductor against gate amplitude (seven at 2.4 GHz up to 250 mV at RFIN, one at each band edge, 40 ns, the last ten cycles read), eleven runs with a current injected into Y (200 ns), and the whole detector at the ten test amplitudes (220 ns). The transconductor's share that reaches X is read as the current through the C2 pair over the current of M1n and M1p, and the law of the current at X against the gate amplitude has a compression knee and an expansion voltage, because on the compact core the share rises by about 2 dB over a range. The rectifier is read against the C2 current of the injection runs, and its efficiency is a log-quadratic law in that current; the band edges are the same law with the current scaled, fitted to two injection runs each. The fits of the sign-off run in the clean-clone CI run of 06:46 to 07:11 UTC:

======  =========  ==================  ======================  ==============  ==========
Corner  Agreement  Transconductor fit  Rectifier fit, 2.4 GHz  Band-edge fits  Output fit
======  =========  ==================  ======================  ==============  ==========
tt      0.27 dB    0.12 dB             0.20 dB                 0.04, 0.14 dB   1.77 dB
slow    0.43 dB    0.18 dB             0.44 dB                 0.33, 0.42 dB   1.95 dB
fast    0.26 dB    0.11 dB             0.15 dB                 0.10, 0.05 dB   1.68 dB
======  =========  ==================  ======================  ==============  ==========

The worst agreement is at slow, between 112 and 225 mV, where the model sits up to 0.43 dB below the core. The output fit misses by up to 1.95 dB near 10 MHz because the core's output has a second pole there, which matters to settling and not to the levels.

Simulation cost
---------------

A carrier transient of 220 ns at a 10 ps step takes about 70 s on one thread on the extracted core when it runs alone. In the sign-off run of 05:12 to 05:46 UTC (34 minutes on 8 cores) the longest jobs were conformance_stretch at fast (21 minutes), the model bench (18 to 19 minutes a corner, its 200 ns injection runs included) and the settling bench (17 to 19 minutes a corner, four 660 ns transients side by side). With the settling steps cut to 520 ns and the model's band-edge injections from eight runs to four, the clean-clone CI run of 06:46 to 07:11 UTC took 25.0 minutes in all. The settling bench now starts a step only while the run queue leaves a core free, and rectifier_path adds two 240 MHz runs, so the clean-clone CI run of 10:05 to 10:35 UTC took 29.5 minutes and that of 10:58 to 11:29 UTC 31.1 minutes, over the 30-minute aim. Its settling steps ran mostly one at a time while the model bench's 24 runs were going (1142 to 1213 s against 567 to 628 s). The clean-clone CI run of 2026-12-26, 03:39 to 05:01 UTC, with the settling steps side by side again and signoff/coord_spread.toml added, took 82.1 minutes on a machine that ran each bench about twice as long (Design failures, Settling steps that waited for free cores), and the run of 05:07 to 06:18 UTC of the same benches took 70.9 minutes; its bench times are in the README.

Attempts by row
---------------

conformance_low and conformance_high (limit 1 dB)
   1. First cut (Iq 1 uA, 4:1 mirrors): 4.86 dB at tt (bench).
   2. Iq 5 uA, pair 3/0.3 um and 4/0.13 um, R3 for an unclipped full scale: 3.02 dB at tt (bench).
   3. Lighter Y, amplifier input capacitor 200 fF, pair 2/0.2 um and 3/0.13 um: 2.63 dB at tt, 3.16 dB at fast (sign-off, schematic).
   4. Current-reuse transconductor with the old rectifier: 0.97 dB at tt, 1.25 dB at slow, 1.45 dB at fast (schematic bench).
   5. Current-reuse transconductor, new rectifier and bias, extracted core: 4.81 dB at tt, 4.97 dB at slow, 4.74 dB at fast (sign-off). The extracted wiring at X and on the amplifier's nodes is the cause (see the design failures).
   6. The budget view's ten attempts on the rectifier node (feedforward, amplifier bias, width and current, Iq, the cascodes on Y, the degeneration zero, the pair's chain, M8's well and M7's coupler), tabled under Budget view. Before the chain fix the best was 1.56 to 2.37 dB (budget). With it, 1.39 to 2.91 dB over both ranges and corners (budget).
   7. The same circuit on the extracted core: 4.61 to 4.78 dB in both ranges (sign-off). Out of reach with this topology at the supply left, for the reason given under Budget view.
   8. The compact core (Drawn core, wiring attempts 2 and 3), with R3, Cs and Csw retrimmed and Ma at 4.8 um: 1.98, 0.99 and 2.43 dB at tt, slow and fast in the low range, 1.94, 1.00 and 2.31 dB in the high range (CI run of 06:46 UTC). Met at slow. The bottom of each range is still expanded at the carrier (Block figures).
   9. A 15 kOhm rhigh in series with the servo's Miller capacitor on Y's side (finding E5), to keep the servo node's capacitance off Y at the carrier, in the budget view (``signoff sim budget/coord_budget.toml conformance_low rectifier_path --corner tt,slow,fast``, 10:43 to 10:48 UTC): 2.48, 1.18 and 2.71 dB against 2.50, 1.21 and 2.73 dB for the committed circuit in the same view (Stack headroom, trial 0), and flatness 1.93, 2.42 and 1.49 dB against 1.95, 2.47 and 1.49 dB. The delivered fraction at 20 mV rises from 0.694, 0.707 and 0.669 to 0.699, 0.714 and 0.675 (rectifier_path in the view, 10:44 to 10:52 UTC without the resistor). With it the servo keeps 90.2 to 96.3 degrees at tt, slow and fast (``signoff sim signoff/coord.toml servo_loop --schematic``, no wire loads, against 83.2 to 83.8 degrees without it), and settling at slow is 43.5 ns with Y's DC between 537 and 568 mV through the steps (budget). It gains 0.02 to 0.05 dB, so it was not drawn, and the crossings were not run with it. Y's capacitance from the servo path is a small part of Y's shunt.

flatness_low and flatness_high (limit 1 dB)
   1. First cut: 2.33 dB at tt (bench).
   2. As conformance attempt 3: 0.81 dB at tt, 2.53 dB at slow (sign-off, schematic).
   3. As conformance attempt 5: 1.04 dB at tt, 1.56 dB at slow, 0.88 dB at fast (sign-off).
   4. The budget view's attempts (as conformance attempt 6): 4.38 dB at slow in the starting circuit, 3.61 dB with the amplifier's bias and current, 2.65 dB with the pair's chain fixed (budget).
   5. The same circuit on the extracted core: 0.70 to 1.42 dB, worst at slow (sign-off).
   6. The compact core: 1.88, 2.22 and 1.49 dB at tt, slow and fast, both ranges within 0.07 dB of each other (CI run of 06:46 UTC). The amplifier's gain falls as 1/f over the band, and more of the current into X now reaches the pair at 2.0 GHz than at 2.8 GHz.

offset (limit 3 mV sigma)
   1. Iq 1 uA, pair 2/0.13 um: 4.94 mV (sign-off, schematic).
   2. Iq 5 uA, R3 14.3 kOhm: 5.88 mV (sign-off, schematic).
   3. New rectifier with M10 and M11 at four times the pair's area, Iq 5 uA, old transconductor: 5.61 mV (schematic bench).
   4. Extracted core, Iq 3 uA, R3 58.5 kOhm: 9.02 mV, with a zero-input level of 145 mV (sign-off).
   5. Budget view with R3 near 18 kOhm: 2.05 mV on a zero-input level of 46 mV (budget). Met.
   6. Extracted core with R3 63.2 kOhm: 6.44 mV on 152 mV (sign-off). It waits for the redrawn core and its smaller R3.
   7. Compact core with R3 near 18 kOhm: 1.83 mV on a zero-input level of 43 mV (sign-off). Met.

spread_low and spread_high, fullscale_low_corners and fullscale_high_corners
   1. First cut: 5.3 and 8.5 dB spread at slow, full scale 5.3 dB low at slow.
   2. First circuit: 4.4 and 5.8 dB spread at slow, full scale 4.4 dB low at slow (sign-off, schematic).
   3. gm Rs loop for M1n and Iq from VREF, old transconductor and rectifier: 3.51 and 4.20 dB at slow, 0.31 and 0.99 dB at fast (schematic bench spread).
   4. Extracted core: 6.26 and 8.19 dB at slow, 1.63 and 2.33 dB at fast, full scale 6.37 dB low at slow (sign-off). Iq falls to about 0.5 uA at slow, where the pair chain leaves its source no room.
   5. Pair chain fixed (M8 and M11 in own wells, M7 7/0.35 um), budget view: 1.63 and 0.88 dB at slow, full scale 1.50 and 1.25 dB (budget).
   6. The same circuit on the extracted core: 1.13 and 2.18 dB at slow, full scale 1.31 and 1.08 dB (sign-off). spread_low and both full-scale rows are met, spread_high is open.
   7. Compact core: 1.45 and 0.63 dB at slow, full scale 1.35 and 1.30 dB low at slow (sign-off). All four rows are met.

spread_low, spread_high and full scale at the crossings (signoff/coord_spread.toml, limits 1.5 and 2 dB)
   1. Compact core as drawn: -2.80 and -3.66 dB at ss_low_hot, +1.71 and +2.05 dB at ss_high_cold; full scale -2.70 dB in the low range and -2.55 dB in the high range at ss_low_hot (CI run of 2026-12-26, 03:39 to 05:01 UTC).
   2. NMOS cascode on M14 (m14_cascode): -2.64 and -3.43 dB at ss_low_hot, +1.49 and +1.79 dB at ss_high_cold (``make crossing-trials``).
   3. A PTAT share of Iq and of the amplifier's bias (ptat_bias): -2.67 and -3.38 dB, +1.66 and +1.90 dB (``make crossing-trials``).
   4. Both, with Y's reference at half of VDD (combined): -2.46 and -3.09 dB, +1.41 and +1.59 dB (``make crossing-trials``). Out of reach with this topology at this supply (Spread at the crossings).

settling (limit 100 ns)
   1. First circuit: 45 ns at slow (sign-off, schematic).
   2. Extracted core with R3 58.5 kOhm: 83 ns at tt, 109 ns at slow, 72 ns at fast (sign-off). R3 had to rise for full scale, and with the 0.5 pF next stage it sets a pole near 35 ns. R4 at 1 kOhm would save only about 6%.
   3. Budget view with R3 near 18 kOhm: 33.8, 40.7 and 30.8 ns at tt, slow and fast (budget). Met.
   4. Extracted core with R3 63.2 kOhm: 102.9 ns at slow (sign-off). It waits for the redrawn core.
   5. Compact core with R3 near 18 kOhm: 33.4, 41.0 and 29.2 ns at tt, slow and fast (sign-off of 05:12 UTC). Met, and met again with the steps' later segments cut to 150 ns: 33.7, 43.0 and 29.2 ns (CI run of 06:46 UTC).

xamp_gain (limit 2.5 at 2.8 GHz)
   1. First circuit: 2.76 at slow (sign-off, schematic with estimated wire loads).
   2. Current-reuse amplifier, extracted core: 1.41 at tt, 1.18 at slow (sign-off).
   3. Ma and Mb twice as wide at the same current: 1.65 at tt (bench rectifier_path).
   4. Ma and Mb 2.5 times as wide at 170 uA: 2.59 at tt, with the supply at 449 uA against 450 (bench rectifier_path). Not kept, because slow falls about 15% below tt and the supply has no margin left.
   5. Amplifier biased from VREF over an rppd, 81 uA: 2.44, 2.40 and 2.58 at tt, slow and fast (budget).
   6. Ma and Mb 1.5 times and 0.75 times as wide: 2.57 and 2.11 at tt, each with less rectified current at the bottom (budget). Not kept.
   7. A fourth 1.5 uA unit, 89 uA: 2.56, 2.49 and 2.73 (budget).
   8. With the longer M7 and its 100 fF coupler that the headroom row needs: 2.19, 2.09 and 2.33 (budget), and 1.29 to 1.35 on the extracted core (sign-off). Out of reach with this topology at the supply left, for the reason given under Budget view.
   9. The compact core with the 4 um Ma: 2.38 at tt and 2.33 at slow (bench rectifier_path).
   10. Ma 4.8 um, which raises the amplifier's current to 108 uA at tt at the same density (the budget view's trials of a fifth 1.5 uA unit, of Ma at 4.8 and 4.9 um and of larger couplers gave 2.50 to 2.63 at slow with 3 fF a node): 2.73, 2.68 and 2.82 at tt, slow and fast (sign-off), with the supply at 438 and 440 uA at tt. Met. It falls to 2.37 at the slow_hot_low crossing (Crossings).

conformance_low_10mv (stretch)
   1. First circuit: 5.7 to 6.3 dB (sign-off, schematic).
   2. Extracted core: 8.1 to 8.3 dB (sign-off).
   3. Compact core: 2.90 to 5.47 dB (sign-off).

model_agreement (limit 0.5 dB)
   1. Transconductor read at the cascodes' channel currents, rectifier against the injected current: 0.83 dB at tt (bench).
   2. Both read at the C2 current, square-law rectifier with a dead zone: 0.14 dB at tt, 0.91 dB at slow (bench).
   3. Log-quadratic efficiency law, 80 ns injection runs: 0.18, 0.32 and 0.10 dB at tt, slow and fast (sign-off). Met.
   4. The compact core with the same bench: 0.91, 3.64 and 0.49 dB (sign-off of 04:00 to 04:30 UTC). The injection runs ended while AGND was still slewing (design failures).
   5. Injection runs of 200 ns: 1.13 dB at slow (bench), now from the transconductor's law, which could not follow the share's rise.
   6. An expansion voltage in the transconductor's law, fitted to runs up to a gate of 0.14 V: 0.27, 0.43 and 0.26 dB (sign-off of 05:12 UTC, and the same with two band-edge runs in the CI run of 06:46 UTC). Met.

gm_compression (project row, within 0.3 dB)
   1. Compact extracted core: -0.46, -0.90 and -0.35 dB at tt, slow and fast (CI run of 10:05 UTC).
   2. Seven sizing trials in the budget view (Budget view, Stack headroom at the top amplitude): M2n and M2p at 21 and 28 um with part of the cascode bias from VREF/R and Y at half of VDD give -0.28, -0.29 and -0.24 dB (budget), but conformance rises to 3.62, 2.51 and 3.43 dB and flatness at slow to 3.09 dB, so no trial was drawn.

Conformance and flatness have three or more recorded attempts on the compact core's circuit (the budget view's ten and the three wiring attempts of the drawn core), and the analysis under Budget view and Block figures shows them out of reach with this topology at the supply left: the supply row leaves 10 to 12 uA at tt. The bottom's loss is the shunt of the capacitances on Y and X against the pair's impedance at the carrier (Block figures, The loss at the bottom of a range), and the levers at X that follow from it are still to be tried. The wiring rows have three recorded attempts each (Drawn core). Offset, settling, spread_high and xamp_gain are met on the compact core.
