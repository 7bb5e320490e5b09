{% import "checks/branch.j2" as branch with context -%}
{{ branch.header("DC and capacitance points of the branch's device") }}

* The device as it sits in the branch: {{ count }} {{ kit.bjt }} in parallel,
* {{ "base and collector at ground, forced at the emitter" if kit.bjt_type == "pnp" else "base joined to the collector and forced there, emitter and substrate at ground" }}
Vforce node 0 dc 0.5 ac 1
{{ branch.diodes("D", "node", count) }}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
set numdgt=12
* One DC point and one capacitance point at each voltage; the capacitance is
* the imaginary part of the node admittance at 1 kHz
let index = 0
while index < {{ steps }}
  let volts = {{ first }} + {{ step }}*index
  alter vforce dc = volts
  op
  let dc_volts = volts
  let dc_amps = -i(vforce)
  print dc_volts
  print dc_amps
  ac lin 1 1e3 1e3
  let ac_farads = -imag(i(vforce))/(2*pi*1e3)
  print ac_farads
  let index = index + 1
end
echo "finished points"
.endc
.end
