* leakage: currents drawn from the held CB pair nodes and VB at 125 C

.param vd={vdd} cs=8p t1len=1u chop=0

Vdd vdd 0 {vd}
Vss vss 0 0

* Set every switch to the hold state, with precharge, transfer and the VB
* branch off, both trim capacitors released, each base at its hold level and
* the bottom plates grounded
Vp1 prech1 0 0
Vp1b prech1_b 0 {vd}
Vp2 prech2 0 0
Vp2b prech2_b 0 {vd}
Vbv1 base_vdd1_b 0 {vd}
Vbv2 base_vdd2_b 0 {vd}
Vbg1 base_gnd1 0 0
Vbg2 base_gnd2 0 0
Vbb1 base_vb1 0 {vd}
Vbb1b base_vb1_b 0 0
Vbb2 base_vb2 0 {vd}
Vbb2b base_vb2_b 0 0
Vx xfer 0 0
Vxb xfer_b 0 {vd}
Vbot bot_gnd 0 {vd}
Vtr1 trim1 0 0
Vtr1b trim1_b 0 {vd}
Vtr2 trim2 0 0
Vtr2b trim2_b 0 {vd}
Vo1 out1 0 {vd/2}
Vo2 out2 0 {vd/2}
Vvp vb_prech_b 0 {vd}
Vvd vb_dis 0 0
Vvdb vb_dis_b 0 {vd}

Xpair vdd vss vb out1 out2 prech1 prech1_b base_vdd1_b base_gnd1 base_vb1 base_vb1_b prech2 prech2_b
+ base_vdd2_b base_gnd2 base_vb2 base_vb2_b xfer xfer_b bot_gnd trim1 trim1_b trim2 trim2_b cb_pair
Xbranch vdd vss vb vb_prech_b vb_dis vb_dis_b vb_branch

* Bias the reference devices at I1 = VT*C_S/t1 (m = 1) and I1/32
Bref1 0 r1 I={cs/t1len}*1.380649e-23*(temper+273.15)/1.602176634e-19
XR1 r1 0 pair_reference
Bref2 0 r2 I={cs/t1len/32}*1.380649e-23*(temper+273.15)/1.602176634e-19
XR2 r2 0 pair_reference

* Hold the t1 side at VBE1 and the t2 side at VBE2 through the adapter's hold
* points. Braces in a B line are pasted in as bare text, so each one stands
* inside parentheses.
Xhold hold1 hold2 hold_points
Bhold1 hold1 0 V=(1-{chop})*v(r1) + {chop}*v(r2)
Bhold2 hold2 0 V={chop}*v(r1) + (1-{chop})*v(r2)

* Hold VB at VBE1
Evb vb_drive 0 r1 0 1
Vvb vb_drive vb 0

* Bias one side's BJTs alone at VBE1, as in the hold state
Ebjt bjt_drive 0 r1 0 1
Vbjt bjt_drive bjt 0
Xbjt bjt bjt_drive hold_reference

.control
set num_threads=1

foreach state 0 1
  alterparam chop = $state
  reset
  echo "leakage: chop state $state"
  op

  * pick the t1 and t2 sides of this chop state
  let c = $state
  let chop{$state}_vbe1 = v(r1)
  let chop{$state}_vbe2 = v(r2)
  let chop{$state}_v_t1 = v(samp1)*(1-c) + v(samp2)*c
  let chop{$state}_v_t2 = v(samp2)*(1-c) + v(samp1)*c
  let chop{$state}_v_vb = v(vb)
  let chop{$state}_v_bjt = v(bjt)
  let chop{$state}_i_t1 = i(v.xhold.vhold1)*(1-c) + i(v.xhold.vhold2)*c
  let chop{$state}_i_t2 = i(v.xhold.vhold2)*(1-c) + i(v.xhold.vhold1)*c
  let chop{$state}_i_vb = i(vvb)
  let chop{$state}_i_bjt = i(vbjt)

  * Print the raw values in V and A. Each current flows from its source into
  * the held node, so it is positive where leakage would discharge the node.
  print chop{$state}_vbe1 chop{$state}_vbe2 chop{$state}_v_t1 chop{$state}_v_t2 chop{$state}_v_vb chop{$state}_v_bjt
  print chop{$state}_i_t1 chop{$state}_i_t2 chop{$state}_i_vb chop{$state}_i_bjt
end
.endc
.end
