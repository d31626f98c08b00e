* amp_classab step bench: the loaded unity-gain follower at 0.6 V, its input stepped up by 10 mV

* Supply, input and load
VDD vdd 0 {vdd}
VIN inp 0 pwl(0 0.595 100n 0.595 101n 0.605)
VCM cm 0 0.6
CL out 0 5p
RL out cm 10k

X1 inp out out vdd 0 amp_classab

.control
set num_threads=1

* Step from the operating point and keep the input and the output for the post
tran 0.2n 1u 0 0.2n
let in_v = v(inp)
let out_v = v(out)
set wr_singlescale
set wr_vecnames
wrdata step.txt in_v out_v
.endc
.end
