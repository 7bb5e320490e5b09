# Testbenches

The testbenches that signoff runs on the extracted cells are kept here as plain ngspice decks with control scripts, with their own small post scripts where a figure needs one. They share no code with the sizing tool and never import it, so that a mistake in the tool's view of the circuit cannot hide in the sign-off view. A test fails if a file here names the package.

## discharge

`discharge.sp` runs one sample of `cb_pair` with `vb_branch` at 125 °C. Both sides and the VB branch are precharged until 1.9 µs. The VB branch discharges for 1 µs from 2 µs, the t2 side for 32 µs from 4 µs and the t1 side for 1 µs centred in the t2 window. At the end of each window the base is handed from ground to VB with no gap, and the pair is read 0.5 µs after t2 ends, where the transfer would start. The deck runs twice, once with t1 on side 1 and once with t1 on side 2 (the two chop states).

The reference is m·VT·ln 32 from two operating points of two PNPs in parallel, as on each side, biased by ideal currents I1 and I1/32 with base and collector at ground. I1 is the current at which these PNPs take the t1 side's own emitter-base voltage 1 ns before its window closes, found by Newton steps on the exponential law from a first guess out of the emitter's slope. VT is kT/q at the simulated temperature.

| figure | unit | meaning |
|---|---|---|
| `dvbe_error_pct` | % | held ΔVBE against the reference (the dvbe_error row) |
| `window_error_pct` | % | ΔVBE of the two emitters at their window ends against the reference |
| `after_window_ns` | ns | charge drawn by the t1 side's PNP after its window end, as time at I1, from the exponential law between the reference points |
| `kick_mv` | mV | largest departure of the t2 side from its own straight line while the t1 side opens and closes |
| `step1_mv`, `step2_mv` | mV | rise of each side's emitter over 200 ns after its window end, with the conduction after the window added back |
| `vb_drift_mv` | mV | change of VB from the end of its own window to the read |
| `vbe1_mv`, `vbe2_mv`, `dvbe_mv` | mV | held values |
| `m`, `ratio` | | emission coefficient between I1 and I1/32, and I1/I2 at the two window ends |
| `dvbe_vs_kt_pct` | % | held ΔVBE against kT/q·ln 32 |
| `dvbe_ideal_mv` | mV | the reference m·VT·ln 32 |

Each figure is printed for both chop states with a `chop0_` or `chop1_` prefix, and the plain names carry the state whose `dvbe_error_pct` has the larger magnitude (`worse_chop` says which).

To run the bench outside signoff, on any pair of netlists and at one corner, use the study runner from the project root:

    study/run_discharge.sh build/netlists/sky130 build/study/discharge ss
    study/run_discharge.sh -p gap=1n build/netlists/sky130 build/study/gap ss

The `-p` option overrides a parameter of the deck. The studies use these:

| parameter | default | meaning |
|---|---|---|
| `gap` | 0 | delay of the VB switch closing after the ground switch opens, negative for an overlap |
| `vbon` | 2 µs | start of the VB branch's window |
| `t1len` | 1 µs | length of the t1 window and of the VB branch's window |
