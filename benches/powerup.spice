* amp_classab power-up bench: the loaded unity-gain follower at 0.6 V, vdd ramped from 0 V in {tramp}

* Supply ramp, input and load
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VIN inp 0 0.6
VCM cm 0 0.6
CL out 0 5p
RL out cm 10k

X1 inp out out vdd 0 amp_classab

.csparam tramp={tramp}

.control
set num_threads=1

* Start with every node discharged, and run 20 us past the ramp
let settle = 20u
let measure_at = tramp + settle
let stop = measure_at + 1u
let step = tramp / 100
if step > settle / 100
  let step = settle / 100
end
tran $&step $&stop uic

* Print the size of the output's error, because a dead block's error is negative
meas tran out_at find v(out) at=$&measure_at
meas tran supply_at find i(vdd) at=$&measure_at
let out_error_mv = abs(out_at - 0.6) * 1e3
let iq_ua = -supply_at * 1e6
print out_error_mv iq_ua
.endc
.end
