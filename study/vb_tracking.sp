* vb_branch tracking of VBE at the end of the t1 window
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlists/sky130/vb_branch.spice
.param vd=1.2
.option method=gear reltol=1e-4

Vdd vdd 0 {vd}
Vss vss 0 0

* precharge from 0 to 3 us, emitter switch closed from 19.5 us to 20.5 us
Vpre vb_prech_b 0 PWL(0 0 3u 0 3.02u {vd})
Vdis vb_dis 0 PWL(0 0 19.5u 0 19.52u {vd} 20.5u {vd} 20.52u 0)
Vdisb vb_dis_b 0 PWL(0 {vd} 19.5u {vd} 19.52u 0 20.5u 0 20.52u {vd})
Xbranch vdd vss vb vb_prech_b vb_dis vb_dis_b vb_branch

.control
set num_threads=1
foreach temperature -40 27 125
  set temp = $temperature
  tran 5n 21u 0 20n
  meas tran vbe find v(xbranch.ea) at=20.49u
  meas tran vb find v(vb) at=20.49u
  let gap = (vb - vbe) * 1000
  echo "temp = $temperature"
  print vbe vb
  echo "vb_minus_vbe_mv = $&gap"
end
.endc
.end
