# Studies

The decks here answer one design question each, with the shortest run that shows the answer. Some use ideal switches, amplifiers or sources, so they are test decks only and never part of a signed-off block. Their figures are quoted in the design review table with the deck that made them. You run them from the project root with ngspice in batch mode, after `make netlists layout` where a deck reads the built cells.

| deck | question | command |
|---|---|---|
| `cb_chop_ratio.sp` | the ΔVBE error with ideal switches at 125 °C, in both chop states, with equal and unequal sampling capacitors | `ngspice -b study/cb_chop_ratio.sp` |
| `cb_common_mode.sp` | the common-mode step that the floating transfer leaves on the integrator outputs at −40 °C | `ngspice -b study/cb_common_mode.sp` |
| `vb_tracking.sp` | how far VB stays above the PNP's VBE at the end of the t1 window | `ngspice -b study/vb_tracking.sp` |
| `cb_pair_sample.sp` | ΔVBE of one sample at 125 °C on a given pair of netlists | `study/run_sample.sh NETLIST_FOLDER RUN_FOLDER` |
| `run_discharge.sh` | the discharge testbench at one corner and temperature on any pair of netlists, with parameter overrides and extra control lines after each transient | `study/run_discharge.sh [-k KIT] [-t CELSIUS] [-p NAME=VALUE] [-m FILE] NETLIST_FOLDER RUN_FOLDER [CORNER]` |
| `leak_bjt_hand.py` | the npn13G2's own collector leakage at 125 °C by hand from the model card, against `leak_bjt_pa` | `python3 study/leak_bjt_hand.py --volts 0.451 --devices 1` |
| `cb_floor_hand.py` | the CB-law floor of the pair at tt and 125 °C (window-end current ratio, window error and base steps) by hand from each kit's BJT model card, against discharge runs with ideal switches and no trim capacitor | `.venv/bin/python study/cb_floor_hand.py --compare RUN_FOLDER ...` |
| `transfer_charge.py` | whether a hold level raised on one side moves the charge that the floating transfer delivers, or only the held value (side 2's base held above VB, 10 kΩ in series with each output so the charge integrates) | `.venv/bin/python study/transfer_charge.py [--offset 0.1] [--trim 0] NETLIST_FOLDER` |
| `leakage_sg13g2.toml`, `leakage_sky130.toml` | the leakage testbench on either kit's cells, through signoff | `signoff sim study/leakage_sg13g2.toml leakage --schematic --at temp=125` |
| `loop_resistance.py` | the wiring resistance of each part of the discharge loops, from an extraction with wire resistance | `.venv/bin/python study/loop_resistance.py build/extracted/cb_pair.spice` |
| `element_shorted.py` | the held-error shift of named switches against the same switches shorted, at each corner | `.venv/bin/python study/element_shorted.py MBOT1 MBOT2` |
| `convergence.py` | whether the discharge testbench's figures hold against a quarter of every step control and a tenth of reltol, at each corner | `.venv/bin/python study/convergence.py [--kit KIT] [--corners tt,ss] NETLIST_FOLDER` |

`cb_pair_sample.sp` runs at a 20 ns step and reltol 1e-4, where its ΔVBE is not converged (a quarter of the step and a tenth of reltol move it by 0.07 %), so it compares layouts and gives no value of the row. The discharge testbench gives the row.

To compare the schematic with the extracted layout, you run the sample twice:

    signoff extract signoff/frontend_sky130.toml cb_pair vb_branch
    study/run_sample.sh build/netlists/sky130 build/study/schematic
    study/run_sample.sh build/extracted build/study/extracted

The ideal-switch floor of the discharge testbench comes from netlists in which every MOS switch is an ideal switch, a test deck that is never signed off:

    .venv/bin/drawdown-sizer render --ideal-switches
    study/run_discharge.sh build/netlists/sky130_ideal build/study/floor_tt tt

To run the discharge testbench on the extracted layout, extract the cells first:

    signoff extract signoff/frontend_sky130.toml cb_pair vb_branch
    study/run_discharge.sh build/extracted build/study/extracted_ss ss

`loop_resistance.py` needs an extraction with wire resistance, which is what `signoff extract signoff/frontend_sky130.toml cb_pair` writes, because the configuration extracts `cb_pair` with `parasitics = "rc"`.

`element_shorted.py --reference` runs the same comparison at the convergence reference settings, which `tests/test_study.py` holds against the bench's own settings at tt.
