* amp_classab loop bench, second simulation: the loaded unity-gain follower at 0.6 V, closed at DC and opened at AC

* Supply, input and load
VDD vdd 0 {vdd}
VIN inp 0 0.6
VCM cm 0 0.6
CL out 0 5p
RL out cm 10k

X1 inp fb out vdd 0 amp_classab

* Close the loop at DC through LB and drive the inverting input at AC through CB
LB out fb 1meg
CB fb drive 1
VAC drive 0 dc 0 ac 1

.control
set num_threads=1
ac dec 50 10 3g

* Keep the loop gain for the post
let loop_gain = -v(out) / v(fb)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_gain
.endc
.end
