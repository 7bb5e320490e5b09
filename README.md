# drawdown-sizer

drawdown-sizer sizes, lays out and checks the front end of a capacitively biased BJT temperature sensor on two open PDKs, SKY130 at 1.2 V and IHP SG13G2 at 1.0 V. The front end is the one of "A Sub-1 V Capacitively Biased BJT-Based Temperature Sensor With an Inaccuracy of ±0.15 °C (3σ) From −55 °C to 125 °C" (Sections II and IV): CB pairs whose PNPs are switched at the base, an auxiliary branch that holds the cut-off level VB, T-switches on every sampling node, and an auto-zeroed inverter-based first integrator of a charge-balancing ΔΣ modulator.

One sizing file per kit drives both views of each cell. The netlists are rendered from Jinja2 templates, and the layouts are drawn by Magic Tcl generators that read the same sizes, so a changed size changes both.

## Set-up

You need Python 3.11 or later with `venv`, GNU Make, Magic, Netgen, KLayout, ngspice, the sky130A PDK under `$PDK_ROOT` and the `signoff` command on your `PATH`. On a fresh machine two commands do all the set-up:

    make         # builds the SKY130 netlists and layouts and signs them off
    make test    # runs the tests

`make` creates the virtual environment `.venv`, renders `build/netlists/sky130/`, draws `build/layout/sky130/` and runs `signoff run signoff/frontend_sky130.toml`, which takes about four minutes on 8 cores. Every package that the project imports (Jinja2, and pytest and NumPy for the tests and studies) is installed from PyPI under its own name. No package had to be replaced.

## Sign-off

The project is signed off by the machine's `signoff` command, which runs DRC, LVS, extraction and the testbenches on the extracted cells against the locked specification in `signoff/`. The project needs that command and does not carry its own copy. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason. That file is the one list of unmet figures and of parts of the specification that are not built yet.

## Cells

| cell | contents |
|---|---|
| `cb_pair` | two CB branches (sides 1 and 2), each with an 8 pF sampling capacitor of MIM units placed common-centroid across the pair, two PNPs in one array with a dummy ring and a guard ring, base switches to VDD, ground and VB, a precharge T-switch from VDD, a transfer T-switch to its output and a bottom-plate switch to ground, and a switch that joins the two bottom plates during the transfer |
| `vb_branch` | the emitter-switched auxiliary branch, discharged for t1, that holds VB on its own 8 pF capacitor |

### cb_pair ports

| port | direction | function |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V analog supply and ground (the PNP collectors are the substrate) |
| `vb` | input | cut-off level from `vb_branch`, also the middle node of every T-switch while it is off |
| `out1`, `out2` | output | the two sides' sampling nodes, through the transfer T-switches |
| `prech1`, `prech1_b` | input | precharge of side 1 to VDD (asserted high, with its complement) |
| `base_vdd1_b` | input | side 1 base to VDD (asserted low) |
| `base_gnd1` | input | side 1 base to ground, the discharge window |
| `base_vb1`, `base_vb1_b` | input | side 1 base to VB |
| `prech2` ... `base_vb2_b` | input | the same for side 2 |
| `xfer`, `xfer_b` | input | transfer of both sides to the outputs, with the two bottom plates joined |
| `bot_gnd` | input | each side's bottom plate to ground through its own switch, released during the transfer |

The base of each side must be held at exactly one level at a time: VDD during precharge and wait, ground during its discharge window and VB from the end of the window until the transfer ends. The base must reach VB no later than the ground switch opens (`base_vb1` rising no later than `base_gnd1` falling). If the base floats even briefly, the turn-off charge of the 50 µm ground switch pulls it below ground and the PNP goes on conducting at many times I1. During the transfer the two sampling capacitors are in series between `out1` and `out2` with their bottom plates joined and floating, so only the differential charge is passed on.

### vb_branch ports

| port | direction | function |
|---|---|---|
| `vdd`, `vss` | supply | as above |
| `vb` | output | the held cut-off level |
| `vb_prech_b` | input | precharge of the holding capacitor (asserted low) |
| `vb_dis`, `vb_dis_b` | input | emitter switch, closed for the t1 window |

## Testbenches

The discharge testbench (`benches/discharge.sp`, described in `benches/README.md`) measures the dvbe_error row: ΔVBE held on the pair just before its transfer at 125 °C, against m·VT·ln 32 from DC points of the same PNPs at I1 and I1/32. It runs both chop states and reports the worse. The VB branch is discharged for t1 before the pair's windows open, and the clock generator must keep that order.

These are the figures of `signoff run signoff/frontend_sky130.toml` on the extracted cells, worse chop state (state 1 at every corner). signoff extracts `cb_pair` with its wire resistance, because the discharge loops carry milliamperes as each window opens. The row's limit is ±0.2 %.

| corner | held error | window-end error | conduction after the window | VB drift | held error, capacitance only |
|---|---|---|---|---|---|
| tt | +0.186 % | +0.058 % | 0.11 ns | −28.6 mV | +0.164 % |
| ss | +0.199 % | +0.064 % | 0.11 ns | −30.2 mV | +0.175 % |
| ff | +0.177 % | +0.054 % | 0.16 ns | −30.8 mV | +0.157 % |
| sf | +0.199 % | +0.067 % | 0.12 ns | −30.2 mV | +0.165 % |
| fs | +0.171 % | +0.052 % | 0.12 ns | −28.2 mV | +0.154 % |

The same testbench with ideal switches gives a floor of +0.12 % to +0.14 % at tt, ss, ff and sf. Most of the floor and of the held error is the base step at the cut-off, which couples more charge through the forward-biased junction of the t1 side than through that of the t2 side. The design review (`doc/design_review.rst`, DR2, DR18, DR20, DR28) gives the analysis and the recorded attempts. When the t1 side opens, its dump lifts the shared ground and moves the other side's sampling node by 9.5 mV to 11.8 mV for about a nanosecond, against the 1 mV that the plan allows, which stays open in `signoff/pending`.

Two planted faults guard the switches. `base_switch_min_width` (the base-to-ground switch at 0.42 µm) fails the row at ss, sf and fs. `tswitch_single_device` (each T-switch on a sampling node collapsed into one device) moves the row by at most 0.0011 %, so it is a listed miss in `signoff/pending`.

## Layout

The generators in `layout/sky130/` are run by `drawdown-sizer layout`, which writes the sizing as Tcl (`build/layout/sky130/sizing.tcl`) and calls Magic once per cell. Devices come from the PDK's device generators and no kit cell is copied. The GDS files stay in `build/` and are never committed.

## Documents

`doc/design_review.rst` lists the findings of the plan's design review and of later cases, with the fix and the test or run that covers each one.

The decks in `study/` answer single design questions with short ngspice runs, and the review table quotes their figures.
