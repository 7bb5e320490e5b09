* Testbench adapter for SG13G2

* A shunt of 1e14 ohm on every node and a gmin of 1e-13 S let the operating
* points converge on the dummy NPNs, whose terminals are all at vss. The
* shunt draws 10 fA at 1 V, and the gmin is a tenth of the default.
.options rshunt=1e14 gmin=1e-13

* Sampling nodes of the pair. Each is brought out through a zero-volt source,
* so that a bench can either read samp1 and samp2 or drive them and read the
* source's current. A VCVS probe plus a separate source would add unknowns and
* move the discharge figures in their sixth digit.
Vsamp1 samp1 xpair.c1 0
Vsamp2 samp2 xpair.c2 0

* Base-emitter voltages of the pair, as probes
Ejunc1 junc1 0 xpair.b1 vss 1
Ejunc2 junc2 0 xpair.b2 vss 1

* Reference for the pair's DC points: two NPNs in parallel as on each side.
* Base, collector and substrate share the anode, so the substrate junction is
* at zero bias, as with base and collector at 0 V and the emitter pulled down.
.subckt pair_reference anode cathode
XQ1 anode anode cathode anode npn13G2
XQ2 anode anode cathode anode npn13G2
.ends pair_reference

* One side's NPNs as the leakage bench holds them, with the collector at the
* sampling node and base, emitter and substrate at ground. The vb port only
* keeps the SKY130 port list and is left open.
.subckt hold_reference sample vb
XQ1 sample 0 0 0 npn13G2
XQ2 sample 0 0 0 npn13G2
.ends hold_reference
