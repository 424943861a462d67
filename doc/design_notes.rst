Design notes
============

Coord now has the complementary current-reuse transconductor, the reworked rectifier with 4:1 mirrors and a current-reuse X amplifier, a bias that holds M1n's gm Rs and makes Iq from VREF, and a drawn and extracted core. These notes keep the design failures with their cause and fix, the block figures, the crossing runs, the cost of a simulation step and the attempts on every row still open.

Figures marked *sign-off* come from ``signoff run signoff/coord.toml`` (the run recorded in the README), on the extracted core. Figures marked *bench* come from ``signoff sim signoff/coord.toml BENCH --corner C`` on the extracted core, and *schematic bench* from the same with ``--schematic``. Figures marked *crossing* come from ``make crossings``. Figures from development decks that are not kept are not quoted here.

Sizing basis
------------

``make sweep`` runs scripts/sweep.py, which sweeps sg13_lv_nmos and sg13_lv_pmos at seven lengths over VGS at the three corners and writes the gm/ID tables to build/sweep. ``make sizes`` prints each device of scripts/targets.csv from those tables. doc/gmid.png shows the main curves. Long NMOS devices have a much lower threshold than short ones (0.23 V at L = 2 um against 0.45 V at 0.13 um, tt), which sets the mirror diodes' headroom. The overlap capacitance is about 0.42 fF/um for NMOS and 0.36 fF/um for PMOS, so every device on Y and X is counted by its width.

Blocks
------

Transconductor
   M1n (20/0.13 um, 8 fingers) with Rsn (583 Ohm rppd) and cascode M2n, and M1p (40/0.13 um, 16 fingers) with Rsp and cascode M2p, share one branch of 190 uA at tt. M1p's gate is AC-coupled from the gate node through Cgp (0.6 pF) and takes its DC from the Y servo through Rgp (50 kOhm rhigh). The servo compares Y with an rppd divider at 0.52 of VDD, because the NMOS stack has less room than the PMOS one at 1.08 V and 85 C. It is compensated by a 0.5 pF Miller capacitor from Y to its output, since a grounded capacitor would need hundreds of picofarads against the gain of about 90 through M1p into Y. The cascode gates are set by 1/40 replicas over 76 kOhm rppd resistors with 1 pF bypasses.

Divider
   Cs (90 fF) in series, no fixed shunt, and Csw (209 fF) switched to ground by an NMOS bottom-plate switch in the high range. The gate node is about 95 fF on the extracted core, so the low-range ratio is 0.49 and the high-range ratio 0.25 at tt (bench cin). Cs and Csw were trimmed on the extracted gate node, so that cin_high stays under 80 fF at slow and the ranges stay 2:1 at tt.

Rectifier
   The pair M7 (4/0.2 um) and M8 (6/0.13 um) sits on X with AC-coupled gates. Its bias replicas M10 and M11 are each a 2 x 2 series-parallel copy of the pair device, so their area is four times the pair's. The X amplifier is a current-reuse stage (Ma 4/0.13 um, Mb 6/0.13 um) on about 80 uA, driven from X through 200 fF and 96 fF. The mirrors are 4:1 (M6 four units into M12, M13 four units into M14), and M15 into M16 is 1:1. R3 is a 51 kOhm rppd, set from the extracted full scale, and R4 and C3 (5 kOhm, 50 fF) take the carrier ripple off DCOUT.

Bias
   The long 1:4 beta multiplier (10/2 um, 1.25 uA) with its start-up device stays. A short constant-gm loop of two equal 0.25/0.13 um copies of M1n's finger at a 4:1 current ratio, with an rppd of 80 Rsn, sets vgn, so that gm Rs of M1n is 1.50, 1.53 and 1.49 at tt, slow and fast (bench bias_track). Iq comes from an OTA that forces VREF across a 300 kOhm rppd, so it follows 1/Rs. The ground buffer runs on 1.25 uA units, and its level-shift PMOS sits in a well of its own.

Design failures
---------------

Wire loads far above their estimates
   The schematic carried 5, 6, 4 and 8 fF of estimated wiring at the gate, Y, X and A. The drawn core gives 20 to 33 fF on each (layout_rules, ``wire_*_ff``), and 12 to 22 fF on each node of the X amplifier. Every net runs the length of one row to its track, and each MOS tile's verticals run side by side into the channel. On the extracted core the amplifier's gain at 2.8 GHz falls from 3.4 to 1.5, the capacitance at X rises to about 100 fF, and only half of the transconductor's current reaches X. The fix so far is a tighter placement (signal nets on the tracks nearest the MOS row, long bias nets above every local one, drain and gate verticals apart, passives over their devices) and a retrim of the divider and R3 on the extracted core. The loss at X is still the first cause of the open conformance rows. A compact two-dimensional placement of the rectifier and the transconductor is the next step.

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

AGND followed VDD
   The level-shift PMOS had its body on VDD, so AGND moved about 0.1 V/V. An own well, matched inversion levels and a short follower give -10.8 to +11.9 mV at every corner (bench agnd_loop).

The old amplifier's input capacitance dominated X
   It added 25 fF at X and drew 103 uA. The current-reuse amplifier gives 3.4 at 2.8 GHz on 79 uA on the schematic, and the active CN at tt fell from 40.7 to 12.7 fF there.

The pair could not carry the peak at X's level
   With M6 at 4 x 10/1 um, d6 sat below X at 150 uA, so X had to fall 0.44 V. Wider M6 and M13 units hold X within 1 mV at tt and fast.

Pair chain out of room at slow (open)
   VGS10 plus VSG11 is 1.065 V at 1.08 V and -40 C, so the Iq source has no headroom and Iq falls to about 1 uA in the whole detector at slow. The chain needs a lower threshold sum or the pair a bias that does not stack two thresholds below VDD.

Earlier failures
   The first circuit met open bias pins, resistor lengths off by two, the Y servo at its rail, loss at Y from the load's own gate, signal current lost in the rectifier-node capacitance, ranges not 2:1, clipping that hid the expansion and the offset traded for conformance. Each was fixed in that circuit, and the PMOS load they concern is gone.
