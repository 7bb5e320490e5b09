CB pair chopping with a C_S2/C_S1 correction, 125 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 125

.param vdd=1.2 vcut=0.42 cunit=4p csratio=1 chop=0
.param tpre=100n tedge=0.1n thold=200n
.param t2on={tpre} t2off={tpre+32u} t1on={tpre+15.5u} t1off={tpre+16.5u}

* window of each side, swapped by the chop state
.param on1={chop ? t2on : t1on} off1={chop ? t2off : t1off}
.param on2={chop ? t1on : t2on} off2={chop ? t1off : t2off}

.csparam t1off={t1off}
.csparam t2off={t2off}
.csparam tsample={t2off+thold}

* supply and precharge switches
Vdd vdd 0 {vdd}
Vprech prech 0 PWL(0 1 {tpre/2} 1 {tpre/2+tedge} 0)
Sprech1 e1 vdd prech 0 switch
Sprech2 e2 vdd prech 0 switch
.model switch sw vt=0.5 vh=0 ron=1 roff=1e15

* side 1 and side 2, C_S on the emitter, two PNPs a side as in the cell
C1 e1 0 {cunit}
Vsense1 e1 q1 0
XQ1a 0 b1 q1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1b 0 b1 q1 sky130_fd_pr__pnp_05v5_W3p40L3p40
C2 e2 0 {cunit*csratio}
Vsense2 e2 q2 0
XQ2a 0 b2 q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b 0 b2 q2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* ideal three-level base drive: vdd, ground for the window, then the cut-off level
Vbase1 b1 0 PWL(0 {vdd} {on1} {vdd} {on1+tedge} 0 {off1} 0 {off1+tedge} {vcut})
Vbase2 b2 0 PWL(0 {vdd} {on2} {vdd} {on2+tedge} 0 {off2} 0 {off2+tedge} {vcut})

* reference PNPs, diode-connected, emitter currents set after the transient
Iref1 0 r1 100n
XR1a 0 0 r1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XR1b 0 0 r1 sky130_fd_pr__pnp_05v5_W3p40L3p40
Iref2 0 r2 3.125n
XR2a 0 0 r2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XR2b 0 0 r2 sky130_fd_pr__pnp_05v5_W3p40L3p40

.options reltol=1e-6 abstol=1e-16 vntol=1e-9 chgtol=1e-18 method=gear

.control
set num_threads=1
echo "cb_chop_ratio: tt, 125 C, ideal switches"
let vt = 1.380649e-23*(125+273.15)/1.602176634e-19
let tstop = const.tsample + 100e-9

foreach ratio 1 1.0045
  foreach state 0 1
    alterparam csratio = $ratio
    alterparam chop = $state
    reset
    echo "running csratio = $ratio, chop = $state"
    tran 1n $&tstop 0 2n
    set tranplot = $curplot

    * pick the t1 and t2 sides for this chop state
    let ch = $state
    let et1 = v(e1)*(1-ch) + v(e2)*ch
    let et2 = v(e2)*(1-ch) + v(e1)*ch
    let it1 = i(vsense1)*(1-ch) + i(vsense2)*ch
    let it2 = i(vsense2)*(1-ch) + i(vsense1)*ch
    meas tran i1 find it1 at=$&const.t1off
    meas tran i2 find it2 at=$&const.t2off
    meas tran vbe1 find et1 at=$&const.tsample
    meas tran vbe2 find et2 at=$&const.tsample
    let dvbe = vbe1 - vbe2
    let ratio = i1/i2
    let i1low = i1/32

    * reference from DC points at I1 and I1/32
    alter Iref1 = $&i1
    alter Iref2 = $&i1low
    op
    let dvbe_ref = v(r1) - v(r2)
    let dvbe = {$tranplot}.dvbe
    let m = dvbe_ref/(vt*ln(32))
    let error = 100*(dvbe/dvbe_ref - 1)
    let kt_error = 100*(dvbe/(vt*ln(32)) - 1)
    let dvbe_mv = 1e3*dvbe
    let vbe1_mv = 1e3*{$tranplot}.vbe1
    let i1_na = 1e9*{$tranplot}.i1
    let ratio = {$tranplot}.ratio

    echo "csratio = $ratio"
    echo "chop = $state"
    echo "vbe1_mv = $&vbe1_mv"
    echo "i1_na = $&i1_na"
    echo "dvbe_mv = $&dvbe_mv"
    echo "m = $&m"
    echo "ratio = $&ratio"
    echo "dvbe_error_pct = $&error"
    echo "dvbe_vs_kt_pct = $&kt_error"
    destroy all
  end
end
.endc
.end
