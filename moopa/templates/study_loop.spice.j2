* amp_classab loop gain at {{ point.name }}
{% import "study_bench.spice.j2" as bench with context %}

{{ bench.models(point, mos) }}
VDD vdd 0 {{ "%g" % point.vdd }}
{{ bench.load() }}
X1 inp inn out vdd vss amp_classab

* Break the loop for AC only
LB out inn {{ "%g" % break_inductance }}
CB inn drive {{ "%g" % break_capacitance }}
VAC drive 0 dc 0 ac 1

.control
set num_threads=1
ac dec {{ points_per_decade }} {{ "%g" % start }} {{ "%g" % stop }}
let loop_real = real(-v(out) / v(inn))
let loop_imag = imag(-v(out) / v(inn))
set wr_singlescale
set wr_vecnames
wrdata {{ loop_file }} loop_real loop_imag
echo {{ end_marker }}
.endc
.end
