Floating C_S pair into two integrators, common-mode charge, -40 C
.temp -40

.param cs=4p cint=12p vcm=0.55 vbe1=0.76 vbe2=0.69 vcut=0.76 gain=1e6
.param cpfrac=0.01 ctop=0
.param period=2u nsamples=16

* set the sampled voltages at -40 C
Vbe1 s1 0 {vbe1}
Vbe2 s2 0 {vbe2}
Vcut vb 0 {vcut}
Vcm vcm 0 {vcm}

* clock non-overlapping phases and reset
Vphi1 phi1 0 PULSE(0 1 {0.05*period} 1n 1n {0.4*period} {period})
Vphi2 phi2 0 PULSE(0 1 {0.55*period} 1n 1n {0.4*period} {period})
Vreset reset 0 PWL(0 1 {0.3*period} 1 {0.3*period+1n} 0)
.model switch sw vt=0.5 vh=0 ron=100 roff=1e15

* sample onto the pair, bottom plates on bot
Ssample1 s1 e1 phi1 0 switch
Ssample2 s2 e2 phi1 0 switch
Sbottom bot 0 phi1 0 switch
C1 e1 bot {cs}
C2 e2 bot {cs}
Stransfer1 e1 in1 phi2 0 switch
Stransfer2 e2 in2 phi2 0 switch

* add the parasitics
Cbottom bot 0 {cpfrac*cs}
* Ctop stands for the emitter junction of each side, returned to its base at
* the cut-off level. It is not removed by the floating transfer.
Ctop1 e1 vb {ctop}
Ctop2 e2 vb {ctop}

* integrate on two halves, no common-mode loop
Cint1 in1 out1 {cint}
Eamp1 out1 vcm vcm in1 {gain}
Sreset1 in1 out1 reset 0 switch
Cint2 in2 out2 {cint}
Eamp2 out2 vcm vcm in2 {gain}
Sreset2 in2 out2 reset 0 switch

* Tolerances are tight because the charge error of one step adds up over the run.
.options reltol=1e-6

.csparam period={period}
.csparam nsamples={nsamples}
.csparam cs={cs}
.csparam cint={cint}
.csparam vbe1={vbe1}
.csparam vbe2={vbe2}
.csparam vcm={vcm}

.control
set num_threads=1
echo "cb_common_mode: ideal integrators, C_S = 4 pF, C_INT = 12 pF, 16 samples"
compose cplist values 0.01 0.0005 0
compose ctoplist values 0 0 20e-15
let tstop = const.nsamples*const.period
let tstart = 0.5*const.period
let tend = tstop - 0.05*const.period
let tphi1 = tstop - 0.6*const.period
let n = const.nsamples

foreach run 0 1 2
  setplot const
  let cpfrac = cplist[$run]
  let ctop = ctoplist[$run]
  alterparam cpfrac = $&cpfrac
  alterparam ctop = $&ctop
  reset
  echo "running cpfrac = $&cpfrac, ctop = $&ctop"
  tran 2n $&tstop 0 10n

  * read the outputs around the 16 transfers
  let cm = (v(out1) + v(out2))/2
  let diff = v(out1) - v(out2)
  meas tran cm0 find cm at=$&tstart
  meas tran cm16 find cm at=$&tend
  meas tran diff0 find diff at=$&tstart
  meas tran diff16 find diff at=$&tend
  meas tran out1_0 find v(out1) at=$&tstart
  meas tran out1_16 find v(out1) at=$&tend
  meas tran bot1 find v(bot) at=$&tphi1
  meas tran bot2 find v(bot) at=$&tend

  * scale to steps and extrapolate
  let cm_step_mv = 1e3*(cm16 - cm0)/n
  let cm_drift_16_mv = 1e3*(cm16 - cm0)
  let cm_drift_64_mv = 64*cm_step_mv
  let cm_drift_1024_mv = 1024*cm_step_mv
  let diff_step_mv = 1e3*(diff16 - diff0)/n
  let out1_step_mv = 1e3*(out1_16 - out1_0)/n
  let bot_jump_mv = 1e3*(bot2 - bot1)

  * compare with the charge on both parasitics
  let cpar = const.cpfrac*const.cs
  let vaverage = (const.vbe1 + const.vbe2)/2
  let cm_step_hand_mv = (cpar*bot_jump_mv/2 - const.ctop*1e3*(vaverage - const.vcm))/const.cint
  let diff_step_hand_mv = -const.cs*(const.vbe1 - const.vbe2)*1e3/const.cint

  let cpar_ff = 1e15*cpar
  let ctop_ff = 1e15*const.ctop
  echo "cpar_ff = $&cpar_ff"
  echo "ctop_ff = $&ctop_ff"
  echo "bot_jump_mv = $&bot_jump_mv"
  echo "cm_step_mv = $&cm_step_mv"
  echo "cm_step_hand_mv = $&cm_step_hand_mv"
  echo "cm_drift_16_mv = $&cm_drift_16_mv"
  echo "cm_drift_64_mv = $&cm_drift_64_mv"
  echo "cm_drift_1024_mv = $&cm_drift_1024_mv"
  echo "out1_step_mv = $&out1_step_mv"
  echo "diff_step_mv = $&diff_step_mv"
  echo "diff_step_hand_mv = $&diff_step_hand_mv"
  destroy all
end
.endc
.end
