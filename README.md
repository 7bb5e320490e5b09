# drawdown-sizer

drawdown-sizer sizes, lays out and checks the front end of a capacitively biased BJT temperature sensor on two open PDKs, SKY130 at 1.2 V and IHP SG13G2 at 1.0 V. The front end is the one of "A Sub-1 V Capacitively Biased BJT-Based Temperature Sensor With an Inaccuracy of ±0.15 °C (3σ) From −55 °C to 125 °C" (Sections II and IV): CB pairs whose BJTs are switched at the base, an auxiliary branch that holds the level VB, T-switches on every sampling node, and an auto-zeroed inverter-based first integrator of a charge-balancing ΔΣ modulator.

One sizing file per kit drives both views of each cell. The netlists are rendered from Jinja2 templates, and the layouts are drawn by generators that read the same sizes (Magic Tcl on SKY130, KLayout Python with the kit's PCells on SG13G2), so a changed size changes both.

## Set-up

You need Python 3.11 or later with `venv`, GNU Make, GNU patch (for one test), Magic, Netgen, KLayout, ngspice, the sky130A and ihp-sg13g2 PDKs under `$PDK_ROOT`, a Python with the `klayout` module named by `$PYTHON_EXE`, and the `signoff` command on your `PATH`. On a fresh machine two commands do all the set-up:

    make         # builds the SKY130 netlists and layouts and signs them off
    make test    # runs the tests

`make` creates the virtual environment `.venv`, renders `build/netlists/sky130/`, draws `build/layout/sky130/` and runs `signoff run signoff/frontend_sky130.toml`, which takes about three minutes on six cores and eight on two (see CI). `make KIT=sg13g2` does the same for SG13G2. Every package that the project imports (Jinja2 and NumPy, and pytest for the tests) is installed from PyPI under its own name. No package had to be replaced. The plan names spicelib for batch ngspice runs; the project calls `ngspice -b` through Python's subprocess instead (`src/drawdown_sizer/simulate.py`), because a run needs no more than a deck, a `.spiceinit` and the output text, so spicelib is not installed.

## Sign-off

The project is signed off by the machine's `signoff` command, which runs DRC, LVS, extraction and the testbenches on the extracted cells against the locked specification in `signoff/`. The project needs that command and does not carry its own copy. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason. That file is the one list of unmet figures and of parts of the specification that are not built yet.

## Cells

| cell | contents |
|---|---|
| `cb_pair` | two CB branches (sides 1 and 2), each with an 8 pF sampling capacitor of MIM units placed common-centroid across the pair, a trim capacitor hung from its sampling node, its BJTs in one array with a dummy ring and a guard ring, the base switches, a precharge T-switch from VDD, a transfer T-switch to its output and a bottom-plate switch to ground, and a switch that joins the two bottom plates during the transfer |
| `vb_branch` | the auxiliary branch, discharged for t1 through a switch in series with its BJT, that holds VB on its own 8 pF capacitor |

The two kits differ in the BJT and the base switching:

| item | SKY130 | SG13G2 |
|---|---|---|
| supply | 1.2 V | 1.0 V |
| BJT a side | two sky130_fd_pr__pnp_05v5_W3p40L3p40, emitter on C_S | one npn13G2, collector on C_S, emitter and substrate at ground |
| base through the window | ground | joined to the collector by two transmission gates in series |
| base outside the window | VDD until 2 ns before the window, VB after it | ground, through a T-switch |
| capacitor unit | cap_mim_m3_1, 22.2 µm square | cap_cmim, 25.8 µm square |
| layout generators | Magic Tcl, `layout/sky130/` | KLayout Python with the kit's PCells, `layout/sg13g2/` |

### cb_pair ports

| port | direction | function |
|---|---|---|
| `vdd`, `vss` | supply | analog supply (1.2 V on SKY130, 1.0 V on SG13G2) and ground |
| `vb` | input | level from `vb_branch`: the SKY130 base's cut-off level, and on both kits the middle node of every T-switch while it is off |
| `out1`, `out2` | output | the two sides' sampling nodes, through the transfer T-switches |
| `prech1`, `prech1_b` | input | precharge of side 1 to VDD (asserted high, with its complement) |
| `base_vdd1_b` | input | SKY130: side 1 base to VDD (asserted low) |
| `base_gnd1` | input | side 1 discharge window: on SKY130 the base to ground, on SG13G2 the base to the collector |
| `base_vb1`, `base_vb1_b` | input | SKY130: side 1 base to VB |
| `prech2` ... `base_vb2_b` | input | the same for side 2 |
| `xfer`, `xfer_b` | input | transfer of both sides to the outputs, with the two bottom plates joined |
| `bot_gnd` | input | each side's bottom plate to ground through its own switch, released during the transfer |
| `trim1`, `trim1_b` | input | side 1 trim capacitor's lower plate to ground through a T-switch (asserted high, with its complement), while side 1 has the t2 role |
| `trim2`, `trim2_b` | input | the same for side 2 |

The SG13G2 pair keeps these ports, so that one testbench drives both kits. On SG13G2 `base_gnd1` alone sets the base (a local inverter makes its complement), and `base_vdd1_b`, `base_vb1`, `base_vb1_b` and their side 2 twins reach no device.

On SKY130 the base of each side must be held at exactly one level at a time: VDD during the transfer, precharge and wait, ground during its discharge window and VB from the end of the window until the transfer is about to start. The base must reach VB no later than the ground switch opens (`base_vb1` rising no later than `base_gnd1` falling). If the base floats even briefly, the turn-off charge of the 50 µm ground switch pulls it below ground and the PNP goes on conducting at many times I1. Before the transfer, VB lets go and VDD takes the base a few nanoseconds later (the testbench gives 2 ns), so that no PNP conducts while the input level pulls its emitter up. During the transfer the two sampling capacitors are in series between `out1` and `out2` with their bottom plates joined and floating, so only the differential charge is passed on.

The trim capacitor follows the role, not the side. Its lower plate is set to VDD through every precharge. On the side that has the t2 role, `trim` is asserted after the precharge ends and before the window opens, and released after the base has reached VB at the window's end, before the read (the testbench asserts it at 2 µs and releases it 100 ns after the window ends). On the side that has the t1 role it is never asserted. The t2 current then comes out larger by C_T/C_S, which cancels the current ratio above 32 and the larger base step of the t1 side (design review DR37). The clock generator swaps the two `trim` signals with the chop state.

### vb_branch ports

| port | direction | function |
|---|---|---|
| `vdd`, `vss` | supply | as above |
| `vb` | output | the held cut-off level |
| `vb_prech_b` | input | precharge of the holding capacitor (asserted low) |
| `vb_dis`, `vb_dis_b` | input | switch in series with the BJT (to the PNP's emitter on SKY130, the NPN's collector on SG13G2), closed for the t1 window |

## Testbenches

The discharge testbench (`benches/discharge.sp`, described in `benches/README.md`) measures the dvbe_error row: ΔVBE held on the pair just before its transfer at 125 °C, against m·VT·ln 32 from DC points of the same BJTs at I1 and I1/32. It runs both chop states and reports the worse. After the read it transfers the pair for 8 µs into an ideal virtual ground and reports the charge that each junction draws there (design review DR39). It is one deck for both kits: each kit's adapter in `benches/kits/` brings out the sampling nodes and the ends of each junction and gives the reference devices. The VB branch is discharged for t1 before the pair's windows open, and the clock generator must keep that order.

The held value keeps the truncation error of the fast part of each discharge, so the testbench's time step is set by a convergence record (design review DR36). It takes steps of at most 20 ns, lays breakpoints every 4 ns through the t1 window and the first microsecond of t2, and runs with reltol 1e-6. Its figures move by at most 0.0013 % against a quarter of every step and a tenth of reltol, on the schematics at tt and on the extracted pairs at all five corners. The first settings (a 20 ns step everywhere and reltol 1e-5) read the row 0.08 % to 0.17 % low, and both kits' earlier passes came from that. A chop state whose transient, operating points or measures fail prints no figures, and the worse-state figures need both states.

### SKY130

These are the figures of `signoff run signoff/frontend_sky130.toml` on the extracted cells with the converged testbench. signoff extracts `cb_pair` with its wire resistance, because the discharge loops carry milliamperes as each window opens. The row's limit is ±0.2 %, and it is met at every corner in both chop states. These figures hold for the testbench's own conditions: ideal control edges of 0.2 ns with each complement switching with its signal, t1 centred in t2 and the read 0.5 µs after t2 ends. Slower or skewed control edges and a longer hold before the transfer both lower the held error.

| corner | held error, state 0 | held error, state 1 | window-end error, state 0 | window-end error, state 1 | conduction after the window | VB drift |
|---|---|---|---|---|---|---|
| tt | −0.004 % | +0.001 % | −0.138 % | −0.142 % | 0.11 ns | −29.6 mV |
| ss | −0.010 % | −0.004 % | −0.143 % | −0.146 % | 0.11 ns | −31.2 mV |
| ff | +0.005 % | +0.008 % | −0.129 % | −0.135 % | 0.17 ns | −32.1 mV |
| sf | +0.015 % | +0.019 % | −0.127 % | −0.132 % | 0.12 ns | −31.5 mV |
| fs | −0.024 % | −0.019 % | −0.144 % | −0.149 % | 0.12 ns | −29.2 mV |

Without the trim capacitor the pair read +0.250 % to +0.285 %. The same testbench with ideal switches and no trim gives a floor of +0.218 % to +0.219 % at tt, ss, ff and sf with 8 pF a side, and +0.230 % to +0.249 % with 4 pF. About half of it is the current ratio at the window ends, 32.16 against 32 (window-end error +0.11 %), which the stored charge of the PNP makes by delaying the start of each discharge. The rest is the base step at the cut-off, which couples more charge through the forward-biased junction of the t1 side than through that of the t2 side. The 6.4 µm trim capacitor (85.8 fF, 1.07 % of C_S) lowers the held error by about 0.26 % (design review DR37). The transfer then passes the held value. With ideal switches, the charge that it delivers into an ideal virtual ground moves with the held ΔVBE within 0.001 % when the trim is switched in (`study/transfer_charge.py`). When the t1 side opens, its dump lifts the shared ground and moves the other side's sampling node by 9.5 mV to 12.2 mV for about a nanosecond, against the 1 mV that the plan allows, which stays open in `signoff/pending`.

At tt the held error is +0.52 % (state 0) and +0.54 % (state 1) at −40 °C, and −0.090 % and −0.074 % at 27 °C (`study/run_discharge.sh -t` on the same extraction). On the schematic at tt the trim lowers the window-end error by 0.306 % to 0.308 % at −40, 27 and 125 °C, a fixed part of ΔVBE that the 1-point trim at 27 °C takes out. It lowers the held error by 0.226 %, 0.241 % and 0.262 %, because the charge of its ground switch, which opens after the window, shifts the t2 sample by about 55 µV whatever the temperature. The rise at −40 °C comes from the base, which settles to VB slowly there, and is left to the clock boosters. The built pair already fails the conversion at −40 °C (`cold_conversion`), because its transfer T-switches do not pass the held sample into an input level near mid-rail within a sample, which waits for the clock boosters.

Two planted faults guard the switches. `base_switch_min_width` (the base-to-ground switch at 0.42 µm) reads −0.264 % (tt), −0.381 % (ss), −0.149 % (ff), +0.729 % (sf) and −1.579 % (fs), so signoff's fault check catches it at ss, sf and fs. `tswitch_single_device` collapses each T-switch on a sampling node into one device, including the ground switch of the trim capacitor's lower plate. It moves the row by at most 0.071 % (sf), and the row is still met, so it stays listed in `signoff/pending`.

### SG13G2

These are the figures of `signoff run signoff/frontend_sg13g2.toml` on the extracted cells, with `cb_pair` extracted with its wire resistance and the converged testbench. The row's limit is ±0.2 %, and it is met at every corner in both chop states.

| corner | held error, state 0 | held error, state 1 | window-end error, state 0 | window-end error, state 1 | kick on the idle side | VB drift |
|---|---|---|---|---|---|---|
| tt | +0.017 % | +0.013 % | −0.109 % | −0.111 % | 0.64 mV | −53.9 mV |
| ss | +0.103 % | +0.100 % | +0.041 % | +0.041 % | 0.56 mV | −11.4 mV |
| ff | −0.121 % | −0.138 % | −0.239 % | −0.237 % | 0.69 mV | −201.7 mV |
| sf | −0.018 % | −0.022 % | −0.133 % | −0.135 % | 0.63 mV | −10.9 mV |
| fs | +0.032 % | +0.028 % | −0.096 % | −0.097 % | 0.64 mV | −111.5 mV |

Without the trim capacitor the pair read +0.121 % to +0.319 %. On SG13G2 the CB law itself leaves little, because the npn13G2's stored charge is small. Most of the error is what the centred window leaves of the leakage common to both sides, and the spread over the corners follows the leakage. The 6.8 µm trim capacitor (70.4 fF, 0.88 % of C_S) lowers the held error by 0.21 % to 0.26 % and centres the corners in the limit. Its lower plate's precharge pfet is the kit's narrowest, because in the t1 role the plate floats through the hold and passes the pfet's drain leakage on to the sampling node (design review DR44). At tt the held error is −0.246 % (state 0) and −0.254 % (state 1) at −40 °C, and −0.234 % and −0.237 % at 27 °C (`study/run_discharge.sh -k sg13g2 -t` on the same extraction). The rise of about 0.25 % of ΔVBE from 27 °C to 125 °C is the leakage residue, which grows with temperature, and a 1-point trim at 27 °C does not take it out.

The centred window removed 0.40 % to 0.48 % of error on the pair before the trim capacitor, against the t1 window opened at the start of t2. Most of that leakage is the npn13G2's own collector-to-substrate current. The leakage testbench puts that current at 88.8 pA a device at 125 °C (`leak_bjt_pa`, tt), against 88.5 pA from the model card (`study/leak_bjt_hand.py`). VB falls by up to 202 mV over a sample at ff, because every nfet that ties a T-switch's middle node to VB leaks from it. On SG13G2 VB only has to keep those nodes near mid-rail, which it does. The kick on the idle side stays under the 1 mV that the plan allows.

Both planted faults are caught. The base switch at the kit's least width (`base_switch_min_width`) reads −0.043 % (tt), +0.585 % (ss), −0.161 % (ff), −0.035 % (sf) and −0.054 % (fs), so it fails the row at ss. With each T-switch on a sampling node collapsed into one device (`tswitch_single_device`), the row reads −1.610 % (tt), +0.111 % (ss), −7.446 % (ff), −0.348 % (sf) and −3.579 % (fs) in the worse chop state. The same fault without the trim capacitor moved the row by at most 0.023 %, so most of the change comes from the single ground switch on the trim capacitor's lower plate, which floats through the hold in the t1 role. That part was not run on its own.

## Equation models

`src/drawdown_sizer/models.py` holds the equation models: the decay law of one CB branch, the ΔVBE and current ratio it implies for a time ratio of 32, the sampled noise m·kT/(2·C_S), and the linearisation μ_lin = α·μ/((α + α_trim)·μ + 3), T = A·μ_lin − B with the fit of A, B and α and the 1-point trim α_trim. `drawdown-sizer models --kit KIT` checks each against ngspice on one CB branch with ideal switches and an ideal C_S (test decks only, rendered from `src/drawdown_sizer/templates/checks/`), one thread a run and a run folder a worker under `build/models/KIT/`. It prints each figure and its bound as it goes, and exits 1 when a row misses its bound without being listed in `signoff/pending`. `make models KIT=...` runs it and `make test` runs it on both kits at the typical corner.

- The branch device's DC points and its capacitance at 1 kHz are taken every 5 mV from 0.2 V to VDD at −40, 27 and 125 °C.
- m and IS are fitted over the currents that the window from 0.2 µs to 64 µs passes. Over the same currents V is fitted as a cubic in ln I, which carries the change of m with current.
- The device's own charge is fitted from the capacitance points: a junction part, and a charge τ·I stored per ampere. That charge delays the start of each discharge by τ·ln(I_top/I), where I_top is the DC current at VDD (design review DR34).

The figures of both kits are in `doc/models_sky130.md` and `doc/models_sg13g2.md`, written by the command named on their first line. All four rows are met on both kits:

| row | bound | SKY130 | SG13G2 |
|---|---|---|---|
| decay law, 0.2 µs to 64 µs, −40, 27 and 125 °C | 1 mV | +0.447 mV | +0.223 mV |
| ΔVBE for ratio 32, same temperatures | 0.1 % | +0.021 % | +0.039 % |
| sampled noise against .noise (white part), same temperatures | 5 % | −0.17 % | −0.13 % |
| linearisation fit, seven temperatures at the typical corner | 0.05 °C (SKY130), 0.25 °C (SG13G2) | −0.029 °C | −0.083 °C |

The decay law with m and IS alone, as the reference design's equation (1) writes it, is 1.12 mV off at 0.2 µs at 125 °C on SKY130, and the ΔVBE it implies is 0.18 % off at −40 °C. The decay transient runs with steps of at most 1 ns and reltol 1e-7. At 125 °C it agrees with a run at 0.25 ns and 1e-8 within 11 µV and 0.0018 % on SG13G2 and within 4 µV and 0.0007 % on SKY130, inside a fortieth of the decay law's and the ratio's bounds (`tests/test_modelcheck.py`). Its first settings, 2 ns and 1e-6, were 46 µV and 0.0075 % off on SG13G2. The SKY130 PNP's 1/f noise at the static branch is as large as its white noise from 1 Hz (DR35), and the model does not carry it.

## Layout

The generators are run by `drawdown-sizer layout --kit KIT`. On SKY130 it writes the sizing as Tcl (`build/layout/sky130/sizing.tcl`) and calls Magic once per cell. On SG13G2 it writes the sizing as JSON (`build/layout/sg13g2/sizing.json`) and runs `layout/sg13g2/CELL.py` in `$PYTHON_EXE`, which draws with `klayout.db` and the kit's SG13_dev PCells. Devices come from the PDKs' device generators and no kit cell is copied. The GDS files stay in `build/` and are never committed. Each side's trim capacitor is drawn beside its own switch block, under it on SKY130 and right of the collector spine on SG13G2, and the two sides mirror each other. Its top plate joins the sampling node by a short straight wire, because that wire adds to the node's capacitance, and the two floating lower plates are kept apart.

The SG13G2 `cb_pair` generator is written for one NPN a side, side 1 left of side 2 in the middle of the array, and capacitor rows with side 1 at both ends. It refuses other patterns. In each side's switch block the collector takes the lowest track of every row with a ground track beside it, and a ground lane runs between the collector and base lanes up to the NPNs. The base step at the end of each window then reaches the sampling node through less than 1 fF (design review DR33). Side 1's outer capacitor units are reached round the top of the array, and a plate on side 2's collector (`TRIM_HEIGHT` in `layout/sg13g2/cb_pair.py`) evens the two collectors' capacitance. It was set from extractions of this layout and must be set again when the routing or the unit size changes. The kit's PCell code writes each preprocessed module under a fixed name in the temporary folder, so two generators that run at once (signoff's fault builds do) broke each other. Each generator therefore gives the kit's code a temporary folder of its own.

## CI

`.ci/run` installs what it uses, runs `make test`, rebuilds the netlists and layouts of each kit, runs `signoff run` on each kit and prints the time of each group and of the whole run. It must end within 60 minutes on a machine with two cores. These are the times of two clean-clone runs of this change made side by side with an empty HOME, one pinned to two cores (`taskset -c 0,1`) and one to six. The signoff groups are the times that signoff prints for each check, with DRC, LVS and extraction added up.

| group | SKY130, 2 cores | SKY130, 6 cores | SG13G2, 2 cores | SG13G2, 6 cores |
|---|---|---|---|---|
| build (netlists and layouts) | 2 s | 3 s | 3 s | 3 s |
| DRC, LVS and extraction in signoff | 42 s | 35 s | 123 s | 105 s |
| discharge testbench, five corners | 242 s | 115 s | 235 s | 146 s |
| faults (two, each rebuilt, extracted and run at five corners) | 247 s | 130 s | 364 s | 221 s |
| signoff, whole | 490 s | 246 s | 600 s | 367 s |

The tests of both kits took 437 s on two cores and 397 s on six, because the convergence records run the tight settings one after the other. Installing took 18 s. The whole run took 1550 s (25.8 min) on two cores and 1033 s on six. One run of the discharge testbench, both chop states on one core, takes 49 s to 102 s on an extracted pair at the committed settings and 179 s to 260 s at the reference settings (`study/convergence.py`).

The plan's budget was set before the testbench was converged (design review DR41). Re-sized from these times, the budget per kit on two cores is:

| group | measured per kit | budget per kit |
|---|---|---|
| build, DRC, LVS and extraction | 0.7 min (SKY130), 2.1 min (SG13G2) | 3 min |
| deterministic testbenches at five corners | 4.0 min and 3.9 min for the discharge testbench | 6 min |
| inaccuracy, 20 samples at three corners | not built yet | 5 min |
| faults | 4.1 min and 6.1 min for two | 9 min for three |
| tests | 7.3 min for both kits | 8 min for both kits |

The tests grew past the 7 minutes they had been given, with the layout tests that draw the smallest and largest trim capacitors and the transfer checks, so they now have 8. That is 54 minutes on two cores with both kits, which leaves 6 minutes in hand.

## Documents

`doc/design_review.rst` lists the findings of the plan's design review and of later cases, with the fix and the test or run that covers each one.

The decks in `study/` answer single design questions with short ngspice runs, and the review table quotes their figures.
