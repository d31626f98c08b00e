* Operating point of one sg13_lv_{device} in {fingers} fingers, for the gm/ID table check
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
VG gate 0 {gate}
VD drain 0 {drain}
VB bulk 0 {bulk:g}
XM1 drain gate 0 bulk sg13_lv_{device} w={width:g}u l={length}u ng={fingers}
.control
set num_threads=1
op
print @n.xm1.nsg13_lv_{device}[ids] @n.xm1.nsg13_lv_{device}[gm] @n.xm1.nsg13_lv_{device}[cgsol]
+ @n.xm1.nsg13_lv_{device}[cgdol] @n.xm1.nsg13_lv_{device}[cjd]
.endc
.end
