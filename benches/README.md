# Testbenches

The testbenches that signoff runs on the extracted cells are kept here as plain ngspice decks with control scripts, with their own small post scripts where a figure needs one. They share no code with the sizing tool and never import it, so that a mistake in the tool's view of the circuit cannot hide in the sign-off view. A test fails if a file here names the package.

## discharge

`discharge.sp` runs one sample of `cb_pair` with `vb_branch` at 125 °C. Both sides and the VB branch are precharged until 1.9 µs. The VB branch discharges for 1 µs from 2 µs, the t2 side for 32 µs from 4 µs and the t1 side for 1 µs centred in the t2 window. The lower plate of the t2 side's trim capacitor is grounded from 2 µs until 100 ns after its window ends, and the t1 side's stays floating. At the end of each window the base is handed from ground to VB with no gap, and the pair is read 0.5 µs after t2 ends. 5 ns after the read both bases let go of VB and return to VDD 2 ns later, the bottom plates are released 190 ns after the read, and the transfer starts 10 ns after that. The deck runs twice, once with t1 on side 1 and once with t1 on side 2 (the two chop states).

The transfer runs for 8 µs into an ideal virtual ground: each output is held by a voltage source at the input level `vin` (0.55 V, the level of the design review's transfer run, because the first integrator and its level are not built yet). Chop state 0 transfers in bitstream state 0, with both outputs at `vin`. Chop state 1 transfers in bitstream state 1, where the t1 side is grounded, here by a 0 V source on its output. The two other pairings of chop and bitstream state are not run. With both bases at VDD no PNP conducts in the transfer whatever the input level, and the deck reports the charge that each junction draws from its sampling node through the transfer.

The reference is m·VT·ln 32 from two operating points of the kit's reference devices (`pair_reference`, as many BJTs in parallel as on each side), biased by ideal currents I1 and I1/32 with the substrate junction at zero bias. I1 is the current at which these devices take the t1 side's own junction voltage 1 ns before its window closes, found by Newton steps on the exponential law from a first guess out of the sampling node's slope. VT is kT/q at the simulated temperature. Through each transient the reference devices sit unbiased behind a 1 Ω shunt, because a tight run once stopped on the node of the biased I1/32 device, and they are biased only for the operating points that follow.

The deck is the same on both kits. The pair keeps one port list, and each kit's adapter in `kits/` (which signoff includes in every simulation through `[spice] include`) brings out the sampling nodes (`samp1`, `samp2`: the PNP emitters on SKY130, the NPN collectors on SG13G2) and the two ends of each side's junction (`anode1`, `cathode1`, `anode2`, `cathode2`), and gives `pair_reference`. The deck takes each junction voltage as the difference of its two ends. A probe of the difference itself sits near 0 V while both ends are near VDD, and its convergence test then stopped tight transients. On SG13G2 the adapter also sets the node shunt that lets the operating points converge.

| figure | unit | meaning |
|---|---|---|
| `dvbe_error_pct` | % | held ΔVBE against the reference (the dvbe_error row) |
| `window_error_pct` | % | ΔVBE of the two emitters at their window ends against the reference |
| `after_window_ns` | ns | charge drawn by the t1 side's BJT after its window end, as time at I1, from the exponential law between the reference points |
| `kick_mv` | mV | largest departure of the t2 side from its own straight line while the t1 side opens and closes |
| `step1_mv`, `step2_mv` | mV | rise of each side's emitter over 200 ns after its window end, with the conduction after the window added back |
| `vb_drift_mv` | mV | change of VB from the end of its own window to the read |
| `vbe1_mv`, `vbe2_mv`, `dvbe_mv` | mV | held values |
| `m`, `ratio` | | emission coefficient between I1 and I1/32, and I1/I2 at the two window ends |
| `dvbe_vs_kt_pct` | % | held ΔVBE against kT/q·ln 32 |
| `dvbe_ideal_mv` | mV | the reference m·VT·ln 32 |
| `xfer_q1_fc`, `xfer_q2_fc` | fC | charge drawn through the junction of the t1 and the t2 side during the transfer, from the exponential law between the reference points |
| `xfer_diff_pct` | % | the difference of the two against C_S·ΔVBE of the reference, with the nominal C_S (`cs`) |

Each figure is printed for both chop states with a `chop0_` or `chop1_` prefix, and the plain names carry the state whose `dvbe_error_pct` has the larger magnitude (`worse_chop` says which).

A chop state counts only when its transient reached the read, its three operating points completed and every measure gave a value. Otherwise the deck prints `discharge: chop state N did not complete and prints no figures` in place of that state's figures. The plain names and `worse_chop` are printed only when both states completed, so a state that failed can never be taken as the smaller error. `study/run_discharge.sh` refuses a run that lacks either state, and signoff refuses it on ngspice's error lines and on the missing figures.

To run the bench outside signoff, on any pair of netlists and at one corner, use the study runner from the project root:

    study/run_discharge.sh build/netlists/sky130 build/study/discharge ss
    study/run_discharge.sh -p gap=1n build/netlists/sky130 build/study/gap ss
    study/run_discharge.sh -k sg13g2 -p t1start=1 build/netlists/sg13g2 build/study/start tt

The `-k` option names the kit (`sky130` by default), and the `-p` option overrides a parameter of the deck. The studies use these:

| parameter | default | meaning |
|---|---|---|
| `gap` | 0 | delay of the VB switch closing after the ground switch opens, negative for an overlap |
| `vbon` | 2 µs | start of the VB branch's window |
| `t1len` | 1 µs | length of the t1 window and of the VB branch's window |
| `tmax`, `pace`, `rtol`, `ttol` | 20 ns, 4 ns, 1e-6, 7 | time-step controls (see above) |
| `t1start` | 0 | 1 opens the t1 window together with the t2 window instead of centring it |
| `trim` | 1 | 0 leaves both trim capacitors floating, for studies of the floor |
| `trel` | 100 ns | release of the t2 side's trim capacitor after its window ends |
| `vin`, `txlen` | 0.55 V, 8 µs | input level and length of the transfer |
| `cs` | 8 pF | nominal C_S, for the first guess of I1 and the scale of `xfer_diff_pct` |

The `-t` option sets the temperature (125 °C by default), for the residual of the row at other temperatures:

    study/run_discharge.sh -t -40 build/netlists/sky130 build/study/cold tt

### Time step

The held value keeps the truncation error of the log-law discharge, most of all from the fast part of the t1 window, where each error is forgotten only in proportion to the time still to run. The deck's own time-step controls were therefore chosen from a convergence record (design review DR36, DR41). The transient takes steps of at most `tmax`, and a pulse source that drives only a 1 kΩ load lays breakpoints every `pace` through the t1 window and through the first microsecond of the t2 window. There the step stays below `pace`, and elsewhere the LTE control lets it grow to `tmax`. KLU is the solver, which runs the extracted pair about four times faster than the default with the same figures.

| parameter | committed | reference | meaning |
|---|---|---|---|
| `tmax` | 20 ns | 5 ns | largest time step |
| `pace` | 4 ns | 1 ns | breakpoint spacing in the t1 window and the first microsecond of t2 |
| `rtol` | 1e-6 | 1e-7 | reltol |
| `ttol` | 7 | 7 | trtol |

The reference takes a quarter of every step control and a tenth of reltol. The committed settings are converged when `dvbe_error_pct`, `window_error_pct` and `xfer_diff_pct` of both chop states move by at most 0.005 %, a fortieth of the row's limit, between the two. `study/convergence.py` runs both and fails otherwise:

    .venv/bin/python study/convergence.py build/netlists/sky130
    .venv/bin/python study/convergence.py --kit sg13g2 --corners ss build/extracted

`tests/test_convergence.py` runs it on the schematic of both kits at tt. The design review gives the record on the extracted pairs and the settings that were tried.

## leakage

`leakage.sp` puts `cb_pair` and `vb_branch` in the hold state at 125 °C and reads the DC current that each held node draws. Precharge, transfer, both trim capacitors and the VB branch are off, each base is at its hold level (VB on SKY130, ground on SG13G2), the bottom plates are grounded and the outputs sit at vdd/2. The t1 side's sampling node is held at VBE1, the t2 side's at VBE2 and VB at VBE1. VBE1 and VBE2 come from the reference devices (`pair_reference`) biased at I1 = VT·C_S/t1, with C_S = 8 pF and t1 = 1 µs, and at I1/32. A separate copy of one side's BJTs (`hold_reference` in the kit's adapter) is held at VBE1 in the same bias, so the device's own share can be told apart from the switches. The deck solves one operating point for each chop state and prints the raw voltages and currents, and `leakage.py` turns them into figures.

The sampling nodes are held through `hold_points`, a subcircuit of the kit's adapter that reaches them as global nodes, so other benches that include the adapter are not changed. A current is positive where it leaves the held node, which is where the leakage would discharge the node if it were not held. Each figure carries the chop state of larger magnitude, and the `chop0_` and `chop1_` figures give both states.

| figure | unit | meaning |
|---|---|---|
| `leak_t1_pa` | pA | current drawn from the t1 side's sampling node at VBE1 |
| `leak_t2_pa` | pA | current drawn from the t2 side's sampling node at VBE2 |
| `leak_bjt_pa` | pA | current drawn by one side's BJTs alone at VBE1 (on SG13G2, mostly the npn13G2's collector-substrate junction) |
| `leak_vb_pa` | pA | current drawn from VB at VBE1 by the VB branch, every T-switch middle node and, on SKY130, both bases |
| `leak_t1_chop`, `leak_t2_chop`, `leak_bjt_chop`, `leak_vb_chop` | | chop state of each figure |
| `vbe1_mv`, `vbe2_mv` | mV | held values from the reference devices |

The post script refuses a run, with exit status 1 and no figure printed, when a raw value is missing, printed twice or not a finite number, when the log holds an ngspice error, when a held node is more than 1 mV from its target, or unless VBE1 > VBE2 > 0.

The bench is not part of the sign-off configurations, because no specification row names its figures. You run it through signoff with the configurations in `study/`, which list it beside the same cells and adapter. Note that the tt, ss and fs corners are defined at other temperatures, so give 125 °C explicitly:

    signoff sim study/leakage_sg13g2.toml leakage --corner tt --schematic --at temp=125

On SG13G2 the hand value of `leak_bjt_pa` comes from the npn13G2 model card:

    python3 study/leak_bjt_hand.py --volts 0.451 --devices 1

The script sums the VBIC reverse junction currents on the collector with the card's temperature scaling, and adds the gmin that ngspice places across each of the three junctions on the collector (1.35 pA of 88.5 pA at tt with the default gmin of 1 pS). `tests/test_leakage.py` runs the bench at tt, takes the device count and gmin from the adapter, and holds the two within 1 %.
