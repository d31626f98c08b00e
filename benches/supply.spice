* amp_classab supply bench: the loaded unity-gain follower at 0.6 V with no signal

* Supply, input and load
VDD vdd 0 {vdd}
VIN inp 0 0.6
VCM cm 0 0.6
CL out 0 5p
RL out cm 10k

X1 inp out out vdd 0 amp_classab

.control
set num_threads=1

* Take every branch's current from vdd
op
let iq_ua = -i(vdd) * 1e6
print iq_ua
.endc
.end
