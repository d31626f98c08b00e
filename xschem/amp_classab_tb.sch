v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp_classab in unit gain with the specification's load (5 pF, and 10 kOhm to 0.6 V)} 0 -820 0 0 0.5 0.5 {}
T {Run make netlist first, which writes the sizes to build/netlist/amp_classab.param.spice.} 0 -770 0 0 0.3 0.3 {}
T {Copy the kit's .spiceinit into the simulation folder and set PDK=ihp-sg13g2 before you simulate.} 0 -740 0 0 0.3 0.3 {}
N 160 -480 160 -450 {lab=vdd}
N 400 -400 400 -370 {lab=vdd}
N 240 -330 280 -330 {lab=inp}
N 280 -330 320 -330 {lab=inp}
N 240 -330 240 -300 {lab=inp}
N 400 -230 400 -200 {lab=0}
N 500 -300 540 -300 {lab=out}
N 540 -300 580 -300 {lab=out}
N 580 -300 620 -300 {lab=out}
N 540 -300 540 -180 {lab=out}
N 540 -180 300 -180 {lab=out}
N 300 -180 300 -270 {lab=out}
N 300 -270 320 -270 {lab=out}
N 620 -300 620 -280 {lab=out}
N 620 -300 720 -300 {lab=out}
N 720 -300 720 -280 {lab=out}
N 720 -220 720 -190 {lab=cm}
C {amp_classab.sym} 400 -300 0 0 {name=X1}
C {devices/vsource.sym} 160 -420 0 0 {name=VDD value=1.2}
C {devices/gnd.sym} 160 -390 0 0 {name=l1 lab=0}
C {devices/lab_pin.sym} 160 -480 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -400 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/vsource.sym} 240 -270 0 0 {name=VIN value="dc 0.6 ac 1"}
C {devices/gnd.sym} 240 -240 0 0 {name=l4 lab=0}
C {devices/lab_pin.sym} 280 -330 0 0 {name=l5 sig_type=std_logic lab=inp}
C {devices/gnd.sym} 400 -200 0 0 {name=l6 lab=0}
C {devices/lab_pin.sym} 580 -300 0 1 {name=l7 sig_type=std_logic lab=out}
C {devices/capa.sym} 620 -250 0 0 {name=CL value=5p}
C {devices/gnd.sym} 620 -220 0 0 {name=l8 lab=0}
C {devices/res.sym} 720 -250 0 0 {name=RL value=10k}
C {devices/vsource.sym} 720 -160 0 0 {name=VCM value=0.6}
C {devices/gnd.sym} 720 -130 0 0 {name=l9 lab=0}
C {devices/lab_pin.sym} 720 -205 0 1 {name=l10 sig_type=std_logic lab=cm}
C {devices/code_shown.sym} 0 -680 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib $::MODELS_NGSPICE/cornerMOSlv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
.lib $::MODELS_NGSPICE/cornerRES.lib res_typ
.include [file normalize [file dirname [xschem get schname]]/../build/netlist/amp_classab.param.spice]
"}
C {devices/code_shown.sym} 900 -680 0 0 {name=NGSPICE only_toplevel=true
value="
.control
set num_threads=1
save all
op
let iq = -i(vdd)
print v(out) iq
ac dec 20 1k 1g
meas ac gain_low find vdb(out) at=1k
meas ac f3db when vdb(out)=-3
write amp_classab_tb.raw
.endc
"}
