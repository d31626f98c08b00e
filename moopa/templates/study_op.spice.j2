* amp_classab follower operating point at {{ point.name }}{{ ", mismatch seed %d" % seed if seed else "" }}
{% import "study_bench.spice.j2" as bench with context %}

{{ bench.models(point, mos) }}
VDD vdd 0 {{ "%g" % point.vdd }}
{{ bench.load() }}
X1 inp out out vdd vss amp_classab

.control
set num_threads=1
{% if seed %}

* Seed, then read the netlist again
* agauss draws its values while the netlist is read. A set rndseed here gave other samples on every run.
setseed {{ seed }}
mc_source
{% endif %}
op
let result_iq = -i(vdd)
let result_offset = v(out) - v(inp)
print result_iq result_offset
{% for vectors in device_vectors %}
print {{ vectors | join(" ") }}
{% endfor %}
echo {{ end_marker }}
.endc
.end
