* Testbench adapter for SKY130

* Sampling nodes of the pair. Each is brought out through a zero-volt source,
* so that a bench can either read samp1 and samp2 or drive them and read the
* source's current. A VCVS probe plus a separate source would add unknowns and
* move the discharge figures in their sixth digit.
Vsamp1 samp1 xpair.e1 0
Vsamp2 samp2 xpair.e2 0

* Emitter-base voltages of the pair, as probes
Ejunc1 junc1 0 xpair.e1 xpair.b1 1
Ejunc2 junc2 0 xpair.e2 xpair.b2 1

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
