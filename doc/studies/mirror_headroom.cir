Mirror headroom at ff, 125 C, 1.14 V

* Load the fast corner
.lib cornerMOSlv.lib mos_ff

VDD vdd 0 1.14

* Set MON at 6, 12 and 24 uA/um with 80 uA
I6 vdd gate6 80u
XMON6 gate6 gate6 0 0 sg13_lv_nmos w=13.4u l=0.5u ng=8
I12 vdd gate12 80u
XMON12 gate12 gate12 0 0 sg13_lv_nmos w=6.7u l=0.5u ng=4
I24 vdd gate24 80u
XMON24 gate24 gate24 0 0 sg13_lv_nmos w=3.3u l=0.5u ng=2

* Bias M9 and M11 at 5 uA and at 1 % more, for gm/ID
I9 vdd gate9 5u
XM9 gate9 gate9 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
I9up vdd gate9up 5.05u
XM9up gate9up gate9up 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
I11 vdd gate11 5u
XM11 gate11 gate11 0 0 sg13_lv_nmos w=6u l=1.5u ng=1
I11up vdd gate11up 5.05u
XM11up gate11up gate11up 0 0 sg13_lv_nmos w=6u l=1.5u ng=1

.control
set num_threads=1

* Set the temperature once, for the devices and for 4 UT
set celsius = 125
option temp = $celsius
op

* Take VDSAT as the larger of 2/(gm/ID) and 4 UT
let ut = 1.380649e-23 * ($celsius + 273.15) / 1.602177e-19
let gmid9 = ln(1.01) / (v(gate9up) - v(gate9))
let gmid11 = ln(1.01) / (v(gate11up) - v(gate11))
let vdsat9 = 2 / gmid9
let vdsat11 = 2 / gmid11
if vdsat9 < 4 * ut
  let vdsat9 = 4 * ut
end
if vdsat11 < 4 * ut
  let vdsat11 = 4 * ut
end
let need = vdsat9 + vdsat11

* Print the room against the need
print 4*ut gmid9 gmid11 vdsat9 vdsat11 need
print v(gate6) v(gate12) v(gate24)
print v(gate6)-need v(gate12)-need v(gate24)-need
.endc
.end
