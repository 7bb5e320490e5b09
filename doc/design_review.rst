Design review
=============

This table carries the findings of the plan's design review (DR1 to DR12) and the cases raised later (DR13 onwards) into the project's own terms. Each row gives the case that fails, its severity, what the design does about it and the test or run that covers it. Where that test or run does not exist yet, the row says so and names the part that will bring it. The unmet items themselves are listed in ``signoff/pending``. Figures of the discharge testbench come from its converged settings (DR36) unless the row says that they were made at the earlier settings (a 20 ns step everywhere, reltol 1e-5, abstol 1e-14), which read the held error 0.08 % to 0.17 % low. Those figures were not re-run.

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
     - Leakage testbench (``signoff sim study/leakage_sg13g2.toml leakage --schematic --at temp=125``): ``leak_bjt_pa`` 88.7 pA to 88.8 pA a device over the corners, against 88.5 pA by hand from the model card at tt (``study/leak_bjt_hand.py``, 96 % of it the collector-substrate junction). On the extracted cells at tt the held nodes draw −31.4 pA (t1) and −61.9 pA (t2), so the switches' junctions feed both nodes more than the NPN drains them. Discharge testbench on the extracted cells with wire resistance, worse chop state: centred (``signoff run``) +0.230 % (tt), +0.319 % (ss), +0.127 % (ff), +0.192 % (sf) and +0.253 % (fs); with the t1 window at the start of t2 (``study/run_discharge.sh -k sg13g2 -p t1start=1``) −0.199 %, −0.078 %, −0.357 %, −0.223 % and −0.187 %. The centred window removes 0.40 % to 0.48 %. At the earlier settings the two gave +0.068 % and −0.363 % at tt.
   * - DR2
     - high
     - SKY130 at 125 °C with ideal switches: the plan put the floor of ΔVBE against m·VT·ln 32 at +0.19 % to +0.23 % for C_S from 2 pF to 8 pF, from a current ratio near 32.2 and the base step through the emitter-base junction.
     - The limit and its definition stay. With the converged testbench the floor has two parts of about equal size (DR37). The current ratio at the window ends is 32.16 with 8 pF, which gives the window-end error of +0.114 % at tt. The base step adds the rest. The emitter-base junction of the t1 side swings from VBE1 to about zero at its cut-off and that of the t2 side from VBE2 to about −ΔVBE, so the t1 side's junction is further forward and couples more charge (``step1_mv`` 1.32 mV against ``step2_mv`` 1.18 mV at tt with 8 pF). A larger C_S shrinks the step term and raises the current-density term, so the floor hardly moves with C_S (DR20). The earlier settings read the ratio as 32.06 and put the floor almost wholly in the step.
     - Discharge testbench on netlists with every MOS switch ideal (``drawdown-sizer render --ideal-switches``, then ``study/run_discharge.sh build/netlists/sky130_ideal RUN CORNER``), 125 °C, worse chop state: with 8 pF a side +0.219 % (tt), +0.219 % (ss), +0.219 % (ff) and +0.218 % (sf), window-end error +0.106 % to +0.116 %. With 4 pF a side (the sizing with ``units = 4`` and ``-p cs=4p``) +0.239 %, +0.230 %, +0.248 % and +0.249 %, window-end error +0.043 % to +0.058 %. At the earlier settings the same runs gave +0.123 % to +0.142 % and +0.112 % to +0.140 %. The earlier study ``study/cb_chop_ratio.sp`` (ideal base drive, cut-off at 0.39 V) gave +0.224 % at tt.
   * - DR3
     - high
     - The pseudo-differential integrator has no common-mode loop, and the pair's mean voltage (0.73 V at −40 °C, 0.36 V at 125 °C) would put 150 mV to 190 mV of common-mode step on each half per sample.
     - ``cb_pair`` transfers the two sampling capacitors as one floating capacitor. The bottom plates ``bot1`` and ``bot2`` are grounded by their own switches (``bot_gnd``) while sampling, and during the transfer these open and a switch driven by ``xfer`` joins the two plates, so the top plates reach ``out1`` and ``out2`` through the transfer T-switches with the plates in series. DR13 shows that this alone is not enough.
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
     - Each base of ``cb_pair`` has three levels: a pfet to VDD (``base_vdd1_b``), an nfet to ground (``base_gnd1``) and a transmission gate to VB (``base_vb1``, ``base_vb1_b``). VB comes from ``vb_branch``, which is discharged for t1. The pfet to VDD is 1 µm by 0.5 µm, because at 0.15 µm its off-current from VDD into VB raised VB by 81 mV over a sample at ff (the first cell). For the same reason the transmission gate to VB is 24 µm by 0.5 µm, because the base that waits for t1 sits at VDD while VB is held (DR26). What remains of ``vb_drift_mv`` is charge shared with the two bases as they join VB and leakage over the 33 µs that VB is held.
     - The three levels are covered by ``tests/test_render.py``. Discharge testbench on the extracted cells (``signoff run``, 125 °C): ``vb_drift_mv`` −29.6 mV (tt), −31.2 mV (ss), −32.1 mV (ff), −31.5 mV (sf) and −29.2 mV (fs) with the trim capacitor (DR37). Before it the drift was −28.6 mV to −30.8 mV, within 0.1 mV of the earlier settings. The first cell with the 0.15 µm pfet gave +13 mV (tt), +81 mV (ff) and +72 mV (fs) on its schematic, and the drawn cell with a 0.15 µm gate to VB +190 mV at ff (``study/run_discharge.sh``, earlier settings). The supply testbench at 27 °C is not built yet.
   * - DR7
     - high
     - A base switch at minimum width: the first hand calculation counted only R_on·(I_B1 − I_B2), 0.02 % to 0.035 % on SKY130, and expected the planted fault to pass. DR20 showed that the start delay of the dump through the base dominates.
     - The design is not weakened. The fault ``base_switch_min_width`` sets the base-to-ground switch to 0.42 µm by 0.15 µm in one finger in the sizing file, and its build re-renders the netlists and redraws the layouts. The drawn switch is 50 µm (10 fingers of 5 µm), at most 0.38 ns of start delay (DR20).
     - signoff's fault run on the patched and extracted cells (``signoff run``), worse chop state, with the trim capacitor (DR37): −0.264 % (tt), −0.381 % (ss), −0.149 % (ff), +0.729 % (sf) and −1.579 % (fs), against −0.024 % to +0.019 % unpatched, so signoff's fault check catches it at ss, sf and fs. Before the trim capacitor the unpatched cell missed the row and the fault stayed listed. On SG13G2 the base switch is the pair of transmission gates from the collector to the base, in the loop as R/(β+1) while the window starts. By hand, 0.15 µm gates (about 25 kΩ at the start, where only the pfet conducts) delay the window by some 10 ns, about +0.3 %. ``tests/faults/sg13g2_base_switch_min_width.patch`` sets both to 0.15 µm. signoff's fault run on the patched and extracted cells with the trim capacitor gives −0.043 % (tt), +0.585 % (ss), −0.161 % (ff), −0.035 % (sf) and −0.054 % (fs), so it is caught at ss.
   * - DR8
     - medium
     - A T-switch collapsed to one device: a single nfet_01v8 leaks 15 pA at ff where about 60 pA would be needed, a pfet_01v8 with L of 0.5 µm or more leaks under 1 pA, and leakage common to both branches cancels with the centred t1 window. SG13G2's minimum lv NMOS leaks 0.18 nA to 1.25 nA and may bite.
     - The lengths of switches on held nodes are fixed in the sizing file (``leakage = true``, at least 0.5 µm, checked when the file is read). The fault ``tswitch_single_device`` collapses the precharge and transfer T-switches of each side and the ground T-switch of the trim capacitor's lower plate into one device of the same W and L, in the template and the layout generator. With 8 pF a differential leakage of about 120 pA on the t2 side, I_L·t2/(2·m·C_S), would be needed to move ΔVBE by 0.2 %, so the fault is not expected to bite on SKY130.
     - signoff's fault run on the patched and extracted cells with the trim capacitor, worse chop state: SKY130 +0.011 % (tt), +0.017 % (ss), −0.040 % (ff), −0.051 % (sf) and −0.003 % (fs), at most 0.071 % from the unpatched cell, so the fault is not caught and stays listed in ``signoff/pending`` as ``frontend_sky130:faults:tswitch_single_device``. SG13G2 −1.610 % (tt), +0.111 % (ss), −7.446 % (ff), −0.348 % (sf) and −3.579 % (fs), so it is caught at tt, ff, sf and fs. Before the trim capacitor the same fault moved the row by at most 0.0009 % on SKY130 and 0.023 % on SG13G2, where the collapsed precharge pfet and transfer gate leak about 1 nA into both sampling nodes at 125 °C and the centred window cancels it. The large SG13G2 change therefore comes from the single ground switch on the lower plate, which floats through the hold in the t1 role (DR43). That part was not run on its own.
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
     - The noise figure m·kT/(2·C_S) is held against a hand calculation for 4 pF at 27 °C (22.76 µV, ``tests/test_models.py``) and against .noise on the static branch of each kit at −40, 27 and 125 °C (``drawdown-sizer models``, within 0.18 %). The resolution testbench is not built yet.
   * - DR13
     - high
     - SKY130 at −40 °C with the floating transfer: the joined bottom plates jump by about 0.17 V in Φ2, and their capacitance to substrate draws its charge through both integrator halves, as does the emitter junction on each top plate. Nothing removes that common-mode charge without a common-mode loop.
     - The first integrator must have a common-mode loop on C_INT, also with the floating transfer, and its output common mode must stay within the amplifier's range over 1024 samples at −40 °C and 125 °C in both bitstream states. The rule stands in the pending rows of the integrator netlist and testbench.
     - ``study/cb_common_mode.sp`` (ideal switches and amplifiers, C_S = 4 pF, C_INT = 12 pF, 16 samples) gave 0.290 mV of common-mode step on each output per sample with 40 fF (1 % of C_S) on ``bot``, as the hand calculation Cp·ΔV/(2·C_INT) gives, and 0.292 mV with 20 fF on each top plate instead. That is about 19 mV after 64 samples and 0.30 V after 1024 for one pair, a sixth of the 1.8 mV per sample first estimated, but still enough to saturate the integrator within a conversion half. The extracted ``cb_pair`` (``signoff extract``) has 113.5 fF from ``bot`` to ``vss``, 2.8 % of C_S, so the real drift is larger than in the 1 % case. The integrator testbench over 1024 samples is not built yet. The deck's record (this change's run): at a quarter of its 10 ns step and a tenth of its reltol the 40 fF step moves from 0.29020 mV to 0.29023 mV (0.01 %).
   * - DR14
     - high
     - SKY130 at 125 °C: a fixed C_S2/C_S1 of about 1.0045 lowers the ΔVBE error in one chop state, but chopping swaps t1 and t2 inside the pair, so in the other state the larger capacitor has t1 and the error grows. A discharge testbench that runs one chop state can pass while the chopped average gains nothing.
     - ``cb_pair`` keeps both sampling capacitors equal: the sizing file holds one unit count for the pair, and the common-centroid check refuses unequal sides. A capacitor correction, if one is used, must follow the t2 role (switched with the chop state). The discharge testbench must run both chop states and report the worse error.
     - ``study/cb_chop_ratio.sp`` (tt, 125 °C, ideal switches) gave +0.224 % in both chop states with equal capacitors, and +0.103 % and +0.345 % with C_S2/C_S1 = 1.0045, against a hand estimate of ±0.13 % from ln(1.0045)/ln 32. The discharge testbench runs both chop states and reports the worse. On the extracted cell (``signoff run``, 125 °C) the two states differ by 0.005 % to 0.008 %, state 1 being the worse at every corner. ``study/cb_chop_ratio.sp`` now keeps its reference PNPs unbiased through the transient and runs at abstol 1e-12, because its run at a quarter of the 0.5 ns step and a tenth of reltol stopped at 0.1 µs with abstol 1e-15. Its record (this change's run) reads +0.22435 % at its own settings and +0.22444 % at the reference settings with equal capacitors, and +0.10335 % and +0.34493 % against +0.10344 % and +0.34523 % with the ratio 1.0045. A difference of 3 fF between the sides' emitter capacitances or of 0.1 fF between their base-to-emitter couplings moves the two states apart by about 0.02 % and 0.01 % (DR28), so the layout keeps both matched.
   * - DR15
     - medium
     - SKY130 without clock boosters: the emitter switch of ``vb_branch`` has both ends near VBE, where neither an nfet_01v8 with its gate at 1.2 V nor a pfet_01v8 with its gate at ground conducts well below 27 °C. VB then stops above the PNP's VBE at the end of the t1 window.
     - The emitter switch is a transmission gate of 2 µm by 0.15 µm, the shortest length, which its mid-rail ends allow. VB above VBE1 still cuts the PNPs off, but the base step and the reverse bias grow with it. Clock boosters (next release), a low-threshold switch or base switching of the auxiliary branch would remove the gap.
     - ``study/vb_tracking.sp`` (tt, the rendered ``vb_branch``) gave VB 121.6 mV above the PNP's VBE at −40 °C, 105.7 mV at 27 °C and 1.5 mV at 125 °C with the 4 pF holding capacitor of the first branch. On the present branch (8 pF) it gives 136.6 mV, 126.2 mV and 10.7 mV at its own settings (20 ns, reltol 1e-4) and 136.7 mV, 126.3 mV and 10.8 mV at a quarter of the step and a tenth of reltol (this change's runs). A transmission gate of 1 µm by 0.5 µm left about 0.3 V at −40 °C. The discharge testbench's ``vb_drift_mv`` and the cold conversion will show the effect on the figures.
   * - DR16
     - high
     - The first layout of ``cb_pair`` took each top-row unit's top plate down to its bus in met5 over a unit of the other side, which put 39.1 fF between e1 and e2. When side 1 discharges while side 2 is still discharging, that capacitance kicks e2.
     - The capacitor array was redrawn with the top plates wired in met4 between the units, e1 and e2 fed from opposite sides, and ``bot`` shields in every gap and between the e1 and e2 verticals. The two sides are drawn as rotated copies. The PNPs moved from a cross-quad to one active row (ABBA with a dummy ring), so that side 1 leaves the row upwards and side 2 downwards and no wire of one side crosses the other. The extracted e1-e2 capacitance is now 0.065 fF, the base-to-other-emitter terms 0.072 fF and 0.042 fF, and every shared control net couples equally to both sides.
     - ``study/run_sample.sh`` on the schematic and on the netlist of ``signoff extract`` (one sample at tt, 125 °C, t1 centred in t2) gave ΔVBE of 122.904 mV and 126.712 mV with the first layout, 123.256 mV after the capacitor array was redrawn and 123.151 mV with the present one. The split bottom plates of DR17 needed a third array, two rows of AABBBBAA with each side's units in contiguous blocks and no wire of one side over a unit of the other. Its extraction (``signoff extract``) has 0.147 fF e1-e2, 0.213 fF e1-bot2, 0.494 fF e2-bot1, 0.073 fF b1-e2 and 0.041 fF b2-e1. Runs of the discharge testbench on the extracted netlist with the cross-side capacitances removed move the held error by 0.010 % (earlier settings). The sample deck runs at 20 ns and reltol 1e-4 and is not converged: on the present schematic a quarter of the step and a tenth of reltol move its ΔVBE from 119.355 mV to 119.438 mV (this change's run). Its figures compare layouts at equal settings and are not values of the row, which the discharge testbench gives.
   * - DR17
     - high
     - SKY130 ``cb_pair`` as first built, 125 °C, t1 centred in t2: one nfet of 2 µm by 0.5 µm grounds the joined bottom plates of both sides, so it sits in both discharge loops. When the t1 side opens, its dump through that switch pulls ``bot`` below ground and kicks the t2 side's sampling node.
     - Each side has its own bottom-plate switch to ground, 240 µm by 0.15 µm in 48 fingers of 5 µm (0.38 ns to 0.53 ns of start delay, DR20), drawn in two banks directly under that side's capacitor columns with met3 straps several µm wide. A separate 1 µm by 0.5 µm switch joins the plates only during the transfer. While that switch is off both plates are grounded, and while it is on both bottom switches are off and their leakage is common to the two sides, so the bottom switches may use the short length. The capacitor rows were redrawn as AABBBBAA so that each side's bottom plate is one piece.
     - Discharge testbench on the first cell's schematic (``study/run_discharge.sh`` on the netlist rendered at commit cc5cfe9): ``kick_mv`` 435 mV, held error +2.32 % (tt) and +2.49 % (ss), window-end error +1.81 % and +1.93 %. On the extracted present cell (``signoff run``, with wire resistance) ``kick_mv`` is 10.8 mV to 11.8 mV at the five corners, against the 1 mV the plan allows, for about a nanosecond while the t1 side's dump lifts the shared ground (DR28). With capacitance only it was 0.13 mV to 0.17 mV (earlier settings), and on the schematic it is 0.0014 mV to 0.0016 mV. The first cell's figures are of the earlier settings.
   * - DR18
     - medium
     - The first pair with its bottom switch widened as a test held ΔVBE 0.69 % below its window-end value. This was first put down to unequal base steps and VB drift.
     - Almost all of it was conduction while the base floated (DR21). The testbench now prints the three parts apart: conduction after the window (``after_window_ns``), the step on each side (``step1_mv``, ``step2_mv``) and ``vb_drift_mv``.
     - Discharge testbench on the extracted cell at ss (``signoff run``, worse chop state): window-end error +0.147 %, held error +0.282 %. The difference is mostly the step asymmetry (1.787 mV against 1.598 mV, +0.16 % of ΔVBE), while conduction after the window is 0.11 ns (−0.003 %). The earlier settings gave +0.064 % and +0.199 %, so the converged bench moved the window-end error and not the step.
   * - DR19
     - medium
     - The pending row and this table quoted the ideal-switch floor (+0.224 %) and the schematic-to-layout shift as the standing of ``dvbe_error``, while the transistor-level cell stood at +1.68 %.
     - Every figure quoted for the row is the extracted cell's against the row's own reference, from the run that made it. Floors with ideal switches are quoted as floors (DR2).
     - ``signoff run signoff/frontend_sky130.toml`` on the extracted ``cb_pair`` and ``vb_branch`` at the five corners, 125 °C.
   * - DR20
     - high
     - A series resistance in a discharge loop delays the start of the window, because C_S starts at VDD and the first nanoseconds carry milliamperes. The delay shortens t1 thirty-two times more than t2, and 1 ns of t1 moves ΔVBE by 0.029 %.
     - Every element in the loop is budgeted by its start delay, at most 0.7 ns, checked as the held-error shift against the same element shorted. Attempt 1 was the first cell. Attempt 2 kept 4 pF a side and gave each side a 120 µm bottom switch, a 25 µm base-to-ground switch, a 4 µm by 0.15 µm transmission gate to VB and a 0.5 µm pfet to VDD. Attempt 3, the drawn cell, has 8 pF a side, a 240 µm bottom switch, a 50 µm base switch and a 24 µm by 0.5 µm gate to VB, with VB discharged before the pair's windows (DR26). A study with 12 pF a side and switches grown in proportion gave +0.176 % to +0.197 % on the schematic (an earlier form of the testbench), because the higher current density raises the current ratio as much as the smaller step lowers the step term.
     - ``study/element_shorted.py``, schematic, 125 °C: the bottom switches against a 1 Ω short add 0.39 ns to 0.54 ns (+0.011 % to +0.016 %), and the base switches 0.07 ns to 0.37 ns (−0.002 % to −0.011 %) over the five corners. The bottom switches read 0.410 ns at tt at the bench's settings and 0.413 ns at the convergence reference (``--reference``, ``tests/test_study.py``). ``study/run_discharge.sh``, worse chop state, held and window-end errors: attempt 1 +2.32 % and +1.81 % at tt, +2.49 % and +1.93 % at ss; attempt 2 +0.150 % and −0.050 % at tt, +0.166 % and −0.053 % at ff (both at the earlier settings, on cells not kept); attempt 3 +0.232 % and +0.117 % at tt, +0.241 % and +0.119 % at ss on the schematic, and on the extracted layout with wire resistance (``signoff run``) +0.271 % and +0.143 % at tt, +0.285 % and +0.153 % at sf. At the earlier settings attempt 3 read +0.146 % (tt) and +0.158 % (ss) on the schematic and +0.186 % and +0.199 % extracted, which is why the row stood as met. A minimum base switch gives −0.01 % (tt) to −1.34 % (fs) on the extracted layout, DR7.
   * - DR21
     - high
     - The window ends when conduction ends, not when the ground switch opens. With 20 ns between the ground switch opening and the VB switch closing, the base floats and the PNP keeps conducting.
     - The base is handed from ground to VB with no gap, and the testbench reports the conduction after the window end as an equivalent time at I1. With the 50 µm base switch a floating base is worse than in the first cell, because the switch's turn-off charge pulls the base below ground (DR27).
     - Discharge testbench with ``-p gap=20n`` at tt: the first cell's schematic gives ``after_window_ns`` 28 ns and a held error of +1.49 % against +2.32 % with no gap, about −0.04 % a ns. The present cell, in the capacitance-only extraction of its layout before the redraw of DR28, gives 160 ns and −4.3 %. With no gap it gives 0.11 ns to 0.16 ns at the five corners (``signoff run``), against the 0.7 ns the plan allows. The gap figures are of the earlier settings.
   * - DR23, DR25
     - high
     - SKY130, −40 °C: with both ends near mid-rail, the transfer T-switches do not pass the held sample within a sample.
     - Open: the clock boosters.
     - The booster testbench, not built; the discharge testbench transfers only at 125 °C.
   * - DR24
     - medium
     - DR18's split of the held-minus-window-end shift was wrong: most of it was conduction in the floating gap.
     - The testbench separates conduction after the window, the step coupling on each side and VB drift.
     - Discharge testbench figures ``after_window_ns``, ``step1_mv``, ``step2_mv`` and ``vb_drift_mv`` at every corner (``signoff run``), quoted in DR18, DR6 and DR21.
   * - DR26
     - high
     - SKY130 ``cb_pair`` drawn with 8 pF a side, VB branch discharged together with the t1 side: the extracted cell reads +0.199 % to +0.209 % (chop state 1), above the row's limit at four corners. During the t1 window VB falls from VDD to VBE, and the T-switch middle nodes that VB holds (``pm1``, ``tm1``) follow it. Their 1.2 fF of wiring to each sampling node couples that swing into the t2 side halfway through its window, about −0.12 mV by hand, and the decay law leaves half of a disturbance made at that point in the held value.
     - The VB branch is discharged for t1 before the pair's windows open (from 2 µs, with t2 from 4 µs), so VB is still while either side samples. VB is then held for 33 µs instead of 16 µs, while the base that waits for t1 sits at VDD, so the gate to VB is long (DR6).
     - Discharge testbench at the earlier settings on the capacitance-only extraction of the layout before the redraw of DR28 (``study/run_discharge.sh build/extracted``), worse chop state: with ``-p vbon=19.5u`` (VB discharged with t1) +0.204 % (tt), +0.204 % (ss), +0.209 % (ff), +0.202 % (sf) and +0.199 % (fs). With VB discharged first, ``signoff run`` gave +0.160 %, +0.170 %, +0.154 %, +0.162 % and +0.151 % on that extraction. Runs that drop groups of extracted capacitances located the shift in the couplings to nodes that VB drives.
   * - DR27
     - high
     - SKY130 ``cb_pair`` with the 50 µm base-to-ground switch: if the ground switch opens before the VB switch closes, its channel charge (about 50 fC by hand) pulls the floating base below ground, and the PNP then conducts at many times I1 until the base reaches VB.
     - The clock generator must close the VB switch no later than it opens the ground switch. A make-before-break overlap is harmless to the held error but pulls VB down through both switches, by 26 mV more for 0.2 ns and 190 mV more for 1 ns, so it must stay short. The README states the rule.
     - Discharge testbench at the earlier settings at ss with ``-p gap=``, on the capacitance-only extraction of the layout before the redraw of DR28: a gap of 0.2 ns gives ``after_window_ns`` 1.3 ns and +0.137 %, 0.5 ns gives 3.9 ns and +0.064 %, 1 ns gives 8.4 ns and −0.065 %, against 0.11 ns and +0.170 % with no gap. An overlap of 0.2 ns gives +0.173 % with ``vb_drift_mv`` −54 mV, and 1 ns gives +0.163 % with −217 mV.
   * - DR28
     - high
     - SKY130 ``cb_pair`` extracted with wire resistance (``parasitics = "rc"``), as first drawn: the discharge testbench at the earlier settings read +0.211 % (tt), +0.227 % (ss), +0.200 % (ff), +0.223 % (sf) and +0.198 % (fs), over the limit at three corners, against +0.151 % to +0.170 % with capacitance only. The loops carry milliamperes at the start of each window, and the emitter wiring measured 25 Ω and 26 Ω a side and the collector return 8.3 Ω. About 12 Ω a side of the emitter figure is resistance that Magic places inside the kit PNP's emitter diffusion (24 Ω between a lone PNP's terminal and its emitter met1), which cannot be drawn away.
     - signoff now extracts ``cb_pair`` with wire resistance. The pair was redrawn twice. The first redraw put via arrays on every emitter, 2.4 µm emitter verticals and a guard ring contacted and strapped over its sides, which cut the emitter wiring to 14 Ω and the collector return to 1.6 Ω, but it made the sides' base-to-emitter couplings differ by 0.18 fF and their emitter capacitances by 4 fF, which split the chop states by 0.04 % (+0.201 % at ss with capacitance only), so it was backed out. The second keeps the resistance cut, screens the two sides' emitter stacks from each other, mirrors everything that couples to a base or an emitter, and trims side 1's emitter capacitance with a plate on ground. It is drawn. Swapping single extracted capacitances showed the sensitivities: 3 fF more on one emitter splits the chop states by 0.02 %, 0.1 fF of base-to-emitter coupling by 0.01 %, and 0.1 fF between the emitters raises both by 0.0035 %. The kick of 9.5 mV to 11.8 mV that the t1 side's dump puts on the other side through the shared ground stays open.
     - ``signoff run signoff/frontend_sky130.toml`` with wire resistance, worse chop state: +0.271 % (tt), +0.282 % (ss), +0.265 % (ff), +0.285 % (sf) and +0.256 % (fs); at the earlier settings +0.186 %, +0.199 %, +0.177 %, +0.199 % and +0.171 %, and with capacitance only (the same run without the ``[[cell]]`` entry, earlier settings, not re-run) +0.164 %, +0.175 %, +0.157 %, +0.165 % and +0.154 %. ``study/loop_resistance.py`` on the resistive extraction: emitter 14.1 Ω and 14.7 Ω, collector 1.67 Ω and 1.61 Ω, bottom plates 0.78 Ω and 0.77 Ω. The first layout's figures come from the same run on its generator at commit 3f8ee26.
   * - DR29
     - high
     - SG13G2 at 125 °C: an sg13_lv_nmos with its gate at its source leaks nanoamperes, and a longer one leaks more (1 µm wide, 0.4 V across, tt: 0.8 nA at L = 0.13 µm, 7.8 nA at 0.5 µm and 6.6 nA at 2 µm), so a length fixed against leakage, as on SKY130, makes it worse. The pair's first form grounded the NPN's base through one nfet, which sits through the window with the collector's voltage on its drain. Its leakage drew from the t2 side (``vbe2_mv`` 295 mV against 329 mV with ideal switches) and the schematic read +26 % at tt.
     - Every switch that touches a held node is a T-switch whose middle node is held at VB while it is off, so both its inner devices sit with their gates at least VBE beyond both ends. Through the window the base carries the collector's voltage, so the base-to-ground switch is a T-switch too (``MBGA``, ``MBGB`` and the tie ``MBGM``). The kit file sets the shortest length on a held node to the kit's least length. The base switches are driven by a local inverter (``MWD``) from ``base_gnd``, because the pair keeps the SKY130 pair's ports (DR32).
     - ``study/run_discharge.sh -k sg13g2`` on the schematic at tt (runs of this session's design). ``tests/test_render.py`` checks that every MOS on a sampling node or a base reaches only a T-switch middle node.
   * - DR30
     - high
     - SG13G2: the base of each side is joined to its collector through two transmission gates in series. Their pfets' drain junctions to the n-well feed the sampling node of the t2 side through its window, where its discharge current falls to about 9 nA, and the leakage that the window adds is not cancelled by the centred t1 window. With 4 µm pfets the schematic read −1.5 % at tt (earlier settings, as every sweep figure of this row). At the start of the window the collector is near VDD, where only the pfet conducts, so a narrow gate delays the window at ss (+0.52 % with an 1 µm nfet and a 0.15 µm pfet).
     - The nfets are 8 µm and the pfets 0.3 µm wide (``switch.base_col``). Wider nfets did not help (16 µm gave −14.8 % at ff, where their turn-off pulled the held node), nor did a narrower second half (2 µm gave −0.22 % at ff and +0.20 % at ss).
     - ``study/run_discharge.sh -k sg13g2`` on the schematic, worse chop state, pfet and nfet widths swept at tt, ss and ff (this session's runs); the chosen sizes give +0.131 % (tt), +0.256 % (ss), −0.037 % (ff), +0.104 % (sf) and +0.133 % (fs) on the schematic with the converged testbench, against −0.036 %, +0.094 %, −0.189 %, −0.054 % and −0.025 % at the earlier settings.
   * - DR31
     - high
     - SG13G2 with two npn13G2 a side (ABBA): each leaks about 88 pA from its collector to the substrate at 125 °C (``leak_bjt_pa``), and the held error sat at −0.20 % at ff even with ideal switches (−0.19 % at tt, where a 16 pF capacitor or one device a side gave −0.13 %). With the real switches it read −0.28 % at ff.
     - One npn13G2 a side, side by side in a ring of dummies. The sizing file allows that pattern (``AB``) besides a common centroid, because chopping removes the two devices' mismatch. A larger C_S was tried instead: 12 pF a side gave −0.13 % at ff but +0.26 % at ss, where the start of the window is slower.
     - ``study/run_discharge.sh -k sg13g2`` on ideal and real switches at tt, ss and ff (runs of the session that drew the cell, at the earlier settings, not re-run).
   * - DR32
     - medium
     - The SG13G2 base has two levels (joined to the collector for the window, grounded otherwise) and needs the window in both senses, while the SKY130 pair's ports carry three levels. ngspice expands subcircuits before it reads ``.if``, so one testbench cannot switch between two port lists.
     - The SG13G2 pair keeps the SKY130 pair's ports. ``base_gnd`` opens the window and a local inverter makes its complement. ``base_vdd1_b``, ``base_vb1``, ``base_vb1_b`` and their side 2 twins reach no device on SG13G2. Each kit has a testbench adapter (``benches/kits/``, included by signoff for every simulation) that brings out the sampling nodes and junction voltages and gives the reference devices. The SG13G2 adapter also sets a shunt of 1e13 Ω on every node (0.1 pA at 1 V), without which the operating points of the dummies (every terminal at vss) stopped the runs at tt or ss. A gmin of 1e-13 S with that shunt still failed on one extraction of the base-switch fault at ss, because Magic numbers the extracted nodes differently from run to run. With the default gmin all 20 decks tried converged: the five schematic corners and, from one CI run's extraction, the five corners of the cell and of each fault copy. That is a sample, not a proof. On the failing deck, dummies whose collectors sit at vdd converged too, which points at the cause.
     - ``tests/test_render.py`` (ports and gates). The SKY130 discharge figures were unchanged by the adapter (``signoff sim signoff/frontend_sky130.toml discharge --corner tt --schematic``: 0.146427 % before and after, earlier settings). The adapters now probe each end of a junction (DR40).
   * - DR33
     - high
     - SG13G2 ``cb_pair`` as first drawn, extracted with wire resistance, at the earlier settings: −0.141 % (tt), −0.092 % (ss), −0.120 % (ff), −0.221 % (sf) and −0.058 % (fs), against −0.054 % at sf on the schematic. The base and collector spines ran side by side in the switch block, so each sampling node had 6.2 fF to 6.9 fF to its base and 7.2 fF to the base switch's middle node ``bm``. At the end of each window the base falls from VBE to ground and ``bm`` moves from VBE to VB, and both steps differ between the t1 and t2 sides.
     - The switch block puts the collector on the lowest track of each row with a ground track beside it, and a ground lane runs between the collector and base lanes to the NPNs. The couplings are now 0.30 fF and 0.34 fF (b–c) and 0.94 fF (bm–c, mostly the 8 µm device's own strips). The trim plate was set again so that both collectors carry 144.5 fF. The loop resistances did not rise.
     - Removing only the b–c and bm–c capacitors from the first extraction moved sf to −0.041 % and tt to +0.051 % (``study/run_discharge.sh -k sg13g2``, earlier settings). The redrawn cell: ``signoff run signoff/frontend_sg13g2.toml``, +0.230 % (tt), +0.319 % (ss), +0.127 % (ff), +0.192 % (sf) and +0.253 % (fs) with the converged testbench, and +0.068 %, +0.154 %, −0.039 %, +0.025 % and +0.092 % at the earlier settings.
   * - DR34
     - medium
     - The decay law of the reference design's equation (1) (Section II-A), with m and IS fitted from DC points over the currents of the window, against the transient of one CB branch with ideal switches at the typical corner: on SKY130 it is −1.10 mV off at 0.2 µs at 125 °C, and the ΔVBE it implies for a ratio of 32 is +0.19 % off at −40 °C and −0.11 % at 125 °C. On SG13G2 that ΔVBE is +0.18 % off at 125 °C. These are the figures of the decay deck's first settings. With its converged settings (DR36) they are −1.12 mV, +0.18 %, −0.12 % and +0.17 %. Two things are missing from it. First, m changes with current: the SKY130 PNP's local m is 1.013 at the t1 current and 1.037 at the t2 current at −40 °C, and the npn13G2's 1.040 and 1.052 at 125 °C, where its collector-to-substrate leakage bends the curve. Second, the device's own charge τ·I, which it holds while it conducts and gives up as the current falls from its value at VDD (milliamperes), delays the start of each discharge by τ·ln(I_top/I). On SKY130 τ is about 0.53 ns and the delay about 5 ns, which shortens t1 thirty-two times more than t2 in relative terms. In a copy of the PNP model with its transit time set to zero, the delay at 20 ns fell from 2.65 ns to 0.01 ns and ΔVBE at 125 °C from 120.855 mV to 120.685 mV (−0.14 %). The plan's table of equation models ascribes the SKY130 CB-law term (DR2) to m's change with current; these runs show that the stored charge is part of it too.
     - ``models.py`` carries both. V is a cubic in ln I over the window's currents, and the device's capacitance is fitted from capacitance points at 1 kHz at the same biases as a junction part and a charge τ per ampere, which gives the start delay. Either part alone misses the ΔVBE bound on SKY130: the cubic without the charge by −0.14 % to −0.20 %, the charge without the cubic by +0.07 % to +0.36 %. The decay law check uses the plain law with the charge terms (C_S plus the junction part, and the start delay).
     - ``drawdown-sizer models --kit sky130`` and ``--kit sg13g2`` (``doc/models_sky130.md``, ``doc/models_sg13g2.md``): decay law +0.447 mV and +0.223 mV against 1 mV, ΔVBE +0.021 % and +0.039 % against 0.1 %, with the decay deck at 1 ns and reltol 1e-7 (DR36). At its first settings (2 ns, 1e-6) the figures were +0.457 mV, +0.263 mV, +0.024 % and +0.046 %. The parts left out in turn are reported beside the rows in the same files. The transit-time run was a copy of the kit's model in a scratch folder this session, not kept.
   * - DR35
     - medium
     - .noise on the static SKY130 branch (two PNPs at the t1 current with C_S across them) integrates 22.0 µV of 1/f noise from 1 Hz to 1 THz at 27 °C, beside 16.2 µV of white noise, and 24.9 µV beside 14.3 µV at −40 °C. The PNP model's 1/f term (kf = 4.9e-11, af = 1.30, on the base current) has its corner near the branch's own pole. The sampled-noise model m·kT/(2·C_S) carries the white part only. On SG13G2 the npn13G2's 1/f part is 0.20 µV at 27 °C.
     - None yet. The model row compares the white part, which it matches within 0.18 % on both kits. How much of the 1/f part reaches a conversion depends on the switched operation of the branch and on chopping, which a static .noise does not show. The noise and resolution testbenches must carry it; ``signoff/pending`` says so on the noise testbench's row.
     - ``drawdown-sizer models --kit sky130`` (``doc/models_sky130.md``, the noise lines). The noise testbench is not built yet.
   * - DR36
     - high
     - The discharge testbench at its first settings (gear, reltol 1e-5, trtol 7, a 20 ns step everywhere) under-read dvbe_error. The SKY130 schematic read +0.146 % at tt against +0.232 % with the converged settings, and the SG13G2 schematic −0.039 % against +0.131 %. The fast part of each discharge leaves its truncation error in the held value, and an error made in the t1 window is forgotten only in proportion to the time still to run, so a 20 ns step in that window cost 53 µV on the t1 side. The SKY130 row stood as met on the time step alone, and with the converged bench both kits miss it.
     - The bench takes steps of at most 20 ns, lays breakpoints every 4 ns through the t1 window and the first microsecond of t2, and runs at reltol 1e-6 (``benches/README.md``, Time step). The convergence record below holds it against a quarter of every step control and a tenth of reltol. The model checks' decay deck runs at 1 ns and reltol 1e-7, and ``study/element_shorted.py`` runs the bench at its own settings. With the converged bench both kits missed dvbe_error until the trim capacitor cancelled the floor (DR37).
     - ``tests/test_convergence.py`` (the record on both schematics at tt, the second simulation of this figure), ``study/convergence.py`` on both extractions at all five corners (record below), ``tests/test_modelcheck.py`` (the decay deck's record at 125 °C) and ``tests/test_study.py`` (the element-shorted study's record at tt). ``signoff run`` with the converged bench: SKY130 +0.271 % (tt), +0.282 % (ss), +0.265 % (ff), +0.285 % (sf) and +0.256 % (fs); SG13G2 +0.230 %, +0.319 %, +0.127 %, +0.192 % and +0.253 %, worse chop state.
   * - DR37
     - high
     - SKY130 with ideal MOS switches at 125 °C, converged: the floor is +0.239 % with 4 pF a side and +0.219 % with 8 pF (tt). The current ratio at the window ends grows with current density (32.09 and 32.16, window-end error +0.050 % and +0.114 %), and the base step to VB lifts the t1 side more (``step1_mv`` − ``step2_mv`` 0.251 mV and 0.143 mV), which falls as C_S grows. No size of C_S meets the row.
     - A trim capacitor hangs from each sampling node. Its lower plate is grounded through a T-switch while the side has the t2 role, from after the precharge until 100 ns after the window ends, so the t2 current comes out larger by C_T/C_S, which lowers the current ratio and the held ΔVBE by as much as the two terms add. In the t1 role the lower plate is set to VDD in the precharge and floats, so it follows the node with no charge. The roles swap with the chop state in the clock logic (DR14). The trim capacitor is 6.4 µm square on SKY130 (85.8 fF, 1.07 % of C_S) and 6.8 µm on SG13G2 (70.4 fF, 0.88 %), set from the extracted pairs. It was the third of three recorded attempts (DR42 to DR44). A cut-off level above VB for the t2 role was not taken, because it moves the held value and not the charge that the transfer delivers (DR45).
     - The hand calculation (``study/cb_floor_hand.py``) takes each term from the BJT's model card: the current ratio from the CB law with the junction capacitance, the stored charge τ_F·I (a start delay of 5.5 ns on the t1 side against 7.7 ns on the t2 side on SKY130, through the base resistance) and m's change with current, and each base step from charge conservation on the sampling node. At tt and 125 °C with ideal switches and no trim it agrees with the testbench within 4.2 % on every term at 4, 8 and 16 pF on both kits (SKY130 8 pF: ratio 32.156 by hand against 32.158, window-end error +0.112 % against +0.114 %, ``step1_mv`` − ``step2_mv`` 0.141 mV against 0.143 mV). The ratio term is mostly the stored charge's start delay (×1.0053), with m (×0.998) and the junction capacitance (×1.0004) small. On SG13G2 it is the collector-substrate leakage (×1.0046) and the start delay (×1.0008). ``signoff run`` on the extracted pairs, held error in chop states 0 and 1: SKY130 −0.004 % and +0.001 % (tt), −0.010 % and −0.004 % (ss), +0.005 % and +0.008 % (ff), +0.015 % and +0.019 % (sf), −0.024 % and −0.019 % (fs); SG13G2 +0.017 % and +0.013 %, +0.103 % and +0.100 %, −0.121 % and −0.138 %, −0.018 % and −0.022 %, +0.032 % and +0.028 %. At tt on the same extractions (``study/run_discharge.sh -t``) SKY130 reads +0.521 % and +0.545 % at −40 °C and −0.090 % and −0.074 % at 27 °C. SG13G2 reads −0.246 % and −0.254 % at −40 °C and −0.234 % and −0.237 % at 27 °C. The trim moves the error by a fixed part of ΔVBE, which the 1-point trim at 27 °C takes out, apart from the charge of its ground switch (DR46). What it leaves are the residuals of the pair without it: on SKY130 the base's slow settling to VB at −40 °C, which the clock boosters take up, and on SG13G2 the rise of the leakage residue towards 125 °C, about 0.25 % of ΔVBE from 27 °C to 125 °C. Both reach the inaccuracy rows, whose testbench is not built yet.
   * - DR38
     - medium
     - The discharge testbench printed every figure as 0 when its transient aborted, and its worse-state pick then took the 0 of the aborted chop state as the smaller error. signoff refuses such a run on ngspice's error lines, but another reader of the output would not.
     - A chop state counts only when its transient reached the read, its three operating points completed and every measure gave a value. A state that did not prints ``discharge: chop state N did not complete`` and no figures, and the worse-state figures are printed only when both states completed. ``study/run_discharge.sh`` refuses a run that lacks either state, and so do ``study/convergence.py`` and ``study/element_shorted.py``, which run through it.
     - ``tests/test_discharge.py``: a copy of the bench patched so that chop state 1 stops 20 µs before the read (``tests/cases/discharge_stops_early.patch``) prints state 0 alone and the runner refuses it. The print section with either state or both missing prints no worse-state figure. ``tests/test_convergence.py`` refuses an output with a missing state, a garbled figure or a failed state.
   * - DR39
     - high
     - A role-dependent cut-off moves the error into the transfer: the t1-role PNP, whose base stays at VB below the input level, then draws more charge in a floating transfer than the t2-role PNP (0.078 % into 0.55 V at tt, 125 °C, in the review's run).
     - The trim capacitor leaves both bases at VB through the hold. Both bases return to VDD 7 ns after the read, before the transfer, so no PNP conducts in Φ2 whatever the input level. The discharge testbench transfers for 8 µs into an ideal virtual ground at 0.55 V (the integrator and its input level are not built yet), in bitstream state 0 in chop state 0 and bitstream state 1 (the t1 side's output at 0 V) in chop state 1, and reports the charge drawn through each junction. With both bases still at VB the figure was not zero even with equal bases: on the SKY130 schematic at 125 °C the t1-role junction drew 0.52 fC and the t2-role 0.15 fC at tt (0.039 % of C_S·ΔVBE), 0.090 % at ff. The 1 µm transfer T-switches near mid-rail settle the differential charge over microseconds (5 % of it was still on the pair after 8 µs at tt), and through that time the t1-role emitter sits above the input level. That slow transfer belongs to the transfer path and input level (DR23, DR25).
     - ``signoff run`` on both extractions: ``xfer_diff_pct`` below 1e-8 % at every corner in both states. Each SKY130 junction reads −0.012 fC to −0.017 fC, the reverse saturation current of the law over 8 µs, the same on both sides, and each SG13G2 junction less than 1e-5 fC. ``study/convergence.py`` holds the figure with the others (record below).
   * - DR40
     - high
     - The tight runs of a convergence record abort where coarse ones do not. In this project's sweep on the SKY130 schematic at tt, 20 ns with reltol 1e-6 and trtol 1 stopped at 2.0 µs on the junction probe ``junc1``, 1 ns with 1e-7 stopped at 2.0 µs and 0.25 ns with 1e-7 stopped chop state 0 at 20.5 µs, both on an inner node of a dummy PNP of ``vb_branch`` (on ``vbot``'s branch current with vntol 1e-8). The SG13G2 schematic with 1 ns and reltol 1e-6 stopped at 2.0 µs on ``vo2``'s branch current. Every stop came at the end of a clock edge, where the step is cut and the tolerances of abstol 1e-14 and vntol 1e-9 could no longer be met.
     - The reference devices sit unbiased behind a 1 Ω shunt through each transient and are biased only for the operating points. The adapters probe each end of a junction, because a probe of the difference sits near 0 V while both ends are near VDD. abstol is ngspice's default 1e-12: with 1e-13 or 1e-12 the 1 ns, 1e-7 run completed, and both read +0.229644 %. The convergence record runs the reference settings at every sign-off corner.
     - The committed settings complete at the five corners of both kits in ``signoff run`` (cells and faults), and the reference settings at the five corners of both extractions (``study/convergence.py``, record below), including the SG13G2 operating points at ss that the review saw fail.
   * - DR41
     - high
     - A converged bench with a small step everywhere does not fit CI: on the SKY130 schematic both chop states took 165 s at 0.5 ns and reltol 1e-6 (the SG13G2 schematic 704 s), and the extracted SKY130 pair took 217 s at 2 ns and 1e-6 even with KLU, for each of 30 sign-off runs. A setting that agrees with the next halving of the step still leaves about 0.01 %, because the error falls about in proportion to the step.
     - The step is small only where the error is made, by the paced breakpoints, and KLU solves the extracted pairs four times faster than the default solver with the same figures. A committed run of both chop states takes 53 s to 83 s on an extracted pair. The record compares with a quarter of every step control, not with the next halving. ``README.md`` gives the measured CI time of each group.
     - ``.ci/run`` prints the time of each group. The times of the clean-clone runs of this change are in ``README.md`` (CI).
   * - DR42
     - high
     - Attempt 1 at the cancellation: the trim capacitor's top plate switched onto the t2-role sampling node by a T-switch of 0.42 µm by 0.5 µm transmission gates (SKY130). On the schematic at 125 °C it read −0.042 % held and −0.223 % at the window end at tt, and −0.062 % and −0.225 % at fs, the worst corner, with 6.4 µm. At −40 °C the held error was −0.180 % and the window-end error −0.918 %. The trim node hung 100 mV above the emitter at the end of t2 (0.78 V against 0.68 V at tt), because both devices of a switch at mid-rail are nearly off at −40 °C, so the trim capacitor went on feeding the node. Its effect on the window-end error grew from −0.31 % at 125 °C to −0.65 % at −40 °C. On SG13G2 (6.3 µm) the trim moved the held error by −0.326 %, against about −0.22 % from its capacitance alone, and the difference was not traced.
     - The trim capacitor hangs from the sampling node and its lower plate is switched, so every switch of the trim sits at a rail (attempt 2). Its effect on the window-end error is then −0.306 %, −0.307 % and −0.308 % at 125, 27 and −40 °C (SKY130 schematic, tt). The switches need no clock booster.
     - ``study/run_discharge.sh`` with ``-t`` on the rendered netlists of commits 5c2551e (attempt 1) and c3ddaf3 (final), schematic, tt. The waveform of the trim node was read from a copy of the run's deck.
   * - DR43
     - high
     - Attempt 2: the lower plate grounded by one nfet (0.42 µm by 0.15 µm) and set to VDD by one pfet from VDD. On the SKY130 schematic at tt it read −0.040 % held and −0.190 % at the window end at 125 °C, −0.158 % and −0.366 % at 27 °C, and +0.209 % and −0.580 % at −40 °C. On SG13G2 (5.1 µm) it read −0.080 % and −0.285 % at 125 °C. A floating lower plate passes the leakage of its switches on to the sampling node almost whole, because the trim capacitor is far larger than the plate's own capacitance to ground. With both lower plates left floating (``trim=0``) the SG13G2 window-end error moved by +0.08 %.
     - The ground switch of the lower plate is a T-switch whose middle node sits at VB when off, and the lower plate's precharge pfet hangs from the precharge T-switch's middle node (attempt 3). In the t1 role the floating plate then sits near VBE1 and both devices see little voltage through the hold.
     - ``study/run_discharge.sh`` on netlists rendered from a version of the template with those two devices, which was not committed, schematic, tt, with ``-p trim=0`` for the floating case.
   * - DR44
     - high
     - Attempt 3, first sizing: with the lower plate's precharge pfet as wide as the precharge switch (1.0 µm by 0.5 µm), the SG13G2 schematic read +0.083 % held at tt and 125 °C, where a trim of that size should have given about −0.01 %. In the t1 role the lower plate floats through the 16 µs hold. It rose by 22 mV there while the held VBE1 rose by 0.18 mV, because the drain of the pfet leaks into it at 125 °C. With a body tied to its source it read +0.049 %, and with a 0.15 µm pfet +0.003 %.
     - The lower plate's precharge pfet is the kit's narrowest (0.15 µm on SG13G2, 0.42 µm on SKY130), with its own entry in the sizing file, and the SG13G2 layout keeps its drain as small as the rules allow. The SKY130 pair was unchanged by the same step, because a pfet_01v8 of L = 0.5 µm leaks below 1 pA.
     - ``study/run_discharge.sh -k sg13g2``, schematic, tt, on the netlist rendered with the precharge switch's size for the pfet, which was not committed, and on copies of it with the pfet's body moved to its source and with the pfet narrowed. Final trim sizes on the extractions: SG13G2 with 5.1 µm read +0.123 % (tt), +0.210 % (ss), −0.030 % (ff), +0.088 % (sf) and +0.138 % (fs), worse chop state, which missed at ss, and 6.8 µm meets every corner (DR37).
   * - DR45
     - medium
     - A cut-off level for the t2 role above VB moves the held value and not the charge that the transfer delivers, as long as both bases sit at the same level in the transfer. No PNP conducts between the window end and the transfer, so the charge on each sampling node is conserved, and the charge that the floating transfer passes on depends only on the state at the window end and on the base level in the transfer. Raising one base's hold level pushes charge through its junction onto the sampling node and raises the held value, and the same charge flows back when the bases are made equal for the transfer. If the bases stay unequal through the transfer, the PNPs conduct differently by role (DR39).
     - Not used. The trim capacitor changes the current at the window end, so it moves the held value and the transferred charge together.
     - ``study/transfer_charge.py`` on the SKY130 pair with ideal switches at tt and 125 °C, with 10 kΩ in series with each output so that the charge integrates: side 2's hold level 0.1 V above VB moved the held ΔVBE by −0.206 % and the charge by 0.0000 %. Switching in the trim capacitor moved them by −0.297 % and −0.298 %. The charge is C_S/2 times the held difference within 0.3 % (482.27 fC against 483.49 fC by hand), which ``tests/test_transfer_charge.py`` holds within 1 %.
   * - DR46
     - medium
     - The trim capacitor's ground switch puts its channel charge on the t2 sample when it opens after the window. On the SKY130 schematic at tt the trim lowers the window-end error by 0.306 % to 0.308 % at −40, 27 and 125 °C but the held error by 0.226 %, 0.241 % and 0.262 %, a shift of about 55 µV at every temperature. That part is not proportional to absolute temperature, so a 1-point trim at 27 °C leaves about 0.02 % of ΔVBE from it at the ends of the range.
     - The ground switch is the kit's smallest nfet. Opening it inside the window at t_r would scale both its charge and the trim's effect by t_r/t2, so a larger trim capacitor opened earlier would shrink the charge's share. That was not needed to meet the row and is not done.
     - ``study/run_discharge.sh -t`` on the schematic at tt, with the trim in and with ``-p trim=0``, on the netlists of c3ddaf3.

Convergence record of the discharge testbench
---------------------------------------------

The committed settings are a 20 ns largest step, breakpoints every 4 ns through the t1 window and the first microsecond of t2, reltol 1e-6 and trtol 7. The reference takes 5 ns, 1 ns, 1e-7 and 7. The tolerance is 0.005 %, a fortieth of the row's limit, on ``dvbe_error_pct`` and ``window_error_pct`` of both chop states. The times are for both chop states on one core of a machine that ran seven other simulations at once, so they compare settings and not machines.

The sweep that chose the settings ran ``study/run_discharge.sh`` decks with the settings changed, on the schematics at tt (this change's runs). On the schematic the two chop states read the same.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 10 22

   * - Settings
     - Held %
     - Window-end %
     - Time
     - Note
   * - SKY130: 20 ns, reltol 1e-5, abstol 1e-14 (the first settings)
     - +0.1464
     - +0.0312
     - 10 s
     -
   * - SKY130: 20 ns, 1e-6, trtol 1
     - none
     - none
     - 6 s
     - stopped at 2.0 µs (DR40)
   * - SKY130: 5 ns, 1e-6, trtol 1
     - +0.2254
     - +0.1099
     - 24 s
     -
   * - SKY130: 2 ns, 1e-5
     - +0.2239
     - +0.1085
     - 50 s
     -
   * - SKY130: 2 ns, 1e-6
     - +0.2273
     - +0.1118
     - 40 s
     -
   * - SKY130: 1 ns, 1e-5
     - +0.2272
     - +0.1117
     - 86 s
     -
   * - SKY130: 1 ns, 1e-6
     - +0.2288
     - +0.1134
     - 66 s
     -
   * - SKY130: 1 ns, 1e-7, abstol 1e-13 and 1e-12
     - +0.2296
     - +0.1142
     - 93 s
     - with abstol 1e-14 it stopped at 2.0 µs
   * - SKY130: 0.5 ns, 1e-6
     - +0.2296
     - +0.1142
     - 165 s
     -
   * - SKY130: 0.5 ns, 1e-7
     - +0.2301
     - +0.1146
     - 127 s
     -
   * - SKY130: 0.25 ns, 1e-6
     - +0.2300
     - +0.1146
     - 317 s
     -
   * - SKY130: 0.25 ns, 1e-7
     - +0.2302
     - +0.1148
     - 205 s
     - chop state 1; state 0 stopped at 20.5 µs
   * - SKY130: 20 ns, 1e-5, breakpoints every 4 ns
     - +0.2311
     - +0.1158
     - 18 s
     -
   * - SKY130: 20 ns, 1e-6, breakpoints every 2 ns
     - +0.2316
     - +0.1162
     - 27 s
     -
   * - SKY130: 20 ns, 1e-6, breakpoints every 4 ns (committed)
     - +0.2323
     - +0.1169
     - 25 s
     -
   * - SKY130: 5 ns, 1e-7, breakpoints every 1 ns (reference)
     - +0.2311
     - +0.1157
     - 62 s
     -
   * - SG13G2: 20 ns, 1e-5, abstol 1e-14 (the first settings)
     - −0.0390
     - −0.3046
     - 19 s
     -
   * - SG13G2: 1 ns, 1e-6
     - none
     - none
     - 97 s
     - stopped at 2.0 µs (DR40)
   * - SG13G2: 0.5 ns, 1e-6
     - +0.1279
     - −0.1460
     - 704 s
     -
   * - SG13G2: 20 ns, 1e-5, breakpoints every 4 ns
     - +0.1181
     - −0.1478
     - 36 s
     - reltol 1e-5 misses the record by 0.012 %
   * - SG13G2: 5 ns, 1e-5, breakpoints every 4 ns
     - +0.1269
     - −0.1480
     - 74 s
     -
   * - SG13G2: 20 ns, 1e-5, breakpoints every 4 ns over all of t2
     - +0.1265
     - −0.1481
     - 243 s
     -
   * - SG13G2: 20 ns, 1e-6, breakpoints every 4 ns (committed)
     - +0.1305
     - −0.1435
     - 41 s
     -
   * - SG13G2: 5 ns, 1e-6, breakpoints every 1 ns
     - +0.1306
     - −0.1432
     - 169 s
     -
   * - SG13G2: 5 ns, 1e-7, breakpoints every 1 ns (reference)
     - +0.1307
     - −0.1430
     - 161 s
     -

The rows of the first settings, of 5 ns, 2 ns and 1 ns with 1e-6, of 20 ns with trtol 1 and of 0.5 ns with 1e-7 ran with the earlier junction probe (the difference of the two ends), the others with a probe on each end. The committed and reference rows ran with KLU and abstol 1e-12 as committed, and the others with the default solver and abstol 1e-14 unless they say otherwise, except the SG13G2 rows with breakpoints, which ran with abstol 1e-12. On the SKY130 schematic the committed settings read +0.232214 % with the default solver and abstol 1e-14, against +0.232261 % as committed.

The first try at breakpoints used a pulse without a flat top, from which ngspice lays only the first breakpoint, and read +0.1874 % on SKY130 like 20 ns alone. On the extracted SKY130 pair at tt, the first settings read +0.1857 % in 111 s, 2 ns with 1e-6 and KLU +0.2662 % in 217 s, and the committed settings +0.2694 % in 53 s with KLU and 217 s without it.

Before the trim capacitor, on the extracted pairs with wire resistance (``study/convergence.py --corners tt,ss,ff,sf,fs`` on the netlists of ``signoff extract``), both settings completed at every corner. The table gives the held error of the worse chop state at both settings and the largest change of any of the four figures.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Corner
     - SKY130 committed %
     - SKY130 reference %
     - SKY130 largest change %
     - SG13G2 committed %
     - SG13G2 reference %
     - SG13G2 largest change %
   * - tt
     - +0.27064
     - +0.26956
     - 0.00114
     - +0.22965
     - +0.22990
     - 0.00101
   * - ss
     - +0.28183
     - +0.28076
     - 0.00132
     - +0.31882
     - +0.31939
     - 0.00097
   * - ff
     - +0.26481
     - +0.26357
     - 0.00124
     - +0.12731
     - +0.12782
     - 0.00122
   * - sf
     - +0.28450
     - +0.28351
     - 0.00116
     - +0.19184
     - +0.19208
     - 0.00090
   * - fs
     - +0.25603
     - +0.25499
     - 0.00119
     - +0.25307
     - +0.25381
     - 0.00074

With the trim capacitor and the transfer (DR37, DR39) the record covers ``xfer_diff_pct`` as well. It was run again on the extracted pairs of this change at all five corners, with the committed runs taking 49 s to 102 s and the reference runs 179 s to 260 s. Both settings completed everywhere, and the largest change of any figure was 0.00131 % on SKY130 (ff) and 0.00146 % on SG13G2 (tt). On the schematics at tt (``tests/test_convergence.py``) it was 0.00138 % and 0.00047 %. The table gives the held error of the worse chop state at both settings and the largest change of any of the six figures.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Corner
     - SKY130 committed %
     - SKY130 reference %
     - SKY130 largest change %
     - SG13G2 committed %
     - SG13G2 reference %
     - SG13G2 largest change %
   * - tt
     - −0.00384
     - −0.00475
     - 0.00104
     - +0.01680
     - +0.01711
     - 0.00146
   * - ss
     - −0.00984
     - −0.01088
     - 0.00124
     - +0.10314
     - +0.10369
     - 0.00095
   * - ff
     - +0.00766
     - +0.00659
     - 0.00131
     - −0.13764
     - −0.13687
     - 0.00079
   * - sf
     - +0.01898
     - +0.01776
     - 0.00122
     - −0.02226
     - −0.02136
     - 0.00130
   * - fs
     - −0.02375
     - −0.02466
     - 0.00107
     - +0.03157
     - +0.03280
     - 0.00132
