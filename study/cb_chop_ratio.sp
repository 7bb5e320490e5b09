CB pair chopping with a C_S2/C_S1 correction, 125 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 125

.param vdd=1.2 vcut=0.39 cunit=4p csratio=1 chop=0
.param tpre=100n tedge=20p thold=200n
.param t2on={tpre} t2off={tpre+32u} t1on={tpre+15.5u} t1off={tpre+16.5u}

* swap the windows with the chop state
.param on1={chop ? t2on : t1on} off1={chop ? t2off : t1off}
.param on2={chop ? t1on : t2on} off2={chop ? t1off : t2off}

.csparam t1off={t1off}
.csparam t2off={t2off}
.csparam tsample={t2off+thold}

* precharge both sides to vdd
Vdd vdd 0 {vdd}
Vprech prech 0 PWL(0 1 {tpre/2} 1 {tpre/2+tedge} 0)
Sprech1 e1 vdd prech 0 switch
Sprech2 e2 vdd prech 0 switch
.model switch sw vt=0.5 vh=0 ron=1 roff=1e15

* build both sides, two PNPs a side as in the cell
C1 e1 0 {cunit}
Vsense1 e1 q1 0
XQ1a 0 b1 q1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1b 0 b1 q1 sky130_fd_pr__pnp_05v5_W3p40L3p40
C2 e2 0 {cunit*csratio}
Vsense2 e2 q2 0
XQ2a 0 b2 q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b 0 b2 q2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Drive each base from vdd to ground and then to the cut-off level. The edges
* sit outside the window, so the base is at ground for exactly t1 or t2.
Vbase1 b1 0 PWL(0 {vdd} {on1-tedge} {vdd} {on1} 0 {off1} 0 {off1+tedge} {vcut})
Vbase2 b2 0 PWL(0 {vdd} {on2-tedge} {vdd} {on2} 0 {off2} 0 {off2+tedge} {vcut})

* Reference PNPs, unbiased behind a 1 ohm shunt through each transient and
* biased after it. A biased reference stopped the tight run on node r1.
Iref1 0 r1 0
Rref1 r1 0 1
XR1a 0 0 r1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XR1b 0 0 r1 sky130_fd_pr__pnp_05v5_W3p40L3p40
Iref2 0 r2 0
Rref2 r2 0 1
XR2a 0 0 r2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XR2b 0 0 r2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Tolerances are tight because the current ratio is read to 1e-4. abstol is
* ngspice's default, because 1e-15 stopped the run at a tenth of this reltol.
.options reltol=1e-7 abstol=1e-12 vntol=1e-10

.control
set num_threads=1
echo "cb_chop_ratio: tt, 125 C, ideal switches, C_S1 = 4 pF"
let vt = 1.380649e-23*(125+273.15)/1.602176634e-19
let tstop = const.tsample + 100e-9
let errors = vector(4)*0
let run = 0
let complete = 0

foreach csratio 1 1.0045
  foreach state 0 1
    alterparam csratio = $csratio
    alterparam chop = $state
    reset
    alter Iref1 = 0
    alter Iref2 = 0
    alter Rref1 = 1
    alter Rref2 = 1
    echo "running csratio = $csratio, chop = $state"
    tran 1n $&tstop 0 0.5n
    set tranplot = $curplot

    * pick the t1 and t2 sides for this chop state
    let ch = $state
    let et1 = v(e1)*(1-ch) + v(e2)*ch
    let et2 = v(e2)*(1-ch) + v(e1)*ch
    let it1 = i(vsense1)*(1-ch) + i(vsense2)*ch
    let it2 = i(vsense2)*(1-ch) + i(vsense1)*ch

    * sample the currents at the window ends and hold after t2
    meas tran i1 find it1 at=$&const.t1off
    meas tran i2 find it2 at=$&const.t2off
    meas tran vbe1_end find et1 at=$&const.t1off
    meas tran vbe2_end find et2 at=$&const.t2off
    meas tran vbe1 find et1 at=$&const.tsample
    meas tran vbe2 find et2 at=$&const.tsample
    let i1low = i1/32

    * reference from DC points at I1 and I1/32
    alter Rref1 = 1e18
    alter Rref2 = 1e18
    alter Iref1 = $&i1
    alter Iref2 = $&i1low
    op
    set opplot = $curplot
    let dvbe = {$tranplot}.vbe1 - {$tranplot}.vbe2
    let dvbe_ref = v(r1) - v(r2)
    let m = dvbe_ref/(vt*ln(32))
    let ratio = {$tranplot}.i1/{$tranplot}.i2
    let error = 100*(dvbe/dvbe_ref - 1)
    let window_error = 100*(({$tranplot}.vbe1_end - {$tranplot}.vbe2_end)/dvbe_ref - 1)
    let kt_error = 100*(dvbe/(vt*ln(32)) - 1)
    let vbe1_mv = 1e3*{$tranplot}.vbe1
    let dvbe_mv = 1e3*dvbe
    let i1_na = 1e9*{$tranplot}.i1

    echo "csratio = $csratio"
    echo "chop = $state"
    echo "vbe1_mv = $&vbe1_mv"
    echo "i1_na = $&i1_na"
    echo "dvbe_mv = $&dvbe_mv"
    echo "m = $&m"
    echo "ratio = $&ratio"
    echo "dvbe_error_pct = $&error"
    echo "dvbe_vs_kt_pct = $&kt_error"
    echo "dvbe_window_end_error_pct = $&window_error"

    * Keep the error for the chop averages. A run whose transient, measure
    * or operating point failed leaves error undefined and is not counted.
    setplot const
    let errors[run] = {$opplot}.error
    let complete = complete + 1 + 0*{$opplot}.error
    let run = run + 1
    destroy all
  end
end

if complete eq 4
  let average_plain = (errors[0] + errors[1])/2
  let average_corrected = (errors[2] + errors[3])/2
  echo "chop_average_error_pct_csratio_1 = $&average_plain"
  echo "chop_average_error_pct_csratio_1p0045 = $&average_corrected"
else
  echo "cb_chop_ratio: only $&complete of 4 runs completed, so no averages"
end
.endc
.end
