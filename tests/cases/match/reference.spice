* fold: folded input stage for the netlist match tests
* Written as moopa.netlist writes amp_classab, one line per unit.
.subckt fold inp inn out vdd vss

* Bias
XMB1 vbn vbn sb vss sg13_lv_nmos w=9.38u l=2u ng=2
XRB_1 sb rb1 vss rppd w=0.5u l=38.09u
XRB_2 rb1 vss vss rppd w=0.5u l=38.09u
XMB3 vbp vbp vdd vdd sg13_lv_pmos w=13.66u l=4u ng=2

* Input pair and tail
XM1_1 f1 inn tail vss sg13_lv_nmos w=9.16u l=2u ng=2
XM1_2 f1 inn tail vss sg13_lv_nmos w=9.16u l=2u ng=2
XM1_3 f1 inn tail vss sg13_lv_nmos w=9.16u l=2u ng=2
XM2_1 f2 inp tail vss sg13_lv_nmos w=9.16u l=2u ng=2
XM2_2 f2 inp tail vss sg13_lv_nmos w=9.16u l=2u ng=2
XM2_3 f2 inp tail vss sg13_lv_nmos w=9.16u l=2u ng=2
XM3_1 tail vbn vss vss sg13_lv_nmos w=9.38u l=2u ng=2
XM3_2 tail vbn vss vss sg13_lv_nmos w=9.38u l=2u ng=2

* Folded sources and output
XM4_1 f1 vbp vdd vdd sg13_lv_pmos w=13.66u l=4u ng=2
XM4_2 f1 vbp vdd vdd sg13_lv_pmos w=13.66u l=4u ng=2
XM5_1 f2 vbp vdd vdd sg13_lv_pmos w=13.66u l=4u ng=2
XM5_2 f2 vbp vdd vdd sg13_lv_pmos w=13.66u l=4u ng=2
XMO out f1 vss vss sg13_lv_nmos w=5.16u l=0.5u ng=1

* Miller capacitor
XCM1_1 out f2 cap_cmim w=8u l=8u
XCM1_2 out f2 cap_cmim w=8u l=8u
.ends fold
