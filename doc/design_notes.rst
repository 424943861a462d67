Design notes
============

Coord is at its first cut: every block is transistors and the whole detector works at the typical corner, but most of the specification's rows are still open over corners. These notes keep the failures met on the way, with their cause and fix, the figures of the rectifier block at each corner, the cost of a transient step, and the attempts made on each row so far. Every figure here comes from the schematic. Figures marked *sign-off* come from ``signoff run signoff/coord.toml`` (the run recorded in the README). Figures marked *bench* come from ``signoff sim signoff/coord.toml BENCH --corner tt``. Figures marked *sweep* come from a short development deck that drives the detector at node A with ideal bias currents, which was used to compare variants quickly and was not kept.

Sizing basis
------------

``make sweep`` runs scripts/sweep.py, which sweeps sg13_lv_nmos and sg13_lv_pmos at seven lengths over VGS at the three corners and writes the gm/ID tables to build/sweep. ``make sizes`` prints each device of scripts/targets.csv from those tables. doc/gmid.png shows the main curves. Two figures shaped the first cut. Long NMOS devices have a much lower threshold than short ones (0.23 V at L = 2 um against 0.45 V at 0.13 um, tt), which sets the mirror diodes' headroom. The overlap capacitance is about 0.42 fF/um for NMOS and 0.36 fF/um for PMOS, so every device on Y and X is counted by its width.

Design failures
---------------

Bias pins left open
   The igm and iamp pins of coord_gm and coord_rectifier were separate nets from the replica diodes they should feed, so M1 and the X amplifier had no bias and the first run gave no output. The pin is now the diode's own node.

Resistor lengths off by two
   The gate bias rhigh was drawn as 50 kOhm instead of 100 kOhm, and the Y reference as 30 kOhm instead of 60 kOhm, because the squares were counted wrongly. The lengths were recomputed from 260 Ohm/sq (rppd) and 1360 Ohm/sq (rhigh).

Y servo at its rail
   The load mirror gave 164 uA where 180 uA was meant (the narrow replica and the load's output conductance at 0.3 V), while DIBL raised M1 to 208 uA. The trim source ran out of range and Y fell to 0.47 V. The load slices were widened and the trim range set to about 50 uA, which holds Y at 0.80 V at tt.

Loss at Y from the load's own gate
   With the load gates fed only by the replica diode, the load's Cgd moved its gate node and the load current followed Y. At 2.4 GHz this showed as a 3.5 kOhm real part at Y that took signal current from the rectifier. A 1 pF bypass on the load gates and another on the cascode gate raised it to 10.5 kOhm.

Signal current lost in the rectifier-node capacitance
   Only 30% of M1's signal current reached X (bench probe in series with C2, 20 and 200 mV). Y carried 58 fF and the pair's large-signal impedance at X was 2.3 kOhm, so the transfer became nearly square-law (conformance 4.9 dB, flatness 2.3 dB). The cause is finding R1 of the design review. The fixes so far are a lighter Y (load L 0.13 um, cascode 6 um, trim 3/0.5 um), 100 kOhm gate bias resistors with less body capacitance, a 200 fF amplifier input capacitor and Iq of 5 uA. CN at X fell from 68 fF to 41 fF and the amplifier gain rose from 2.1 to 2.9 at 2.8 GHz. Conformance is still 2.6 dB at tt, so the row stays open.

Ranges not 2:1
   The high range read 1.14 times the low range at full scale, because the gate node's parasitics were larger than estimated. Csw was raised from 140 fF to 164 fF, and the two ranges now agree within 1.5%.

Clipping that hid the expansion
   With R3 at 33 kOhm and Iq at 5 uA, node A reached 1.12 V and the output mirrors left saturation. The top point compressed and the fit read 1.5 dB instead of 3 dB. R3 is now set from the unclipped full scale (14.3 kOhm), and the conformance benches print the output mirrors' smallest VSD (vsd_output_min_mv), 317 mV or more at every corner.

Pair chain too close to VDD
   At Iq of 5 uA the chain M11 plus M10 stood at 1.08 V, leaving 0.12 V for the iq source. M10 and M7 went to L = 0.2 um and M11 and M8 to W = 3 um, which brings the chain to 0.99 V at tt. The slow corner still has to be checked at the crossings.

Offset traded for conformance
   Raising Iq from 1 uA to 5 uA cut the conformance error by about 2 dB but raised the zero-input level to 72 mV and its sigma from 4.9 mV to 5.9 mV (sign-off, tt, 30 seeds). The row is open.

Bias that follows temperature
   The beta multiplier's reference is 3.1 uA at slow and 7.3 uA at fast against 5.0 uA at tt, because a constant-gm bias in weak inversion follows the square of absolute temperature as well as 1/Rb. M1's bias, Iq and the amplifier current follow it, so the output at 200 mV moves by -4.4 dB and +1.1 dB in the low range and by -5.8 dB and +2.1 dB in the high range (spread rows), and M1 enters triode at the peak at slow (smallest VDS 73 mV). The rows are open.

Start-up fault caught at one corner only
   With the start-up device removed (tests/faults/no_startup.patch), leakage still starts the loop at tt and fast. At slow the loop stays off and bias_startup fails, which is what catches the fault.

Rectifier block
---------------

benches/rectifier_block.sp drives X with a small-signal current, with the transconductor's gate held at its bias, and prints the capacitance at X (Y included through C2) and the X amplifier's gain. Sign-off figures:

.. list-table::
   :header-rows: 1

   * - Corner
     - X DC (mV)
     - CN at 2.8 GHz (fF)
     - Gain at 2.8 GHz
     - Phase (deg)
     - CN / (1 + A) (fF)
   * - tt
     - 535
     - 41.3
     - 2.88
     - 122
     - 10.6
   * - slow
     - 565
     - 53.1
     - 2.76
     - 117
     - 14.1
   * - fast
     - 490
     - 35.1
     - 3.00
     - 128
     - 8.8

The amplifier meets its 2.5 budget at every corner (project row xamp_gain). The effective CN is above the 8 to 10 fF that the one-node equation needs for 0.5 dB.

Headroom at the top amplitude
-----------------------------

The conformance benches print the smallest VDS over the last 20 carrier cycles at the top amplitude (sign-off, low range):

.. list-table::
   :header-rows: 1

   * - Corner
     - M1 (mV)
     - M2 (mV)
     - Load VSD (mV)
     - Output mirror VSD (mV)
     - X DC (mV)
   * - tt
     - 138
     - 355
     - 330
     - 323
     - 542
   * - slow
     - 73
     - 377
     - 274
     - 369
     - 547
   * - fast
     - 204
     - 311
     - 400
     - 396
     - 497

Y servo step
------------

Until the servo has its loop-gain bench, a 5 uA current step into Y with no carrier was run on the whole detector in a development deck (tt, slow and fast). Y jumps by 30 mV as C2 and the Y node charge, then returns to within 16 mV of its old level in about 150 ns, with no undershoot at any of the three corners. This shows no ringing at zero input. It does not give a phase margin, and it was not run at peak-current bias, so the servo_loop item stays pending.

Simulation cost
---------------

A carrier transient of 220 ns at a 10 ps step (about 22,000 steps) takes 27 to 35 s on one thread with the whole detector as transistors, about 1.4 ms a step, measured from the file times of the conformance_low bench at tt. A conformance bench makes eight such runs and takes about 4 minutes. The whole ``signoff run`` at three corners with 30 offset seeds takes about 9 minutes of wall time on 8 cores, and the conformance benches run for about 3.5 minutes each when all corners share the machine.

Attempts by row
---------------

conformance_low and conformance_high (limit 1 dB)
   1. First cut (Iq 1 uA, 4:1 mirrors, load 4 x 11/0.5 um, no gate bypass): 4.86 dB at tt (bench).
   2. Gate bypass, lighter Y, load L 0.2 um, 100 kOhm gate resistors, cascode 6 um: 3.73 dB (sweep).
   3. Iq raised to 5 uA, pair 3/0.3 um and 4/0.13 um, R3 set for an unclipped full scale: 3.02 dB at tt (bench).
   4. Load L 0.13 um, trim 3/0.5 um, amplifier input capacitor 200 fF, pair 2/0.2 um and 3/0.13 um: 2.63 dB at tt, 2.65 dB at slow, 3.16 dB at fast (sign-off). The high range gives 2.55, 2.66 and 3.03 dB.

flatness_low and flatness_high (limit 1 dB)
   1. First cut: 2.33 dB at tt (bench).
   2. As attempt 4 above: 0.81 dB at tt, met there, but 2.53 dB at slow (sign-off).

offset (limit 3 mV sigma)
   1. Iq 1 uA, pair 2/0.13 um: 4.94 mV (sign-off, 30 seeds).
   2. Iq 5 uA, R3 14.3 kOhm: 5.88 mV (sign-off).

spread_low and spread_high, fullscale_low_corners and fullscale_high_corners
   1. First cut: 5.3 and 8.5 dB spread at slow; full scale 5.3 dB low at slow.
   2. Current design: 4.4 and 5.8 dB spread at slow; full scale 4.4 dB low at slow (sign-off). No attempt has yet been aimed at the bias itself.

conformance_low_10mv (stretch)
   1. Current design: 5.7 to 6.3 dB (sign-off).
