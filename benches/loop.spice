* amp_classab loop bench: the loaded unity-gain follower at 0.6 V, its loop broken by a loop-gain probe

* Supply, input and load
VDD vdd 0 {vdd}
VIN inp 0 0.6
VCM cm 0 0.6
CL out 0 5p
RL out cm 10k

X1 inp fb out vdd 0 amp_classab

* Loop-gain probe between the output node and the inverting input
* VPROBE injects a voltage in series and IPROBE a current into the output node. Both are zero at DC,
* so the operating point is the closed follower's.
VPROBE fb out dc 0 ac 1
IPROBE 0 out dc 0 ac 0

.control
set num_threads=1

* Inject a voltage, then a current
ac dec 50 10 3g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 50 10 3g

* Keep the voltages of the first run and the probe current of the second for the post
let out_v = ac1.v(out)
let fb_v = ac1.v(fb)
let probe_i = i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata probe.txt out_v fb_v probe_i
.endc
.end
