Design review
=============

This table carries the findings of the plan's design review (DR1 to DR12) and the cases raised later (DR13 onwards) into the project's own terms. Each row gives the case that fails, its severity, what the design does about it and the test or run that covers it. Where that test or run does not exist yet, the row says so and names the part that will bring it. The unmet items themselves are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - DR1
     - high
     - SG13G2 at 125 °C: the npn13G2's collector-to-substrate junction leaks 85 pA to 87 pA onto the sampling node, twelve times the leakage budget, and moves ΔVBE by −0.25 % to +0.28 % with the window placement and the reference.
     - The t1 window is centred in the t2 window so that leakage common to both branches cancels to first order. The ideal reference is taken from DC points with the substrate junction at zero bias. C_S is sized per kit.
     - Not built yet. The SG13G2 leakage testbench (``leak_bjt_pa``) and the SG13G2 discharge testbench at 125 °C, run once with the centred window and once with the t1 window at the start of t2, will cover it.
   * - DR2
     - high
     - SKY130 at 125 °C with ideal switches: ΔVBE reads +0.19 % to +0.23 % against m·VT·ln 32 for C_S from 2 pF to 8 pF. The CB currents come out in a ratio near 32.2 because the PNP's m changes with current (+0.13 %), and the base step couples through the emitter-base junction (+0.065 %).
     - The limit and its definition stay. The levers are the base cut-off sequence and the BJT's current density, and a capacitor ratio only in a form that survives chopping (see DR14). The row is declared out of reach only after an analysis and three recorded attempts.
     - Not built yet. The discharge testbench, run with ideal switches as a test deck at tt, ss, ff and sf at 125 °C, will record the floor here. A first study at tt, 125 °C (``study/cb_chop_ratio.sp``, ideal switches and an ideal three-level base drive, cut-off level 0.39 V, two PNPs a side) gave +0.224 % with a current ratio of 32.003, not 32.2. Of that, +0.18 % came from the base step to the cut-off level through the emitter junction (e1 rose 2.42 mV, e2 2.20 mV) and +0.04 % from the window ends, so the base cut-off sequence is the main lever.
   * - DR3
     - high
     - The pseudo-differential integrator has no common-mode loop, and the pair's mean voltage (0.73 V at −40 °C, 0.36 V at 125 °C) would put 150 mV to 190 mV of common-mode step on each half per sample.
     - ``cb_pair`` transfers the two sampling capacitors as one floating capacitor. Their bottom plates are joined on ``bot``, which the ``bot_gnd`` switch grounds while sampling and releases during the transfer, and the top plates reach ``out1`` and ``out2`` through the transfer T-switches. DR13 shows that this alone is not enough.
     - The topology is covered by ``tests/test_render.py``. The figure ``cm_drift_mv`` of the integrator testbench is not built yet and comes with the integrator netlist.
   * - DR4
     - high
     - A conversion testbench of 32 open-loop samples per bitstream state demands 2.3 V to 5.9 V of output against about ±0.7 V of swing, and μ taken as a ratio hides gain and settling loss.
     - The conversion testbench runs in closed loop with a behavioural second integrator and comparator, takes μ from the mean step of each state and prints the peak output and the absolute step gain.
     - Not built yet. The conversion testbench will print ``peak_out_mv`` and ``step_gain_error_pct`` beside ``error_c``, with a test that a clipped run fails.
   * - DR5
     - high
     - SKY130 at ss and fs, −40 °C, 1.2 V: a diode-connected pfet_01v8 at 160 nA needs 0.99 V to 1.13 V, so a Φ1 bias that stacks a PMOS diode on two NMOS saturation voltages needs 1.15 V to 1.29 V.
     - In Φ1 the PMOS gate is set from the bias mirror and the NMOS biases itself. No bias branch stacks more than one PMOS VSG and one NMOS VDSAT. Only nfet_01v8 and pfet_01v8 are used, and sf and fs are corners of the specification.
     - Not built yet. The integrator and supply testbenches at ss and fs, −40 °C, and the conversion testbench at −40 °C at every corner, come with the integrator netlist.
   * - DR6
     - medium
     - SKY130 with two base levels: the emitter waits at VDD with the base at VB, so each PNP conducts 48 nA to 1 µA at 27 °C (up to 2.3 µA in total, over the 2 µA limit) and 19 µA at 125 °C, and its base current pumps VB towards VDD.
     - Each base of ``cb_pair`` has three levels: a pfet to VDD (``base_vdd1_b``), an nfet to ground (``base_gnd1``) and a transmission gate to VB (``base_vb1``, ``base_vb1_b``). VB comes from ``vb_branch``, which is discharged for t1.
     - The three levels are covered by ``tests/test_render.py``. The supply testbench at 27 °C and the figure ``vb_drift_mv`` of the discharge testbench at 125 °C are not built yet.
   * - DR7
     - high
     - A base switch at minimum width adds R_on·(I_B1 − I_B2), which is 0.02 % to 0.035 % on SKY130 (22 kΩ to 53 kΩ would be needed to fail) and at most 0.05 % on SG13G2 (0.4 MΩ to 0.75 MΩ), so the planted fault cannot fail ``dvbe_error`` in a good design.
     - The design is not weakened. The fault is planted and run with the hand calculation beside it, and a miss stays in ``signoff/pending`` with these figures.
     - Not built yet. The fault ``base_switch_min_width`` comes with the discharge testbench, because the row it must fail is measured there. The base switch it patches (``switch.base_gnd`` in the sizing file, 2 µm by 0.15 µm) exists.
   * - DR8
     - medium
     - A T-switch collapsed to one device: a single nfet_01v8 leaks 15 pA at ff where about 60 pA would be needed, a pfet_01v8 with L of 0.5 µm or more leaks under 1 pA, and leakage common to both branches cancels with the centred t1 window. SG13G2's minimum lv NMOS leaks 0.18 nA to 1.25 nA and may bite.
     - The lengths of switches on held nodes are fixed in the sizing file (``leakage = true``, at least 0.5 µm, checked when the file is read). The fault collapses each T-switch on a C_S node into one device of the same W and L, and a miss stays listed.
     - Not built yet. The fault ``tswitch_single_device`` comes with the discharge testbench. The rule that every switch on a sampling node is a T-switch is covered by ``tests/test_render.py``, and the length rule by ``tests/test_sizing.py``.
   * - DR9
     - high
     - A best-corner fault that re-runs only ``render`` leaves the old sizing in the extraction, so ``cold_conversion`` still passes. Re-running the optimiser over 45 corner points a candidate does not fit CI, and Python's ``min`` over a list that holds NaN depends on the order.
     - The fault's build replays the patched reduction over a committed table of per-corner margins and then runs ``make netlists layout``. A failed corner counts as −∞.
     - Not built yet. The worst-case cost brings the fault ``best_corner_reduction`` on both kits and the reduction tests with unequal values in both orders, a NaN and a missing corner.
   * - DR10
     - high
     - The plan's CI was estimated at about 406 CPU-minutes against 120 on a 2-core machine.
     - Short testbench forms with a budget per group, 16 loop samples in the conversion testbench, 20 Monte Carlo samples at tt, ss and ff, and faults by replay.
     - ``.ci/run`` prints the time of each group, and each issue's closing note gives the measured CI time.
   * - DR11
     - medium
     - A marginal design can pass a 3σ row on 20 samples (a true 0.55 °C reads at or below 0.5 °C about a third of the time). signoff holds mean ± 3σ against both limits, so the mean counts.
     - 20 fixed-seed samples a corner at tt, ss and ff in CI, 60 a corner in the datasheet characterisation, and a margin kept by the optimiser.
     - Not built yet. The datasheet's Monte Carlo run with 60 samples a corner will name itself in the datasheet.
   * - DR12
     - low
     - 2 × 1024 samples take 131.1 ms, not 128 ms. The noise sensitivity is 0.57 °C/mV, not 1.1 °C/mV. The PNP's β is about 23 at tt and 11 at sf. The leakage sensitivity on t2 is I_L·t2/(2·m·C_S), and the t1 hold droop was missing.
     - The resolution is computed over 2 × 1024 samples and scaled by √(131.072/128). The budgets are corrected in the plan.
     - Not built yet. The resolution testbench and a hand-calculation test of the noise figure come with the equation models.
   * - DR13
     - high
     - SKY130 at −40 °C with the floating transfer: the joined bottom plates jump by about 0.17 V in Φ2, and their capacitance to substrate draws its charge through both integrator halves, as does the emitter junction on each top plate. Nothing removes that common-mode charge without a common-mode loop.
     - The first integrator must have a common-mode loop on C_INT, also with the floating transfer, and its output common mode must stay within the amplifier's range over 1024 samples at −40 °C and 125 °C in both bitstream states. The rule stands in the pending rows of the integrator netlist and testbench.
     - ``study/cb_common_mode.sp`` (ideal switches and amplifiers, C_S = 4 pF, C_INT = 12 pF, 16 samples) gave 0.290 mV of common-mode step on each output per sample with 40 fF (1 % of C_S) on ``bot``, as the hand calculation Cp·ΔV/(2·C_INT) gives, and 0.292 mV with 20 fF on each top plate instead. That is about 19 mV after 64 samples and 0.30 V after 1024 for one pair, a sixth of the 1.8 mV per sample first estimated, but still enough to saturate the integrator within a conversion half. The extracted ``cb_pair`` (``signoff extract``) has 113.5 fF from ``bot`` to ``vss``, 2.8 % of C_S, so the real drift is larger than in the 1 % case. The integrator testbench over 1024 samples is not built yet.
   * - DR14
     - high
     - SKY130 at 125 °C: a fixed C_S2/C_S1 of about 1.0045 lowers the ΔVBE error in one chop state, but chopping swaps t1 and t2 inside the pair, so in the other state the larger capacitor has t1 and the error grows. A discharge testbench that runs one chop state can pass while the chopped average gains nothing.
     - ``cb_pair`` keeps both sampling capacitors equal: the sizing file holds one unit count for the pair, and the common-centroid check refuses unequal sides. A capacitor correction, if one is used, must follow the t2 role (switched with the chop state). The discharge testbench must run both chop states and report the worse error.
     - ``study/cb_chop_ratio.sp`` (tt, 125 °C, ideal switches) gave +0.224 % in both chop states with equal capacitors, and +0.103 % and +0.345 % with C_S2/C_S1 = 1.0045, against a hand estimate of ±0.13 % from ln(1.0045)/ln 32. The discharge testbench with both chop states is not built yet.
   * - DR15
     - medium
     - SKY130 without clock boosters: the emitter switch of ``vb_branch`` has both ends near VBE, where neither an nfet_01v8 with its gate at 1.2 V nor a pfet_01v8 with its gate at ground conducts well below 27 °C. VB then stops above the PNP's VBE at the end of the t1 window.
     - The emitter switch is a transmission gate of 2 µm by 0.15 µm, the shortest length, which its mid-rail ends allow. VB above VBE1 still cuts the PNPs off, but the base step and the reverse bias grow with it. Clock boosters (next release), a low-threshold switch or base switching of the auxiliary branch would remove the gap.
     - ``study/vb_tracking.sp`` (tt, the rendered ``vb_branch``) gave VB 121.6 mV above the PNP's VBE at −40 °C, 105.7 mV at 27 °C and 1.5 mV at 125 °C. A transmission gate of 1 µm by 0.5 µm left about 0.3 V at −40 °C. The discharge testbench's ``vb_drift_mv`` and the cold conversion will show the effect on the figures.
   * - DR16
     - high
     - The first layout of ``cb_pair`` took each top-row unit's top plate down to its bus in met5 over a unit of the other side, which put 39.1 fF between e1 and e2. When side 1 discharges while side 2 is still discharging, that capacitance kicks e2.
     - The capacitor array was redrawn with the top plates wired in met4 between the units, e1 and e2 fed from opposite sides, and ``bot`` shields in every gap and between the e1 and e2 verticals. The two sides are drawn as rotated copies. The PNPs moved from a cross-quad to one active row (ABBA with a dummy ring), so that side 1 leaves the row upwards and side 2 downwards and no wire of one side crosses the other. The extracted e1-e2 capacitance is now 0.065 fF, the base-to-other-emitter terms 0.072 fF and 0.042 fF, and every shared control net couples equally to both sides.
     - ``study/run_sample.sh`` on the schematic and on the netlist of ``signoff extract`` (one sample at tt, 125 °C, t1 centred in t2) gave ΔVBE of 122.904 mV and 126.712 mV with the first layout, 123.256 mV after the capacitor array was redrawn and 123.151 mV with the present one. Most of the remaining +0.25 mV (+0.20 %) goes with the 243 fF of wiring from each sampling node to ``bot``, which is equal on both sides and so moves both currents rather than their ratio. The discharge testbench will judge it against m·VT·ln 32 at the measured I1.
