* Testbench adapter for SG13G2

* A shunt of 1e13 ohm on every node lets the operating points converge on
* the dummy NPNs, whose terminals are all at vss. It draws 0.1 pA at 1 V.
* Note that a gmin below the default made the operating point fail again on
* some extractions.
.options rshunt=1e13

* Sampling nodes and the two ends of each base-emitter junction, as probes.
* Each probe follows one node, as on SKY130.
Esamp1 samp1 0 xpair.c1 0 1
Esamp2 samp2 0 xpair.c2 0 1
Eanode1 anode1 0 xpair.b1 0 1
Eanode2 anode2 0 xpair.b2 0 1
Ecathode1 cathode1 0 vss 0 1
Ecathode2 cathode2 0 vss 0 1

* Reference for the pair's DC points: one NPN, as on each side. Base,
* collector and substrate share the anode, so the substrate junction is at
* zero bias, as with base and collector at 0 V and the emitter pulled down.
.subckt pair_reference anode cathode
XQ1 anode anode cathode anode npn13G2
.ends pair_reference

* One side's NPN as the leakage bench holds it, with the collector at the
* sampling node and base, emitter and substrate at ground. The vb port only
* keeps the SKY130 port list and is left open.
.subckt hold_reference sample vb
XQ1 sample 0 0 0 npn13G2
.ends hold_reference

* Hold points of the sampling nodes for the leakage bench, which instantiates
* hold_points and drives hold1 and hold2. The sampling nodes are made global
* so that the subcircuit reaches them. A hold source placed at the top level
* would be in every bench, and its two extra unknowns move the discharge
* figures at the level of the solver's tolerance.
.global xpair.c1 xpair.c2
.subckt hold_points hold1 hold2
Vhold1 hold1 xpair.c1 0
Vhold2 hold2 xpair.c2 0
.ends hold_points
