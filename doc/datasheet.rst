Coord datasheet
===============

Coord is a current-mode RF amplitude detector for built-in self-test and gain calibration in a 2.4 GHz transceiver on IHP SG13G2. You place it next to an LNA output or a PA driver, tap the carrier into RFIN, and read a DC voltage on DCOUT against AGND that rises with the carrier's peak amplitude. The RANGE pin selects one of two ranges, 20 to 200 mV and 40 to 400 mV peak, and the output reaches about 0.4 V above AGND at the top of either. Coord runs from one 1.2 V rail and uses sg13_lv MOS devices, rppd and rhigh resistors and cap_cmim capacitors only.

The carrier is rectified in current mode. A capacitive divider sets the gate amplitude of a complementary, degenerated and cascoded transconductor, whose current drives a class-AB pair in weak inversion through C2. A local inverting amplifier drives the pair's AC-coupled gates, so that the pair's source node X moves little. One half-cycle is mirrored straight into node A and the other through a second mirror, both at 4:1, and R3 turns the sum into a voltage above AGND. R4 and C3 with your next stage form the output low-pass.

This release does not meet most of its specification rows. On the drawn and extracted core the output grows about as the square of the amplitude, not in proportion to it, so the conformance error is close to 5 dB. The section on electrical characteristics lists every row with its figure, and the section on open rows says why each misses.

Block diagram
-------------

::

    RANGE -> [2 inverters] -> Csw switch (on in the high range)

                          +--Cgp--> [M1p + Rsp] -> [M2p] --+
                          |                                |
    RFIN --Cs--+-- gate --+-------> [M1n + Rsn] -> [M2n] --+-- Y -- [Y servo] -> M1p gate DC
               |                                           |
             Csw                                          C2
                                                           |
                             +---------------------------- X
                             |                             |
                       [amplifier -A] -> AC-coupled gates of M7 (N) and M8 (P)
                                     |                 |
                           M6 -> M12 (4:1)    M13 -> M14 (4:1) -> M15 -> M16
                                     \\                 /
                                      +---- node A ---+-- R3 --> AGND
                                            node A -- R4 --+-- DCOUT
                                                           C3 to AGND

    VREF -> [flipped voltage follower] -> AGND
    VREF -> [OTA over rppd] -> Iq       [beta multiplier, start-up, gm Rs loop] -> bias currents

Ports
-----

=======  =========  =============================================================================
Port     Direction  Function
=======  =========  =============================================================================
VDD      supply     1.2 V, 1.08 to 1.32 V
VSS      ground     ground and substrate
RFIN     input      carrier, AC-coupled inside; 20 to 200 mV or 40 to 400 mV peak
RANGE    input      CMOS level, static during a measurement; low selects the low range
VREF     input      reference for AGND and for the rectifier's quiescent current, 0.45 V nominal
AGND     output     analog ground, equal to VREF within 30 mV
DCOUT    output     AGND plus the detected level; rated for 0.5 pF to VSS and 1 MOhm to AGND
=======  =========  =============================================================================

Operating conditions
--------------------

===========================  ==========================================  =====
Condition                    Range                                       Unit
===========================  ==========================================  =====
Supply VDD                   1.08 to 1.32                                V
Temperature                  -40 to 85                                   C
Carrier frequency            2.0 to 2.8                                  GHz
RFIN DC level                0.6 (the characterisation source)           V
RFIN source                  50 Ohm                                      Ohm
VREF                         0.45, from a source of 1 kOhm or less       V
DCOUT load                   0.5 pF to VSS and 1 MOhm to AGND            
RANGE                        0 or VDD, with edges of 100 ps or slower    V
===========================  ==========================================  =====

Electrical characteristics
--------------------------

The table comes from ``signoff run signoff/coord.toml`` of 2026-12-24, finished at 21:45 UTC, and is written from that run by ``make datasheet-curves``. Every row was run at three corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs resistors and capacitors) and fast (ff, 1.32 V, 85 C, bcs resistors and capacitors). Rows that the specification gives at tt alone show that corner only, and the offset row is the sigma of 30 fixed-seed mismatch samples at tt. Each figure is the worst at its corner. The whole-detector rows simulate the extracted core with the bias generator and the ground buffer as schematics. The loop rows simulate the block's schematic with the extracted wire loads added, and the model rows compare the behavioural model with the extracted core. The sign-off labels these figures "schematic" because coord_bias and coord_agnd are not drawn.

.. include:: characteristics.rst

The drawn core's own configuration (``signoff run signoff/coord_core.toml`` of 2026-12-24, 21:13 UTC) holds the input capacitance of the high range on the extracted core alone, 78.6 fF at slow against 80 fF, and is clean in the kit's KLayout DRC and in LVS.

Open rows
---------

Each open row is listed in signoff/pending with its cause, and doc/design_notes.rst records the attempts on it. The figures below come from the sign-off run of 21:45 UTC named above.

- Conformance (4.6 to 4.8 dB in both ranges) and the stretch row at 10 mV (about 8 dB). The wiring of the one-row layout leaves the X amplifier a gain of about 1.3 at 2.8 GHz, so the pair rectifies a few percent of its current at the bottom of a range and the output follows nearly the square of the amplitude.
- Flatness (up to 1.4 dB at slow), for the same reason, since the loss at X grows with frequency.
- Spread in the high range (2.2 dB at slow). The low range's spread (1.1 dB) and full scale at every corner (1.3 dB at worst) are met since the pair's bias chain keeps the Iq source in saturation at 1.08 V.
- Settling (103 ns at slow, on the step down from full to half scale). R3 is 63.2 kOhm to reach full scale with the current that the one-row core delivers, and with your 0.5 pF load it sets the output pole (R3, R4, ca and C3 of the model parameters below).
- Offset (6.4 mV sigma). The zero-input level is the pair's quiescent current through the mirrors times R3, about 152 mV at tt, and it moves with the pair's mismatch.
- The X amplifier's gain at 2.8 GHz (1.29 at slow, a project row with a limit of 2.5).

Typical curves
--------------

The transfer curve of the extracted core at tt (``make typical``):

.. image:: transfer.png

The supply current and the settling steps come from the conformance and settling benches of the same sign-off run (``make datasheet-curves``). The supply grows by about 22 uA from the bottom of a range to full scale at tt (327 to 349 uA in the low range).

.. image:: supply_current.png

.. image:: settling_step.png

The fine sweeps run on the behavioural model, whose parameters come from block runs of the extracted core at each corner. The curves and tables below were made with ``make model-fits`` on the previous circuit, before the pair's bias chain, the amplifier's bias and the cascodes were changed, and have not been run again on the present one. The model parameters above are of the present circuit. The amplitude sweep (``make sweep-amplitude``) runs 5 to 500 mV in 1 dB steps in both ranges at 2.0, 2.4 and 2.8 GHz at the three corners. It gives the transfer curve, the conformance error against the least-squares line of the five test amplitudes, and the output at the band edges against that at 2.4 GHz.

.. image:: model_transfer.png

.. image:: model_conformance.png

.. image:: model_frequency.png

The temperature sweep (``make sweep-temperature``) runs -40 to 85 C in 5 C steps at the five test amplitudes of each range, with each corner's process and supply. Its parameters are fitted at -40, 27 and 85 C and taken between those by quadratic interpolation.

.. image:: model_temperature.png

.. include:: sweep_results.rst

Layout
------

The signal path (divider, transconductor, rectifier, I-to-V resistor and filter) is drawn as coord_core by ``make layout``. MOS devices stand in one row over their own tie rows, the resistors and MIM capacitors in a second row, with a Metal4 channel between them. The mirrors are in common centroid, M7 and M8 stand between their bias replicas, and M1n and M1p are split in halves about their cascodes. The core covers 19,403 um2, and the extracted wiring is 26.5 fF on the gate, 30.4 fF on Y, 29.4 fF on X and 21.7 fF on A (layout_rules bench of the coord_core run of 21:13 UTC). The bias generator and the ground buffer are not drawn in this release.

.. image:: coord_core_layout.png

Behavioural model
-----------------

model/coord.va is a Verilog-A model of the whole detector with the ports of the top cell (vdd, vss, rfin, range, vref, agnd, dcout). It is continuous-time only, so you can use it in any transient around the transceiver. It finds the carrier's peak amplitude and frequency from the mean squares of RFIN and of its slope, each through two 1 ns low-pass stages. It then applies, in order, the divider ratio of the selected range, the transconductance with its compression, the share of the current that reaches X, the rectifier efficiency against that current, and the 4:1 mirrors. The result, with the zero-input current, drives node A into R3, R4, the capacitance at A and C3, so your own load sets the output pole as on silicon. The input capacitance of each range and the supply current at zero and full-scale input are parameters too. Between the three fitted frequencies every parameter is taken on a quadratic in frequency, and outside 2.0 to 2.8 GHz the band edge's values hold.

Compile it with ``make model`` (OpenVAF, into build/model/coord.osdi), and load it in ngspice with ``pre_osdi`` inside the deck's ``.control`` block or with ``osdi`` in .spiceinit. An instance starts with N:

::

    ncoord vdd 0 rfin range vref agnd dcout coord_tt
    .model coord_tt coord ratio_low_2g4=0.478 ...

The model bench (``signoff sim signoff/coord.toml model --corner tt``) fits every parameter at the corner it runs at and prints it, and leaves the set in parameters.json of its run folder. It runs the divider's AC ratio, the transconductor's current against gate amplitude, the rectifier with a current injected into Y at six amplitudes at 2.4 GHz and four at 2.0 and 2.8 GHz, and the output impedance at A with the next stage. Then it runs the model and the extracted core at the five test amplitudes of each range and prints the worst difference (row model_agreement). The parameters of the sign-off run:

.. include:: model_parameters.rst

The efficiency law follows about the square of the current over the fitted currents (the injection runs of 10 to 160 uA into Y) and goes on at its end slopes outside them, so the model's figures below 20 mV and above the top of a range are extrapolations. The compression is fitted to the current that reaches X. At fast that current shows no compression up to 450 mV at RFIN, so the knee sits at the fit's ceiling of 100 times the largest gate amplitude (about 20 V), which means no compression. At tt and slow the knee is 0.97 V and 0.36 V (the 21:45 UTC run). The capacitance at A and C3 share one pole and the fit cannot tell them apart, so their sum is the figure to use. The model's step response is that single pole, while the extracted core starts more slowly and ends faster, so use the model for levels and the extracted core for settling. The model has no noise, no harmonics at RFIN, and no dependence on VDD or temperature beyond the corner it was fitted at.

Application notes
-----------------

Choosing the range
    Select the range whose top is just above the largest amplitude you expect, because the output is steepest near the top of a range. The ranges are 2:1 apart in divider ratio (row range_step), so a calibration taken in one range carries into the other with a 6 dB step in amplitude. Change RANGE only between measurements, and allow the settling time after a change.

Reading DCOUT against AGND
    Read DCOUT differentially against AGND, never against VSS, because AGND carries the R3 current and follows VREF. At zero input DCOUT sits about 152 mV above AGND at tt (offset bench), and the 20 mV level of the model bench in the 21:45 UTC run is 154 mV at tt, 103 mV at slow and 197 mV at fast. The zero-input level moves with mismatch by about 6.4 mV sigma (offset row), so take a zero-input reading for each part when you calibrate. With the present square-law transfer, calibrate against a table of levels rather than a straight line.

Loading
    The output is rated for 0.5 pF to VSS and 1 MOhm to AGND. A larger capacitance slows the output pole in proportion. A resistance to AGND below 1 MOhm lowers the full scale, because it shunts R3 (57 kOhm at tt, 63 kOhm at slow) through R4. Keep the RFIN tap short, because every femtofarad of wiring on RFIN adds to the input capacitance that your LNA or driver sees.
