* cb_pair and vb_branch, one sample at 125 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cb_pair.spice
.include vb_branch.spice
.param vd=1.2
.temp 125
.option method=gear reltol=1e-4

Vdd vdd 0 {vd}
Vss vss 0 0

* precharge both sides and the VB branch from 0 to 3 us
Vp1 prech1 0 PWL(0 {vd} 3u {vd} 3.02u 0)
Vp1b prech1_b 0 PWL(0 0 3u 0 3.02u {vd})
Vp2 prech2 0 PWL(0 {vd} 3u {vd} 3.02u 0)
Vp2b prech2_b 0 PWL(0 0 3u 0 3.02u {vd})
Vvp vb_prech_b 0 PWL(0 0 3u 0 3.02u {vd})

* hold each base at vdd until its window opens
Vbv1 base_vdd1_b 0 PWL(0 0 19.48u 0 19.5u {vd})
Vbv2 base_vdd2_b 0 PWL(0 0 3.98u 0 4u {vd})

* discharge side 2 for t2 from 4 us and side 1 for t1 centred in it
Vbg1 base_gnd1 0 PWL(0 0 19.5u 0 19.52u {vd} 20.5u {vd} 20.52u 0)
Vbg2 base_gnd2 0 PWL(0 0 4u 0 4.02u {vd} 36u {vd} 36.02u 0)
Vvd vb_dis 0 PWL(0 0 19.5u 0 19.52u {vd} 20.5u {vd} 20.52u 0)
Vvdb vb_dis_b 0 PWL(0 {vd} 19.5u {vd} 19.52u 0 20.5u 0 20.52u {vd})

* move each base to VB after its window
Vbb1 base_vb1 0 PWL(0 0 20.52u 0 20.54u {vd})
Vbb1b base_vb1_b 0 PWL(0 {vd} 20.52u {vd} 20.54u 0)
Vbb2 base_vb2 0 PWL(0 0 36.02u 0 36.04u {vd})
Vbb2b base_vb2_b 0 PWL(0 {vd} 36.02u {vd} 36.04u 0)

* keep the transfer open
Vx xfer 0 0
Vxb xfer_b 0 {vd}
Vbot bot_gnd 0 {vd}
Vtr1 trim1 0 0
Vtr1b trim1_b 0 {vd}
Vtr2 trim2 0 0
Vtr2b trim2_b 0 {vd}
Vo1 out1 0 0.6
Vo2 out2 0 0.6

Xpair vdd vss vb out1 out2 prech1 prech1_b base_vdd1_b base_gnd1 base_vb1 base_vb1_b prech2 prech2_b
+ base_vdd2_b base_gnd2 base_vb2 base_vb2_b xfer xfer_b bot_gnd trim1 trim1_b trim2 trim2_b cb_pair
Xbranch vdd vss vb vb_prech_b vb_dis vb_dis_b vb_branch

.control
set num_threads=1
tran 5n 37u 0 20n
meas tran vbe1 find v(xpair.e1) at=36.5u
meas tran vbe2 find v(xpair.e2) at=36.5u
meas tran vb_held find v(vb) at=36.5u
let dvbe_mv = (vbe1 - vbe2) * 1000
echo "dvbe_mv = $&dvbe_mv"
.endc
.end
