Coord datasheet
===============

Coord is a current-mode RF amplitude detector for built-in self-test and gain calibration in a 2.4 GHz transceiver on IHP SG13G2. You place it next to an LNA output or a PA driver, tap the carrier into RFIN, and read a DC voltage on DCOUT against AGND that rises with the carrier's peak amplitude. The RANGE pin selects one of two ranges, 20 to 200 mV and 40 to 400 mV peak, and the output reaches about 0.4 V above AGND at the top of either. Coord runs from one 1.2 V rail and uses sg13_lv MOS devices, rppd and rhigh resistors and cap_cmim capacitors only.

The carrier is rectified in current mode. A capacitive divider sets the gate amplitude of a complementary, degenerated and cascoded transconductor, whose current drives a class-AB pair in weak inversion through C2. A local inverting amplifier drives the pair's AC-coupled gates, so that the pair's source node X moves little. One half-cycle is mirrored straight into node A and the other through a second mirror, both at 4:1, and R3 turns the sum into a voltage above AGND. R4 and C3 with your next stage form the output low-pass.

This release meets settling, offset, spread, full scale, supply and input capacitance at tt, slow and fast in the clean-clone CI run of 2026-12-26, 05:07 to 06:18 UTC. Spread and full scale miss at the other crossings of the supply and temperature ends: at 1.08 V and 85 C the output at 200 mV is up to 2.8 dB below typical in the low range and 3.7 dB in the high range, and at 1.32 V and -40 C up to 1.7 and 2.1 dB above it, against 1.5 dB (Open rows). It does not meet conformance at tt and fast (2.0 and 2.4 dB against 1 dB) or flatness (up to 2.2 dB): the bottom of each range stands above the straight line through the five test amplitudes, so calibrate against a table of levels. The section on electrical characteristics lists every row with its figure, and the section on open rows says why each misses.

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

The table comes from ``signoff run signoff/coord.toml`` in the clean-clone CI run of 2026-12-26, 05:07 to 06:18 UTC, and is written from that run by ``make datasheet-curves``. Every row was run at three corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs resistors and capacitors) and fast (ff, 1.32 V, 85 C, bcs resistors and capacitors). Rows that the specification gives at tt alone show that corner only, and the offset row is the sigma of 30 fixed-seed mismatch samples at tt. Each figure is the worst at its corner. The whole-detector rows simulate the extracted core with the bias generator and the ground buffer as schematics. The loop rows simulate the block's schematic with the extracted wire loads added, and the model rows compare the behavioural model with the extracted core. The sign-off labels these figures "schematic" because coord_bias and coord_agnd are not drawn.

.. include:: characteristics.rst

Three rows cover less than their names suggest. The settling row steps between half and full scale and between the bottom of each range and twice the bottom, up and down. A 6 dB step in the middle of a range settles more slowly at slow, within the 100 ns limit: 80.8 ns for the step up from 50 to 100 mV in the low range and from 100 to 200 mV in the high range, and 39.6 ns for the steps down (``make settling-middle``, extracted core, 2026-12-25 from 23:41 to 23:58 UTC). The bias start-up row covers the beta multiplier's reference current and the gm Rs loop of M1n. Iq and the X amplifier's bias, which the OTA over the Iq resistor sets, can take longer (Power-up, under Application notes). The model's agreement is taken at a 10 ps maximum step in both the model and the extracted core, and the model's levels rise with a finer step.

The drawn core's own configuration (``signoff run signoff/coord_core.toml``, in the same CI run) holds the input capacitance of the high range on the extracted core alone, 78.3 fF at slow against 80 fF, and the core is clean in the kit's KLayout DRC and in LVS.

Open rows
---------

Each open row is listed in signoff/pending with its cause, and doc/design_notes.rst records the attempts on it. The figures below come from the sign-off run named above.

- Conformance (2.0 dB at tt and 2.4 dB at fast in the low range, met at slow) and the stretch row at 10 mV (up to 5.5 dB). At 20 mV the pair rectifies about a fifth of the current that reaches X, against four fifths at 200 mV. At low signal the pair's impedance at the carrier is high (1.1 to 1.2 kOhm at X), so the capacitance on Y keeps about 30% of the transconductor's current and the capacitance on X a third of the rest. At 200 mV the pair takes more than 0.9 of it. These shares come from rectifier_path on the extracted core at tt, slow and fast (2026-12-25, 08:38 UTC, design notes). The bottom of each range therefore sits above the line.
- Flatness (up to 2.2 dB at slow), for the same reason, since the amplifier's gain falls as 1/f over the band.
- Spread and full scale at the crossings of the supply and temperature ends that are not the slow and fast corners (``signoff run signoff/coord_spread.toml``, same CI run, extracted core, passives following the process). The output at 200 mV against typical, and full scale against 0.4 V (200 mV in the low range, 400 mV in the high range), in dB:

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

  The output falls with the supply and with temperature. The slow corner pairs the low supply with cold and the fast corner the high supply with hot, so the two partly cancel there and add at 1.08 V with 85 C and at 1.32 V with -40 C. The supply dependence is spread over the mirrors, the X amplifier and the PMOS half, and the temperature dependence is the pair's and the amplifier's transconductance, whose currents come from VREF over an rppd. Three recorded trials at these causes gain at most 0.6 dB (design notes, Spread at the crossings).
- Transconductor compression (project row gm_compression, -0.90 dB at slow against 0.3 dB). At the peak of 200 mV the stack devices sit below the model's saturation voltage, and sizing that closes the row costs about 1 dB of conformance, so the drawn core keeps its sizes.

Typical curves
--------------

The transfer curve of the extracted core at tt (``make typical``):

.. image:: transfer.png

The supply current and the settling steps come from the conformance and settling benches of the same sign-off run (``make datasheet-curves``). The supply grows by about 90 uA from the bottom of a range to full scale at tt (349 to 438 uA in the low range), most of it the rectified current through the mirrors.

.. image:: supply_current.png

.. image:: settling_step.png

The fine sweeps run on the behavioural model, whose parameters come from block runs of the extracted core at each corner (``make model-fits``, on the present circuit). The amplitude sweep (``make sweep-amplitude``) runs 5 to 500 mV in 1 dB steps in both ranges at 2.0, 2.4 and 2.8 GHz at the three corners. It gives the transfer curve, the conformance error against the least-squares line of the five test amplitudes, and the output at the band edges against that at 2.4 GHz.

.. image:: model_transfer.png

.. image:: model_conformance.png

.. image:: model_frequency.png

The temperature sweep (``make sweep-temperature``) runs -40 to 85 C in 5 C steps at the five test amplitudes of each range, with each corner's process and supply. Its parameters are fitted at -40, 27 and 85 C and taken between those by quadratic interpolation.

.. image:: model_temperature.png

.. include:: sweep_results.rst

Layout
------

The signal path (divider, transconductor, rectifier, I-to-V resistor and filter) is drawn by hand as coord_core (``make layout``). The signal runs left to right: Cs and Csw, the Cgp pair, the two transconductor halves with their cascode drains meeting at Y, the C2 pair, then the rectifier's input couplers, one column with the amplifier, the pair and its bias chain, and the pair couplers. The servo, the cascode bias and the range buffer stand above, the mirrors and the output filter at the right. Every MIM plate lies over bare field, the mirrors are in common centroid, and Rs and R3 are rppd segments of one width. The core covers 12,905 um2, and the extracted wiring is 7.4 fF on the gate, 6.7 fF on Y, 7.9 fF on X and 2.6 to 5.4 fF on the amplifier's nodes, with X coupled to the amplifier's output and to the pair gates by 0.23 fF at most (layout_rules bench). The bias generator and the ground buffer are not drawn in this release.

.. image:: coord_core_layout.png

Behavioural model
-----------------

model/coord.va is a Verilog-A model of the whole detector with the ports of the top cell (vdd, vss, rfin, range, vref, agnd, dcout). It is continuous-time only. It runs where RFIN carries the carrier from t = 0 under ngspice's default integration (trapezoidal, reltol 1e-3), which is how the model bench and the fine sweeps run it. It can fail to run while RFIN carries no carrier, at zero input or before a carrier that switches on after a zero start, so start your transients with the carrier present. It finds the carrier's peak amplitude and frequency from the mean squares of RFIN and of its slope, each through two 1 ns low-pass stages. It then applies, in order, the divider ratio of the selected range, the transconductance with its compression and the expansion of the share of the current that reaches X, that share, the rectifier efficiency against that current, and the 4:1 mirrors. The result, with the zero-input current, drives node A into R3, R4, the capacitance at A and C3, so your own load sets the output pole as on silicon. The input capacitance of each range and the supply current at zero and full-scale input are parameters too. Between the three fitted frequencies every parameter is taken on a quadratic in frequency, and outside 2.0 to 2.8 GHz the band edge's values hold.

Compile it with ``make model`` (OpenVAF, into build/model/coord.osdi), and load it in ngspice with ``pre_osdi`` inside the deck's ``.control`` block or with ``osdi`` in .spiceinit. An instance starts with N:

::

    ncoord vdd 0 rfin range vref agnd dcout coord_tt
    .model coord_tt coord ratio_low_2g4=0.478 ...

The model bench (``signoff sim signoff/coord.toml model --corner tt``) fits every parameter at the corner it runs at and prints it, and leaves the set in parameters.json of its run folder. It runs the divider's AC ratio, the transconductor's current against gate amplitude, the rectifier with a current injected into Y at six amplitudes at 2.4 GHz and two at 2.0 and 2.8 GHz, and the output impedance at A with the next stage. Then it runs the model and the extracted core at the five test amplitudes of each range, both at a 10 ps maximum step, and prints the worst difference (row model_agreement). The model's levels rise with a finer step, so the agreement holds at that step. The parameters of the sign-off run:

.. include:: model_parameters.rst

The efficiency law follows about the square of the current over the fitted currents (the injection runs of 10 to 160 uA into Y) and goes on at its end slopes outside them, so the model's figures below 20 mV and above the top of a range are extrapolations. The transconductor's law is fitted to the current that reaches X up to 250 mV at RFIN: the share of the current that reaches X rises by about 2 dB over a range, which vexpand carries, and vknee its compression above the top of a range. The capacitance at A and C3 share one pole and the fit cannot tell them apart, so their sum is the figure to use. The model's step response is that single pole, while the extracted core starts more slowly and ends faster, so use the model for levels and the extracted core for settling. The model has no noise, no harmonics at RFIN, and no dependence on VDD or temperature beyond the corner it was fitted at.

Application notes
-----------------

Choosing the range
    Select the range whose top is just above the largest amplitude you expect, because the output is steepest near the top of a range. The ranges are 2:1 apart in divider ratio (row range_step), so a calibration taken in one range carries into the other with a 6 dB step in amplitude. Change RANGE only between measurements, and allow the settling time after a change.

Reading DCOUT against AGND
    Read DCOUT differentially against AGND, never against VSS, because AGND carries the R3 current and follows VREF. At zero input DCOUT sits about 43 mV above AGND at tt (28 mV at slow, 54 mV at fast, conformance benches of the CI run of 2026-12-26, 05:07 UTC), and the zero-input level moves with mismatch by about 1.8 mV sigma (offset row), so take a zero-input reading for each part when you calibrate. After a step of the carrier from zero to full scale, AGND itself moves for about 100 ns at slow while the ground buffer takes up the R3 current (22 uA at full scale), so wait that long after such a step, or after switching the carrier on, before you read.

Supply and temperature
    The output at a given amplitude moves with the supply and the temperature together, by up to 3.7 dB from typical at the crossings of 1.08 to 1.32 V with -40 to 85 C (Open rows). Where a reading must hold to better than that, take the calibration reading against a known carrier at the supply and temperature of use.

Power-up
    At slow, after a supply ramp of 1 us or faster, Iq and the X amplifier's bias, which the OTA over the Iq resistor sets, take longer than 5 us to settle, so take the first reading only after the zero-input level has settled. The bias start-up row covers the reference current alone.

Loading
    The output is rated for 0.5 pF to VSS and 1 MOhm to AGND. A larger capacitance slows the output pole in proportion. A resistance to AGND below 1 MOhm lowers the full scale, because it shunts R3 (about 18 kOhm) through R4. Keep the RFIN tap short, because every femtofarad of wiring on RFIN adds to the input capacitance that your LNA or driver sees.
