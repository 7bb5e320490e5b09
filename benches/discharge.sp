* discharge: held dVBE of the CB pair against m*VT*ln(32) at 125 C

* Sample timing (s)
* t2 runs for 32 us from t2on, t1 for 1 us centred in it (or from t2on with
* t1start=1), and the pair is read 0.5 us after t2 ends, just before its
* transfer would start. The VB branch is discharged for t1 before t2 opens,
* because its swing from vdd to VBE reaches the sampling nodes through the
* T-switch middle nodes that it holds.
.param vd={vdd} cs=8p edge=0.2n gap=0 chop=0 t1len=1u t1start=0
.param tpre=4u t2on={tpre} t2off={tpre+32u}
.param t1on={t1start ? t2on : tpre+16u-t1len/2} t1off={t1start ? t2on+t1len : tpre+16u+t1len/2}
.param tread={t2off+0.5u} vbon={tpre-2u}
.param on1={chop ? t2on : t1on} off1={chop ? t2off : t1off}
.param on2={chop ? t1on : t2on} off2={chop ? t1off : t2off}

.csparam t1on={t1on}
.csparam t1off={t1off}
.csparam t2off={t2off}
.csparam tread={tread}
.csparam cs={cs}
.csparam tstop={tread+10n}
.csparam vboff={vbon+t1len+edge}
.csparam t1len={t1len}

Vdd vdd 0 {vd}
Vss vss 0 0

* Precharge both sides and the VB branch until 1.9 us
Vp1 prech1 0 PWL(0 {vd} 1.9u {vd} {1.9u+edge} 0)
Vp1b prech1_b 0 PWL(0 0 1.9u 0 {1.9u+edge} {vd})
Vp2 prech2 0 PWL(0 {vd} 1.9u {vd} {1.9u+edge} 0)
Vp2b prech2_b 0 PWL(0 0 1.9u 0 {1.9u+edge} {vd})
Vvp vb_prech_b 0 PWL(0 0 1.9u 0 {1.9u+edge} {vd})

* Release each base from vdd 2 ns before its window opens (SKY130)
Vbv1 base_vdd1_b 0 PWL(0 0 {on1-2n-edge} 0 {on1-2n} {vd})
Vbv2 base_vdd2_b 0 PWL(0 0 {on2-2n-edge} 0 {on2-2n} {vd})

* Open each side's window, then hand its base to the hold level (VB on
* SKY130, ground on SG13G2; gap is for studies)
Vbg1 base_gnd1 0 PWL(0 0 {on1} 0 {on1+edge} {vd} {off1} {vd} {off1+edge} 0)
Vbg2 base_gnd2 0 PWL(0 0 {on2} 0 {on2+edge} {vd} {off2} {vd} {off2+edge} 0)
Vbb1 base_vb1 0 PWL(0 0 {off1+gap} 0 {off1+gap+edge} {vd})
Vbb1b base_vb1_b 0 PWL(0 {vd} {off1+gap} {vd} {off1+gap+edge} 0)
Vbb2 base_vb2 0 PWL(0 0 {off2+gap} 0 {off2+gap+edge} {vd})
Vbb2b base_vb2_b 0 PWL(0 {vd} {off2+gap} {vd} {off2+gap+edge} 0)

* Discharge the VB branch for t1
Vvd vb_dis 0 PWL(0 0 {vbon} 0 {vbon+edge} {vd} {vbon+t1len} {vd} {vbon+t1len+edge} 0)
Vvdb vb_dis_b 0 PWL(0 {vd} {vbon} {vd} {vbon+edge} 0 {vbon+t1len} 0 {vbon+t1len+edge} {vd})

* Hold the transfer open and the bottom plates grounded
Vx xfer 0 0
Vxb xfer_b 0 {vd}
Vbot bot_gnd 0 {vd}
Vo1 out1 0 {vd/2}
Vo2 out2 0 {vd/2}

* The kit's adapter brings out each side's sampling node and junction voltage
Xpair vdd vss vb out1 out2 prech1 prech1_b base_vdd1_b base_gnd1 base_vb1 base_vb1_b prech2 prech2_b
+ base_vdd2_b base_gnd2 base_vb2 base_vb2_b xfer xfer_b bot_gnd cb_pair
Xbranch vdd vss vb vb_prech_b vb_dis vb_dis_b vb_branch

* Reference devices, as many in parallel as on each side, with the substrate
* junction at zero bias. Their currents are set to I1 and I1/32 after each
* transient.
Iref1 0 r1 100n
XR1 r1 0 pair_reference
Iref2 0 r2 3.125n
XR2 r2 0 pair_reference

* Simulation temperature as a node voltage, for VT
Btemp celsius 0 V=temper
Rtemp celsius 0 1meg

.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-9

.control
set num_threads=1
let kb = 1.380649e-23
let qe = 1.602176634e-19
let results = vector(2*14)*0
let n = 14
let i1ref = 0
let i2ref = 0

foreach state 0 1
  alterparam chop = $state
  reset
  echo "discharge: chop state $state"
  tran 2n $&const.tstop 0 20n
  set tranplot = $curplot

  * pick the t1 and t2 sides of this chop state
  let c = $state
  let et1 = v(samp1)*(1-c) + v(samp2)*c
  let et2 = v(samp2)*(1-c) + v(samp1)*c
  let jt1 = v(junc1)*(1-c) + v(junc2)*c
  let jt2 = v(junc2)*(1-c) + v(junc1)*c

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
  let kick = 0
  foreach edge t1on t1off
    let ta = const.$edge - 105n
    let tb = const.$edge - 5n
    let tc = const.$edge + 100n
    meas tran k0 find et2 at=$&ta
    meas tran k1 find et2 at=$&tb
    let kdev = abs(et2 - k1 - (k1 - k0)/100n*(time - tb))
    meas tran kick_edge max kdev from=$&tb to=$&tc
    let kick = max(kick, kick_edge)
  end

  * Sampling nodes 200 ns after each window end, for the step coupling
  let ta = const.t1off + 200n
  let tb = const.t2off + 200n
  meas tran s1 find et1 at=$&ta
  meas tran s2 find et2 at=$&tb

  * Reference from DC points at I1 and I1/32. I1 is the current at which the
  * reference devices take the side's own junction voltage, found by three
  * Newton steps on the exponential law from the first guess.
  let const.i1ref[0] = i1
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
  setplot const
  destroy $tranplot $opplot
end

* print each chop state, then the worse one under the row's names
setplot const
set labels = ( dvbe_error_pct window_error_pct after_window_ns kick_mv vb_drift_mv step1_mv step2_mv vbe1_mv vbe2_mv dvbe_mv m ratio dvbe_vs_kt_pct dvbe_ideal_mv )
foreach state 0 1
  let k = $state*n
  foreach label $labels
    let value = results[k]
    echo chop{$state}_{$label} = $&value
    let k = k + 1
  end
end
let worse = abs(results[n]) gt abs(results[0])
let k = worse*n
foreach label $labels
  let value = results[k]
  echo "$label = $&value"
  let k = k + 1
end
echo "worse_chop = $&worse"
.endc
.end
