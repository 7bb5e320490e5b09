* discharge: held dVBE of the CB pair against m*VT*ln(32) at 125 C

* Sample timing (s)
* t2 runs for 32 us from t2on, t1 for 1 us centred in it (or from t2on with
* t1start=1), and the pair is read 0.5 us after t2 ends, just before its
* transfer starts. The VB branch is discharged for t1 before t2 opens,
* because its swing from vdd to VBE reaches the sampling nodes through the
* T-switch middle nodes that it holds. The t2-role side's trim capacitor is
* grounded from 2 us, after the precharge, until trel after the t2 window
* ends (trim=0 leaves both trim capacitors floating, for studies of the
* floor).
.param vd={vdd} cs=8p edge=0.2n gap=0 chop=0 t1len=1u t1start=0 trel=100n trim=1

* Transfer after the read: txlen long into the input level vin, with the
* bottom plates joined and floating. The first integrator is not built yet,
* so each output is held by an ideal source at vin, an ideal virtual ground.
* 0.55 V is the input level of the design review's transfer run (DR39),
* because the integrator's own level is not chosen yet. Bitstream state 0 transfers
* dVBE. In bitstream state 1 the t1 side is grounded (the plan's -VBE2
* configuration), here by an ideal 0 V source on its output. Chop state 0
* runs bitstream state 0 and chop state 1 runs bitstream state 1.
.param vin=0.55 txlen=8u

* Time-step controls of the transient (see the convergence record in the
* design review): the largest step, the spacing of the paced breakpoints,
* reltol and trtol
.param tmax=20n pace=4n rtol=1e-6 ttol=7
.param tpre=4u t2on={tpre} t2off={tpre+32u}
.param t1on={t1start ? t2on : tpre+16u-t1len/2} t1off={t1start ? t2on+t1len : tpre+16u+t1len/2}
.param tread={t2off+0.5u} vbon={tpre-2u} trimon=2u troff={t2off+trel}
.param vbrel={tread+5n} txon={tread+200n} botoff={txon-10n} txoff={txon+txlen}
.param on1={chop ? t2on : t1on} off1={chop ? t2off : t1off}
.param on2={chop ? t1on : t2on} off2={chop ? t1off : t2off}

.csparam t1on={t1on}
.csparam t1off={t1off}
.csparam t2off={t2off}
.csparam tread={tread}
.csparam cs={cs}
.csparam tstop={txoff+10n}
.csparam txon={txon}
.csparam txoff={txoff}
.csparam vboff={vbon+t1len+edge}
.csparam t1len={t1len}
.csparam tmax={tmax}
.csparam rtol={rtol}
.csparam ttol={ttol}

* Lay breakpoints every pace through the t1 window and the first microsecond
* of the t2 window. The decay is fastest there and its truncation error stays
* in the held value, while the LTE control lets the step grow to tmax.
Vpace1 pace1 0 PULSE(0 1 {t1on} {pace} {pace} {pace} {4*pace} {t1len/(4*pace)})
Rpace1 pace1 0 1k
Vpace2 pace2 0 PULSE(0 1 {t2on} {pace} {pace} {pace} {4*pace} {1u/(4*pace)})
Rpace2 pace2 0 1k

Vdd vdd 0 {vd}
Vss vss 0 0

* Precharge both sides and the VB branch until 1.9 us
Vp1 prech1 0 PWL(0 {vd} 1.9u {vd} {1.9u+edge} 0)
Vp1b prech1_b 0 PWL(0 0 1.9u 0 {1.9u+edge} {vd})
Vp2 prech2 0 PWL(0 {vd} 1.9u {vd} {1.9u+edge} 0)
Vp2b prech2_b 0 PWL(0 0 1.9u 0 {1.9u+edge} {vd})
Vvp vb_prech_b 0 PWL(0 0 1.9u 0 {1.9u+edge} {vd})

* Release each base from vdd 2 ns before its window opens, and return it
* to vdd 2 ns after VB lets go, before the transfer (SKY130). With both
* bases at vdd no PNP conducts in the transfer, whatever the input level.
Vbv1 base_vdd1_b 0 PWL(0 0 {on1-2n-edge} 0 {on1-2n} {vd} {vbrel+2n} {vd} {vbrel+2n+edge} 0)
Vbv2 base_vdd2_b 0 PWL(0 0 {on2-2n-edge} 0 {on2-2n} {vd} {vbrel+2n} {vd} {vbrel+2n+edge} 0)

* Open each side's window, then hand its base to the hold level until just
* after the read (VB on SKY130, ground on SG13G2; gap is for studies)
Vbg1 base_gnd1 0 PWL(0 0 {on1} 0 {on1+edge} {vd} {off1} {vd} {off1+edge} 0)
Vbg2 base_gnd2 0 PWL(0 0 {on2} 0 {on2+edge} {vd} {off2} {vd} {off2+edge} 0)
Vbb1 base_vb1 0 PWL(0 0 {off1+gap} 0 {off1+gap+edge} {vd} {vbrel} {vd} {vbrel+edge} 0)
Vbb1b base_vb1_b 0 PWL(0 {vd} {off1+gap} {vd} {off1+gap+edge} 0 {vbrel} 0 {vbrel+edge} {vd})
Vbb2 base_vb2 0 PWL(0 0 {off2+gap} 0 {off2+gap+edge} {vd} {vbrel} {vd} {vbrel+edge} 0)
Vbb2b base_vb2_b 0 PWL(0 {vd} {off2+gap} {vd} {off2+gap+edge} 0 {vbrel} 0 {vbrel+edge} {vd})

* Ground the lower plate of the t2-role side's trim capacitor from after the
* precharge until trel after the window ends, and leave the t1-role side's
* floating
.param tr1={trim*chop} tr2={trim*(1-chop)}
Vtr1 trim1 0 PWL(0 0 {trimon} 0 {trimon+edge} {vd*tr1} {troff} {vd*tr1} {troff+edge} 0)
Vtr1b trim1_b 0 PWL(0 {vd} {trimon} {vd} {trimon+edge} {vd*(1-tr1)} {troff} {vd*(1-tr1)} {troff+edge} {vd})
Vtr2 trim2 0 PWL(0 0 {trimon} 0 {trimon+edge} {vd*tr2} {troff} {vd*tr2} {troff+edge} 0)
Vtr2b trim2_b 0 PWL(0 {vd} {trimon} {vd} {trimon+edge} {vd*(1-tr2)} {troff} {vd*(1-tr2)} {troff+edge} {vd})

* Discharge the VB branch for t1
Vvd vb_dis 0 PWL(0 0 {vbon} 0 {vbon+edge} {vd} {vbon+t1len} {vd} {vbon+t1len+edge} 0)
Vvdb vb_dis_b 0 PWL(0 {vd} {vbon} {vd} {vbon+edge} 0 {vbon+t1len} 0 {vbon+t1len+edge} {vd})

* Release the bottom plates after the read and transfer into the ideal
* virtual ground. In chop state 1 (bitstream state 1) the t1 side, side 2,
* is grounded.
Vbot bot_gnd 0 PWL(0 {vd} {botoff} {vd} {botoff+edge} 0)
Vx xfer 0 PWL(0 0 {txon} 0 {txon+edge} {vd})
Vxb xfer_b 0 PWL(0 {vd} {txon} {vd} {txon+edge} 0)
Vo1 out1 0 {vin}
Vo2 out2 0 {chop ? 0 : vin}

* The kit's adapter brings out each side's sampling node and the two ends of
* its junction
Xpair vdd vss vb out1 out2 prech1 prech1_b base_vdd1_b base_gnd1 base_vb1 base_vb1_b prech2 prech2_b
+ base_vdd2_b base_gnd2 base_vb2 base_vb2_b xfer xfer_b bot_gnd trim1 trim1_b trim2 trim2_b cb_pair
Xbranch vdd vss vb vb_prech_b vb_dis vb_dis_b vb_branch

* Reference devices, as many in parallel as on each side, with the substrate
* junction at zero bias. They sit unbiased behind a 1 ohm shunt through each
* transient, because a tight run aborted on the I1/32 device's node while it
* was biased, and they are biased at I1 and I1/32 for the operating points
* that follow.
Iref1 0 r1 0
Rref1 r1 0 1
XR1 r1 0 pair_reference
Iref2 0 r2 0
Rref2 r2 0 1
XR2 r2 0 pair_reference

* Simulation temperature as a node voltage, for VT
Btemp celsius 0 V=temper
Rtemp celsius 0 1meg

* KLU solves the extracted pair four times faster than the default sparse
* solver, with the same figures. abstol is ngspice's default, because 1e-14
* made tight runs stop on source branch currents ("timestep too small") and
* 1e-13 and 1e-12 read the same figures to six digits.
.options klu method=gear abstol=1e-12 vntol=1e-9

.control
set num_threads=1
let kb = 1.380649e-23
let qe = 1.602176634e-19
let n = 17
let results = vector(2*n)*0
let done = vector(2)*0
let i1ref = 0
let i2ref = 0
let opcount = 0

foreach state 0 1
  alterparam chop = $state
  reset
  option reltol=$&const.rtol trtol=$&const.ttol
  alter Iref1 = 0
  alter Iref2 = 0
  alter Rref1 = 1
  alter Rref2 = 1
  echo "discharge: chop state $state"
  setplot const
  tran 2n $&const.tstop 0 $&const.tmax
  set tranplot = $curplot

  * pick the t1 and t2 sides of this chop state
  let c = $state
  let et1 = v(samp1)*(1-c) + v(samp2)*c
  let et2 = v(samp2)*(1-c) + v(samp1)*c
  let junc1 = v(anode1) - v(cathode1)
  let junc2 = v(anode2) - v(cathode2)
  let jt1 = junc1*(1-c) + junc2*c
  let jt2 = junc2*(1-c) + junc1*c
  let tend = time[length(time)-1]

  * held and window-end values
  meas tran vbe1 find et1 at=$&const.tread
  meas tran vbe2 find et2 at=$&const.tread
  meas tran vbe1_end find et1 at=$&const.t1off
  meas tran vbe2_end find et2 at=$&const.t2off
  meas tran vb_end find v(vb) at=$&const.vboff
  meas tran vb_read find v(vb) at=$&const.tread

  * Junction voltage of each side just before its window closes
  let ta = const.t1off - 1n
  let tb = const.t2off - 1n
  meas tran veb1_end find jt1 at=$&ta
  meas tran veb2_end find jt2 at=$&tb

  * First guess of I1 from the slope 30 ns before the window end, carried to
  * the end by the decay law (I falls as 1/t), with the nominal C_S
  let ta = const.t1off - 40n
  let tb = const.t1off - 20n
  meas tran e1a find et1 at=$&ta
  meas tran e1b find et1 at=$&tb
  let i1 = const.cs*(e1a - e1b)/20n*(1 - 30n/const.t1len)

  * Idle-side kick: the t2 side against its own straight line over the
  * 100 ns before each edge of the t1 window, for 100 ns after the edge
  foreach edge t1on t1off
    let ta = const.$edge - 105n
    let tb = const.$edge - 5n
    let tc = const.$edge + 100n
    meas tran k0_$edge find et2 at=$&ta
    meas tran k1_$edge find et2 at=$&tb
    let kdev = abs(et2 - k1_$edge - (k1_$edge - k0_$edge)/100n*(time - tb))
    meas tran kick_$edge max kdev from=$&tb to=$&tc
  end
  let kick = max(kick_t1on, kick_t1off)

  * Sampling nodes 200 ns after each window end, for the step coupling
  let ta = const.t1off + 200n
  let tb = const.t2off + 200n
  meas tran s1 find et1 at=$&ta
  meas tran s2 find et2 at=$&tb

  * Reference from DC points at I1 and I1/32. I1 is the current at which the
  * reference devices take the side's own junction voltage, found by three
  * Newton steps on the exponential law from the first guess. Each operating
  * point that completes adds one to opcount.
  let const.opcount = 0
  let const.i1ref[0] = i1
  alter Rref1 = 1e18
  alter Rref2 = 1e18
  foreach step 1 2 3
    setplot const
    let i2ref = i1ref/32
    alter Iref1 = $&i1ref
    alter Iref2 = $&i2ref
    op
    set opplot = $curplot
    let i1 = const.i1ref
    let vt = kb*(v(celsius) + 273.15)/qe
    let m = (v(r1) - v(r2))/(vt*ln(32))
    let const.i1ref[0] = i1*exp(({$tranplot}.veb1_end - v(r1))/(m*vt))
    let const.opcount = const.opcount + 1 + 0*v(r1)
  end
  let vr1 = v(r1)
  let dvbe_ref = v(r1) - v(r2)
  let ratio = 32*exp((v(r2) - {$tranplot}.veb2_end)/(m*vt))

  * Conduction after each window end, as the time at the window-end current
  * that draws the same charge, from the junction's law between the DC points
  setplot $tranplot
  let mvt = {$opplot}.m*{$opplot}.vt
  let g0 = exp(-{$opplot}.vr1/mvt)
  let g1 = exp((jt1 - {$opplot}.vr1)/mvt) - g0
  let g2 = (exp((jt2 - {$opplot}.vr1)/mvt) - g0)*32
  meas tran aw1 integ g1 from=$&const.t1off to=$&const.tread
  meas tran aw1s integ g1 from=$&const.t1off to=$&ta
  meas tran aw2s integ g2 from=$&const.t2off to=$&tb

  * Charge that each junction draws from its sampling node during the
  * transfer, from the same law, in units of I1 times a second
  meas tran qx1 integ g1 from=$&const.txon to=$&const.txoff
  meas tran qx2 integ g2 from=$&const.txon to=$&const.txoff

  * figures of this chop state
  let dvbe = vbe1 - vbe2
  let dvbe_ref = {$opplot}.dvbe_ref
  let error = 100*(dvbe/dvbe_ref - 1)
  let window_error = 100*((vbe1_end - vbe2_end)/dvbe_ref - 1)
  let kt_error = 100*(dvbe/({$opplot}.vt*ln(32)) - 1)
  let i1 = {$opplot}.i1
  let step1 = 1e3*(s1 - vbe1_end + i1*aw1s/const.cs)
  let step2 = 1e3*(s2 - vbe2_end + i1*aw2s/(32*const.cs))
  let k = $state*const.n
  let const.results[k] = error
  let const.results[k+1] = window_error
  let const.results[k+2] = 1e9*aw1
  let const.results[k+3] = 1e3*kick
  let const.results[k+4] = 1e3*(vb_read - vb_end)
  let const.results[k+5] = step1
  let const.results[k+6] = step2
  let const.results[k+7] = 1e3*vbe1
  let const.results[k+8] = 1e3*vbe2
  let const.results[k+9] = 1e3*dvbe
  let const.results[k+10] = {$opplot}.m
  let const.results[k+11] = {$opplot}.ratio
  let const.results[k+12] = kt_error
  let const.results[k+13] = 1e3*dvbe_ref
  let const.results[k+14] = 1e15*i1*qx1
  let const.results[k+15] = 1e15*i1*qx2/32
  let const.results[k+16] = 100*i1*(qx1 - qx2/32)/(const.cs*dvbe_ref)

  * The state counts only when its transient reached the read, its three
  * operating points completed and every figure exists. A failed measure
  * leaves its vector undefined, so the first line fails and done stays 0.
  let figures = 0*(error + window_error + aw1 + kick + vb_read + vb_end + step1 + step2 + vbe1 + vbe2 + dvbe)
  let figures = figures + 0*({$opplot}.m + {$opplot}.ratio + kt_error + dvbe_ref + qx1 + qx2)
  let const.done[$state] = (figures eq 0)*(tend ge const.tstop - 1p)*(const.opcount eq 3)
  setplot const
  destroy $tranplot $opplot
end

* print each chop state that completed, then the worse one under the row's
* names if both did
setplot const
set labels = ( dvbe_error_pct window_error_pct after_window_ns kick_mv vb_drift_mv step1_mv step2_mv vbe1_mv vbe2_mv dvbe_mv m ratio dvbe_vs_kt_pct dvbe_ideal_mv xfer_q1_fc xfer_q2_fc xfer_diff_pct )
foreach state 0 1
  let k = $state*n
  let complete = done[$state]
  if complete
    foreach label $labels
      let value = results[k]
      echo chop{$state}_{$label} = $&value
      let k = k + 1
    end
  else
    echo "discharge: chop state $state did not complete and prints no figures"
  end
end
let complete = done[0]*done[1]
if complete
  let worse = abs(results[n]) gt abs(results[0])
  let k = worse*n
  foreach label $labels
    let value = results[k]
    echo "$label = $&value"
    let k = k + 1
  end
  echo "worse_chop = $&worse"
else
  echo "discharge: no worse-state figures, because a chop state did not complete"
end
.endc
.end
