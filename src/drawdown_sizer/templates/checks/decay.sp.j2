{% import "checks/branch.j2" as branch with context -%}
{{ branch.header("Transient of one CB branch with ideal switches") }}

* A test deck only: the switches and C_S are ideal. C_S is precharged to VDD,
* then the base is switched at tswitch so that the device discharges it.
.param vdd={{ kit.vdd }} tswitch={{ switch_at }} tedge=100p
Vdd vdd 0 {vdd}
C1 node 0 {{ cs }}
Vsense node device 0
{{ branch.devices("Q", "device", "base", count) }}
.model ideal sw vt=0.5 vh=0.01 ron=0.01 roff=1e15
Vprecharge precharge 0 PWL(0 1 {tswitch/2} 1 {tswitch/2+tedge} 0)
Sprecharge node vdd precharge 0 ideal
Von on 0 PWL(0 0 {tswitch-tedge/2} 0 {tswitch+tedge/2} 1)
Voff off 0 PWL(0 1 {tswitch-tedge/2} 1 {tswitch+tedge/2} 0)
{% if kit.bjt_type == "pnp" -%}
* The PNP's base waits at VDD and is grounded for the discharge
Swait base vdd off 0 ideal
Srun base 0 on 0 ideal
{% else -%}
* The NPN's base waits at its emitter and is joined to the collector for the discharge
Swait base 0 off 0 ideal
Srun base device on 0 ideal
{% endif -%}
* Gear integration: the trapezoidal rule rings in the device current
.options reltol={{ reltol }} abstol=1e-15 vntol=1e-9 method=gear

.control
set num_threads=1
set numdgt=12
tran 1n {{ stop }} 0 {{ max_step }}
{% for t in times -%}
* {{ "%.6g"|format(t) }} s after the switch
meas tran volts{{ loop.index }} find v(node) at={{ "%.6g"|format(switch_at + t) }}
let decay_{{ loop.index }} = volts{{ loop.index }}
print decay_{{ loop.index }}
{% endfor -%}
{% for t in current_times -%}
* {{ "%.6g"|format(t) }} s after the switch
meas tran amps{{ loop.index }} find i(vsense) at={{ "%.6g"|format(switch_at + t) }}
let current_{{ loop.index }} = amps{{ loop.index }}
print current_{{ loop.index }}
{% endfor -%}
echo "finished decay"
.endc
.end
