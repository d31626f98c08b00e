* amp_classab follower power-up at {{ point.name }}, VDD ramp of {{ "%g" % (ramp * 1e6) }} us
{% import "study_bench.spice.j2" as bench with context %}

{{ bench.models(point, mos) }}
VDD vdd 0 pwl(0 0 {{ "%g" % ramp }} {{ "%g" % point.vdd }})
{{ bench.load() }}
X1 inp out out vdd vss amp_classab

.control
set num_threads=1

* Start with every node discharged
tran {{ "%g" % step }} {{ "%g" % stop }} uic

* Measure a little before the stop time, so that the point lies inside the run
meas tran settled_out find v(out) at={{ "%g" % measure_at }}
meas tran settled_supply find i(vdd) at={{ "%g" % measure_at }}
let result_out = settled_out
let result_iq = -settled_supply
print result_out result_iq
echo {{ end_marker }}
.endc
.end
