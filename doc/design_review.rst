Design review
=============

The architecture plan was reviewed before any circuit was designed. In the first round the specification, the plan and the locked limits were read three times, each time for one kind of failure (normal operation, limits and mode changes, and the budgets), and the budgets were recomputed by arithmetic. That round found R1 to R9. A second reading of the plan against the specification found S1 to S5. Neither round simulated a circuit. For R1 the one-node rectifier equation (a sinusoidal current into CN in parallel with a weak-inversion class-AB pair) was integrated numerically.

After the first circuit the plan was revised for a complementary current-reuse transconductor, 4:1 mirrors and a bias that tracks the signal current. The revised plan, the first circuit's netlists and the limits were read again, and concrete cases were worked by arithmetic, with the pair law and the five-point fit evaluated numerically. That round found C1 to C5.

After the drawn core, the plan was revised for the rectifier node, the pair's bias chain, the supply and a hand-placed layout, and read once more against the netlists, the limits and the pending list. Cases were worked by arithmetic and the floor of D1 was compared with the rectifier_path figures of the budget view. That round found D1 to D5. After the third circuit the plan was revised again from runs of its budget view with the wiring removed and halved and with less pair current, and read against the netlists, these notes, the budget view's figures and the gm/ID sweeps. Cases were worked by arithmetic, and the servo's crossover was checked against the design notes. That round found E1 to E5. The plan carries the fixes for every finding, and no requirement was eased. The working that a finding rests on is given in its row below: each failing case names the figures it was computed from.

Simulated figures below come from the runs named in the README. If you change the architecture, the change must be reviewed in the same way before it is built.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Counted device by device, CN (cascode and load drains on Y, the plates of C2, the pair and wires) is 25 to 35 fF rather than 10 fF. The one-node equation then gives 1.5 to 3 dB of conformance error and 1 to 2.5 dB of flatness error at 27 C.
     - high
     - An inverting amplifier from X drives the AC-coupled gates of the pair (gain magnitude 2.5 or more at 2.8 GHz, 80 uA or less), so CN acts as CN/(1 + A). The load and cascode gates carry 1 pF bypass capacitors, because in simulation the Cgd of the PMOS load fed Y back into its own gate and appeared as a 3.5 kOhm loss at Y.
     - Rows ``conformance_*`` and ``flatness_*`` of ``conformance_low`` and ``conformance_high``, and ``benches/rectifier_path.sp``, which prints CN at X, the amplifier gain at 2.8 GHz and the delivered fraction on the extracted core (figures in ``doc/design_notes.rst``). On the extracted core conformance is 4.7 to 5.0 dB and flatness 0.9 to 1.6 dB, so these rows are pending.
   * - R2
     - At ss, 1.08 V and -40 C with the top amplitude, Rs drops 0.23 V at the 420 uA peak while Y dips with X. The stack needs 1.12 to 1.22 V from a 1.08 V rail, so M1 and M2 enter triode every cycle and the top of each range compresses.
     - high
     - First a PMOS current-source load with a servo on Y, now the complementary half of C1. Headroom is budgeted at the signal peak.
     - The conformance benches print the smallest VDS of both stacks at the top amplitude at every corner (finding C1 replaces this fix).
   * - R3
     - A pair inside the capacitance budget carries the 180 uA peak in strong inversion with about 0.4 V of overdrive, so X and Y would swing about 0.45 V and leave every window.
     - high
     - The X amplifier moves the swing to the gates of the pair, and the pair is sized with that gate swing budgeted.
     - ``benches/rectifier_path.sp``, and ``x_dc_mv`` and ``y_swing_mv`` from the conformance benches.
   * - R4
     - An Iq source, M10, M11 and an Iq sink in series set the current but not the level. A 3% mismatch between source and sink moves X by about 0.1 V of a 0.17 V window, differently for each seed.
     - high
     - The chain is tied to ground. The gate and drain of M11 are at VSS, M10 sits on M11, and the Iq source of coord_bias (VREF over an rppd resistor, 3 uA at tt) feeds them, so the DC level of X is VSG8 at Iq.
     - The offset bench prints ``x_dc_mv`` for each of its 30 seeds.
   * - R5
     - The NMOS bottom-plate switch must be on in the high range. Driven through one inverter, it swaps the ranges (-6 dB in the low range, M1 cut off in the high range).
     - high
     - Two inverters drive the switch gate, so the switch is on in the high range.
     - Rows ``fullscale_low_typical`` and ``fullscale_high_typical``.
   * - R6
     - A loop that never starts, or a start-up device that stays on, still gives a steady current and a short settle time. On the 100 us ramp, DIBL can also hold the reference 6 to 10% off for reasons unrelated to start-up.
     - medium
     - The startup bench prints ``settle_us`` only when the final state of the ramp matches a forced start within 2% and the start-up device carries under 1% of the reference. The beta multiplier uses L of 2 um.
     - Row ``bias_startup``, and the planted fault ``tests/faults/no_startup.patch``, which removes the start-up device and must fail ``spec:bias_startup``. Leakage alone starts the loop from either ramp, so the startup bench also holds one copy at zero current until the ramp ends, and the fault fails the row at tt and slow (design notes, Start-up fault hidden by leakage).
   * - R7
     - With M1 at 240 uA the gate carries about 23 fF, which makes the low-range gate node about 38 fF and the high-range Cin about 78 fF at cap wcs, against 80 fF.
     - medium
     - M1 runs at 200 uA. The gate node is held to 36 fF or less all-in, because Cin(high) is 1.875 times the low-range gate node times the MIM factor.
     - Rows ``cin_low`` and ``cin_high`` at every corner. On the extracted core they give 53.1 fF and 78.7 fF at slow.
   * - R8
     - R3 set for an ideal 2/pi ignores the rectifier efficiency (about 0.93) and the 1 MOhm load, which puts full scale at 0.366 V (-0.78 dB).
     - medium
     - R3 is set from the simulated output instead of an ideal 2/pi.
     - Rows ``fullscale_low_typical`` and ``fullscale_high_typical``.
   * - R9
     - About 215 carrier transients of 15,000 steps take about 45 minutes on 8 cores, most of it on the extracted core.
     - medium
     - One conformance bench per range gives conformance, flatness, full scale and supply from one set of runs. The offset bench runs without a carrier.
     - The README records the run time of each bench.
   * - S1
     - No configuration requires DRC, LVS or extraction of the drawn core, so a swapped mirror or 15 fF of extra wire on X and Y would pass every row.
     - high
     - A configuration of kind analog for coord_core with its layout, DRC, LVS and extraction, judging conformance, flatness and input capacitance on the extracted netlist.
     - signoff/coord_core.toml holds coord_core's DRC, LVS and extraction with the rows ``core_cin_high``, ``tie_distance`` and ``wide_line_space``, and signoff/coord.toml simulates the extracted core in every whole-detector bench. The planted fault tests/faults/no_well_tie.patch must fail LVS.
   * - S2
     - At fast, 85 C and zero load the follower collapses, because the shunt gate sits on the drain of the follower. AGND can then be 100 mV off VREF while every row passes.
     - high
     - A level shift between the follower drain and the shunt gate in coord_agnd. Rows ``agnd_tracking_low`` and ``agnd_tracking_high`` hold ``agnd_error_mv``, the worst abs(AGND - VREF) at zero and full-scale input, to 30 mV at every corner.
     - The conformance benches print ``agnd_error_mv``. Fixed, with 10.3 mV at slow on the extracted core.
   * - S3
     - Settling is tested only from half to full scale, where the mirrors are fastest. Between 20 and 40 mV each mirror pole (gm/C) adds about 25 ns, and settling reaches about 120 ns against 100 ns.
     - medium
     - The settling bench also steps 20 to 40 mV in the low range and 40 to 80 mV in the high range, up and down, and reports the longest time.
     - ``benches/settling.py`` (row ``settling``), built.
   * - S4
     - Transconductor headroom is worst hot at 1.08 V, because the constant-gm bias current rises with temperature while PMOS mobility falls. No corner covers 85 C at 1.08 V.
     - medium
     - The stack is budgeted at 85 C and 1.08 V, and the crossings are run (fast and hot at low supply, and slow and cold).
     - ``make crossings`` runs each block's shortest bench and conformance_low at slow and cold, fast and hot at 1.08 V, slow and hot at 1.08 V, and passives against transistors. The design notes keep the table.
   * - S5
     - Neither the Y servo nor the X amplifier loop has a stability check. The servo loop has two low poles, and its phase margin is estimated at about 22 degrees.
     - medium
     - Loop-gain benches for both loops at zero-input and peak-current bias at every corner, held to 45 degrees, with compensation where needed. The servo uses a trim device of low gm and a 2.4 pF dominant pole, so its crossing sits below the Y pole.
     - Rows ``servo_loop_phase_margin`` and ``xamp_loop_phase_margin`` at every corner. The servo now uses a Miller capacitor (finding C2).
   * - C1
     - Each stack holds its Rs drop at I0 + ip, not at I0. With the constant-gm bias at 85 C and 0.28 V of Y swing, the stacks need 1.22 V at 1.08 V and 85 C, and 1.10 V at the slow corner.
     - high
     - The stacks are budgeted at Rs (I0 + ip) at 85 C, Y's reference sits at 0.52 of VDD for equal margin, and M1n's current follows 1/Rs rather than the reference.
     - The conformance benches print ``vds_m1n_min_mv``, ``vds_m2n_min_mv``, ``vsd_m2p_min_mv``, ``vsd_m1p_min_mv`` and ``y_swing_mv`` at every corner, and ``make crossings`` runs conformance_low at 1.08 V and 85 C (slow_hot_low and fast_hot_low). Still open: on the compact extracted core M1n and M1p keep 71 and 63 mV at slow, Y swings 204 to 221 mV peak to peak, and the project row ``gm_compression`` (rectifier_path) reads -0.46, -0.90 and -0.35 dB at tt, slow and fast against 0.3 dB (E1).
   * - C2
     - Y sees only two cascoded drains and C2, so its pole is near 3 MHz. A servo driving M1p directly crosses near 18 MHz with about 9 degrees.
     - high
     - A 0.5 pF Miller capacitor from Y to the servo output splits the poles, and Rgp's pole sits above the crossover.
     - Row ``servo_loop_phase_margin`` (bench servo_loop, zero-input and peak-current bias, C2 into the real rectifier, Rgp and Cgp in place) at every corner. The settling bench prints ``y_min_mv`` and ``y_max_mv``.
   * - C3
     - With equal drive on both gates the rectified current is the mean of sqrt(i^2 + 4 Iq^2) minus 2 Iq, so Iq of 5 uA gives an efficiency ratio of 0.50 and 0.85 dB from the law alone.
     - high
     - Iq of about 3 uA at tt from VREF over an rppd resistor, so that it follows 1/Rs, and the dead zone brought down first with a current-reuse X amplifier.
     - Bench rectifier_path at every corner, and the Iq sweep of rectifier_inject from 2 to 6 uA at tt and fast, recorded in the design notes.
   * - C4
     - A short-channel reference would vary by about 36% sigma and move the zero-input output by about 15 mV sigma through Iq.
     - high
     - The beta multiplier stays long (10/2 um), Iq comes from VREF over 300 kOhm, M10 and M11 are four times the pair's area, and M1n's gate comes from a separate short loop.
     - Row ``offset`` with 30 seeds. The offset bench prints ``iref_ua`` and ``im6_ua`` for each seed.
   * - C5
     - M1p at M1n's gm/ID adds about 36 fF to the gate node through Cgp, so cin_high reaches about 82 fF at cap wcs with a 0.62 ratio.
     - medium
     - Cp is removed, and Cs and Csw are trimmed on the extracted gate node (90 fF and 209 fF), which lowers the low-range ratio to about 0.49.
     - Rows ``cin_low`` and ``cin_high`` at every corner on the extracted core, with M1p at 40 um, and row ``core_cin_high`` of signoff/coord_core.toml.
   * - D1
     - The pair's Cgs and the amplifier's Cgd see the whole gate swing, (1 + A) times that of X, so they leave a floor in CN/(1 + A) that no gain removes. With the budgeted 12 fF on Y and X alone adding 3.4 fF at A = 2.5, 5 fF needs A near 7, about 250 uA in the amplifier, which the supply cannot give.
     - high
     - CN/(1 + A) is split into the floor, the grounded part divided by 1 + A, and the coupling from X to the amplifier's output and the pair gates, which counts (1 + A) times. CN is cut at its source before current is spent on gain, and the band tilt gets its own lever.
     - Bench rectifier_floor in the budget view (``signoff sim budget/coord_budget.toml rectifier_floor --corner C``) runs the amplifier at its own bias and at half as much again with the same widths, at tt, slow and fast, and reads the floor as the intercept of CN/(1 + A) against 1/(1 + A). The intercept is -2.0 to -2.8 fF and the grounded part 57 to 59 fF, so the floor is no limit and 5 fF needs a gain near 11. ``make budget`` prints rectifier_path at the three corners. The figures and each lever's attempt are in ``doc/design_notes.rst`` (Budget view).
   * - D2
     - The chain sets the pair's gate levels, so the Iq source sees VDD minus VGS7 + VSG8 at the pair's own current whatever the chain's ratio. That sum is 1.065 V at 1.08 V and -40 C, so the source has no room and the pair carries 2.4 uA at slow against 7.7 uA at tt.
     - high
     - VGS7 + VSG8 at the pair's target current must be at most 0.98 V at slow and at slow and cold, reached through the pair's devices and wells, and the chain-ratio and split-chain levers are dropped.
     - Bench ``pair_bias`` prints VGS7 + VSG8, the Iq source's headroom and the pair current, and the project row ``iq_source_headroom`` in signoff/coord.toml holds the headroom to 100 mV at every corner on the extracted core. ``make crossings`` runs it at the five crossings. With M8 and M11 in their own wells and M7 at 7/0.35 um the headroom is 109 mV or more everywhere and the pair current 5.1 to 9.6 uA against 7.5 uA at tt.
   * - D3
     - M1n's source carries about 0.6 of the gate signal, 7 mV at the bottom of the low range against about 50 mV of drive that the pair needs there, and a summing capacitor near 50 fF cuts the amplifier's share at the pair gates from about 0.81 to 0.45.
     - medium
     - Feedforward from the transconductor's source is at most one attempt, counted with the gain that its summing network costs at the pair gates.
     - One attempt in the budget view (50 fF from M1n's source to each pair gate), with conformance_low and rectifier_path at tt and slow. The gain from X to the gates fell from 2.00 to 0.56 and conformance rose to 4.2 dB, so it was dropped (design notes).
   * - D4
     - Joining Y and X would pull Y to VSG8 (0.3 to 0.4 V at fast and hot), below the 0.515 V that the NMOS stack needs at 1.08 V and 85 C.
     - medium
     - C2 stays between Y and X.
     - None needed while C2 stays. The conformance benches print the smallest VDS of M1n and M2n, and the crossings run them at fast_hot_low.
   * - D5
     - Moving R3 to the budget view's value (about 17 kOhm) on the one-row core would drop full scale from 0.395 V to about 0.12 V, and today's Cs and Csw on the lighter gate node would put the ranges about 7 dB apart.
     - high
     - The committed R3, Cs and Csw stay trimmed on the drawn core, and the budget view carries its own trim in ``budget/overlay.toml``.
     - Rows ``fullscale_low_typical``, ``fullscale_high_typical`` and ``range_step`` on the extracted core in ``signoff run signoff/coord.toml``, and the cin bench of ``make budget-rows``, which prints the budget view's own range ratio.
   * - E1
     - At 1.08 V and 85 C, at the peak of the top amplitude, M2n (6/0.13 um) and M2p (8/0.13 um) carry I0 + ip, about 343 uA, with saturation voltages near 0.19 and 0.28 V from the gm/ID sweeps rather than the table's 0.12 V. The stacks then need about 1.26 V, and a row of 100 mV of VDS passes a cascode in triode.
     - high
     - Each stack device is budgeted at its own saturation voltage (the model's vdss) at I0 + ip with 50 mV above it, and the table closes by sizing (cascode width against Y's capacitance, Rs, the peak current, I0 at 85 C) before the cascode biases place the margin.
     - The conformance benches print VDS and vdss of M1n, M2n, M1p and M2p over the top cycle at every corner, and ``make crossings`` runs them at slow_hot_low and fast_hot_low. The project row ``gm_compression`` holds the transconductor's current at 200 mV within 0.3 dB of ten times that at 20 mV at every corner. Open (C1).
   * - E2
     - Y's swing is about 2 sqrt((dVGS / \|1 + A\|)^2 + (Ip / (omega C2))^2). With dVGS of 0.24 to 0.31 V from 3.75 to 150 uA and \|1 + A\| of 2.74 that is 183 to 214 mV peak to peak, as measured, and 150 mV would need \|1 + A\| of 3.5 to 4, nearly all of the current that the supply leaves.
     - high
     - Y is budgeted at 0.2 V peak to peak plus its excursion through the 6 dB steps, and closed together with E1.
     - rectifier_path prints X's and Y's swing at every amplitude and ``loop_factor_2g4`` (the magnitude of 1 + A at 2.4 GHz, zero input), the conformance benches print ``y_swing_mv`` at the top, and the settling bench prints Y's excursion, at every corner and at the crossings, beside the supply rows. Y swings 204 to 221 mV at the top on the compact extracted core. Open.
   * - E3
     - A resistive load on the amplifier at the same transconductance lowers the gain at 2.4 GHz from 2.56 to 1.66 and \|1 + A\| from 2.74 to 2.51 (-0.77 dB) where conformance is judged, cuts the quadrature part that gives X its negative capacitance, and raises X's and Y's swing by about 9%.
     - high
     - A resistive load is judged at 2.4 GHz as well as at the band edges, and taken only with the transconductance that holds \|1 + A\| at 2.4 GHz or with its pole above the band. xamp_gain stays.
     - rectifier_path prints the amplifier's gain and phase at 2.0, 2.4 and 2.8 GHz (``amp_gain_2g0`` to ``amp_phase_deg``), the gates' gain and phase against X at each amplitude, the bottom efficiency and the swings, and conformance and flatness run in both ranges at every corner with the supply rows. No resistive load is in the design; its budget-view trial is recorded in the design notes.
   * - E4
     - The compression grows toward slow (0.21, 0.38 and 0.94 dB at fast, tt and slow) and the expansion toward fast, so no one bias serves both, and cancelling a 2 dB spread of the delivered fraction would break the 0.3 dB compression row six times over.
     - medium
     - A compression designed to cancel the expansion is not used.
     - The project row ``gm_compression`` at every corner, and ``make crossings``.
   * - E5
     - The servo crosses at 2 to 4 MHz with a first-stage transconductance near 6 to 13 uS. A resistor of 20 to 50 kOhm in series with its Miller capacitor puts a zero at 6 to 16 MHz beside Rgp's pole at 5.3 MHz and flattens the loop gain, and at the carrier it loads Y with about 5% of X's conductance.
     - medium
     - The servo is described as the Miller loop that it is, and a series resistor is bounded to about 9 to 24 kOhm, with Y's step excursion in the headroom table.
     - Row ``servo_loop_phase_margin`` at zero-input and peak bias at every corner, and servo_loop in ``make crossings``, with the resistor in place when it is tried. The settling bench prints Y's excursion. rectifier_path prints the delivered fraction at the bottom with and without it. No series resistor is in the design. Its budget-view trial at 15 kOhm kept the servo at 90 degrees or more (schematic) and gained 0.02 to 0.05 dB of conformance (design notes, conformance attempt 9).

   * - F1
     - Slow and fast pair 1.08 V with -40 C and 1.32 V with 85 C, so supply and temperature partly cancel. Elsewhere they add, to 3.7 dB of spread.
     - high
     - Spread and full scale held at ten crossings.
     - signoff/coord_spread.toml, open.

State of the coverage
---------------------

Every finding has its covering run, and all the rows named above ran in the sign-off named in the README, on the extracted core, except the series resistor of E5 and the resistive load of E3, which are not in the design. D1 to D3 were also run in the budget view (``make budget``, ``make budget-rows`` and rectifier_floor), whose figures are in the design notes. The crossing runs of S4, C1 and D2 were made with ``make crossings`` and are tabled in the design notes.

These rows stand in ``signoff/pending``. They are still run and printed, and no release is cut while any of them remains.

* Rows ``conformance_*`` and ``flatness_*`` (R1, C3, D1, E3): on the compact extracted core conformance is 1.98, 0.99 and 2.43 dB at tt, slow and fast in the low range and flatness up to 2.22 dB. The loss at the bottom is the shunt of the node capacitances on Y and X against the pair's impedance at the carrier (design notes, Block figures).
* Row ``gm_compression`` (C1, E1, E4): -0.90 dB at slow.
* The wiring rows of signoff/coord_core.toml (D1): gate, Y, X, the amplifier's nodes and the transconductor's inner nodes are 0.65 to 3.1 fF over their budgets after three recorded attempts.

A row must be removed from ``signoff/pending`` once nothing fails under it.
