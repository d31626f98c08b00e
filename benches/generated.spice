* Generated set bench at tt, 27 C and 1.2 V

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include cells.spice

* Supply and bias
VDD vdd 0 1.2
VHALF half 0 0.6

* Hold both gates and both drains of each PMOS pair at 0.6 V
XSHORT half half short_da short_db vdd vdd pair_pmos_short
VSHORTA short_da 0 0.6
VSHORTB short_db 0 0.6
XABBA half half abba_da abba_db vdd vdd pair_pmos_abba
VABBAA abba_da 0 0.6
VABBAB abba_db 0 0.6

* Tie the mirror's reference gate to its drain through a sense source and hold the output drain at that voltage
IREF 0 mirror_g 10u
VMIRRORA mirror_g mirror_da 0
EMIRROR mirror_hold 0 mirror_da 0 1
VMIRRORB mirror_hold mirror_db 0
XMIRROR mirror_g 0 mirror_da mirror_db 0 mirror_nmos_1to4

* Force 1 uA into the first port of each resistor, with the second port and the substrate on ground
IRESA 0 res_a1 1u
IRESB 0 res_b1 1u
XRES res_a1 0 res_b1 0 0 rppd_1to2

* Drive the common bottom plate and hold each top plate on ground through a sense source
VBOTTOM cap_bottom 0 dc 0 ac 1
VCAPA cap_top_a 0 0
VCAPB cap_top_b 0 0
XCAP cap_top_a cap_top_b cap_bottom 0 cmim_6u5

.control
set num_threads=1
set numdgt=10

* Take the DC figures
op
let pair_pmos_short_i_a = i(vshorta)
let pair_pmos_short_i_b = i(vshortb)
let pair_pmos_short_imbalance = 2 * (pair_pmos_short_i_a - pair_pmos_short_i_b) / (pair_pmos_short_i_a + pair_pmos_short_i_b)
let pair_pmos_abba_i_a = i(vabbaa)
let pair_pmos_abba_i_b = i(vabbab)
let pair_pmos_abba_imbalance = 2 * (pair_pmos_abba_i_a - pair_pmos_abba_i_b) / (pair_pmos_abba_i_a + pair_pmos_abba_i_b)
let mirror_nmos_1to4_i_ref = i(vmirrora)
let mirror_nmos_1to4_i_out = i(vmirrorb)
let mirror_nmos_1to4_ratio = mirror_nmos_1to4_i_out / mirror_nmos_1to4_i_ref
let rppd_1to2_r_a = v(res_a1) / @iresa[dc]
let rppd_1to2_r_b = v(res_b1) / @iresb[dc]
let rppd_1to2_ratio = rppd_1to2_r_b / rppd_1to2_r_a
print pair_pmos_short_i_a pair_pmos_short_i_b pair_pmos_short_imbalance
print pair_pmos_abba_i_a pair_pmos_abba_i_b pair_pmos_abba_imbalance
print mirror_nmos_1to4_i_ref mirror_nmos_1to4_i_out mirror_nmos_1to4_ratio
print rppd_1to2_r_a rppd_1to2_r_b rppd_1to2_ratio

* Take the capacitances at 1 MHz from the imaginary part of each top plate's current
ac lin 1 1meg 1meg
let cmim_6u5_c_a = imag(i(vcapa)) / (2 * pi * real(frequency))
let cmim_6u5_c_b = imag(i(vcapb)) / (2 * pi * real(frequency))
let cmim_6u5_ratio = cmim_6u5_c_b / cmim_6u5_c_a
print cmim_6u5_c_a cmim_6u5_c_b cmim_6u5_ratio
echo generated_end_of_results
.endc
.end
