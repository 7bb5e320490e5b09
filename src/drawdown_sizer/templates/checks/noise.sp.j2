{% import "checks/branch.j2" as branch with context -%}
{{ branch.header("Noise of the static branch") }}

* The branch held at its t1 current by an ideal current source (a test deck
* only), with C_S across the device as in the discharge
Ibias 0 node dc {{ "%.6g"|format(current) }} ac 0
C1 node 0 {{ cs }}
{{ branch.diodes("Q", "node", count) }}

.control
set num_threads=1
set numdgt=12
op
let bias = v(node)
print bias
* The last argument makes ngspice keep each noise generator's total
noise v(node) Ibias dec 20 1 1e12 1
setplot noise2
print all
echo "finished noise"
.endc
.end
