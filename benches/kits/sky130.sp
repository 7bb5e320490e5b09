* Testbench adapter for SKY130

* Sampling nodes and the two ends of each emitter-base junction, as probes.
* Each probe follows one node, because a probe of the difference sits near
* 0 V while both ends are near VDD, and its convergence test at vntol then
* stopped tight transients with "timestep too small".
Esamp1 samp1 0 xpair.e1 0 1
Esamp2 samp2 0 xpair.e2 0 1
Eanode1 anode1 0 xpair.e1 0 1
Eanode2 anode2 0 xpair.e2 0 1
Ecathode1 cathode1 0 xpair.b1 0 1
Ecathode2 cathode2 0 xpair.b2 0 1

* Reference for the pair's DC points: two PNPs in parallel as on each side,
* with base and collector at the cathode
.subckt pair_reference anode cathode
XQ1 cathode cathode anode sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 cathode cathode anode sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pair_reference

* One side's PNPs as the leakage bench holds them, with the emitter at the
* sampling node, the base at VB and the collector at ground
.subckt hold_reference sample vb
XQ1 0 vb sample sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 0 vb sample sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends hold_reference

* Hold points of the sampling nodes for the leakage bench, which instantiates
* hold_points and drives hold1 and hold2. The sampling nodes are made global
* so that the subcircuit reaches them. A hold source placed at the top level
* would be in every bench, and its two extra unknowns move the discharge
* figures at the level of the solver's tolerance.
.global xpair.e1 xpair.e2
.subckt hold_points hold1 hold2
Vhold1 hold1 xpair.e1 0
Vhold2 hold2 xpair.e2 0
.ends hold_points
