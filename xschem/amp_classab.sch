v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp_classab: two-stage class-AB amplifier with a rail-to-rail output} -140 -760 0 0 0.6 0.6 {}
T {Sizes are the .param lines that make netlist writes to build/netlist/amp_classab.param.spice from the sizing.} -140 -700 0 0 0.3 0.3 {}
T {Bias and start-up} -20 -660 0 0 0.4 0.4 {layer=4}
T {Input pair and folded cascode} 1300 -660 0 0 0.4 0.4 {layer=4}
T {Class-AB control and output} 2400 -660 0 0 0.4 0.4 {layer=4}
N 20 -540 20 -570 {}
N 20 -60 20 -30 {}
N 20 -570 20 -600 {}
N 20 -510 20 -480 {}
N 20 -480 20 -450 {}
N 20 -390 20 -240 {}
N 20 -240 20 -160 {}
N 20 -160 20 -90 {}
N 20 -30 20 0 {}
N 280 -60 280 -30 {}
N 20 -160 200 -160 {}
N 200 -160 200 -60 {}
N 200 -60 240 -60 {}
N 280 -90 280 -360 {}
N 280 -360 440 -360 {}
N 280 -30 280 0 {}
N 440 -540 440 -570 {}
N 440 -570 440 -600 {}
N 400 -540 400 -495 {}
N 400 -495 440 -495 {}
N 440 -510 440 -495 {}
N 440 -495 440 -420 {}
N 440 -420 440 -360 {}
N 440 -360 440 -350 {}
N 440 -290 440 -280 {}
N 440 -220 440 -210 {}
N 440 -150 440 -140 {}
N 440 -80 440 -70 {}
N 440 -10 440 0 {}
N 660 -540 660 -570 {}
N 660 -60 660 -30 {}
N 660 -570 660 -600 {}
N 620 -60 620 -105 {}
N 620 -105 660 -105 {}
N 660 -510 660 -300 {}
N 660 -300 660 -105 {}
N 660 -105 660 -90 {}
N 660 -30 660 0 {}
N 880 -540 880 -570 {}
N 880 -60 880 -30 {}
N 880 -570 880 -600 {}
N 880 -510 880 -480 {}
N 880 -480 880 -450 {}
N 840 -420 840 -375 {}
N 840 -375 880 -375 {}
N 880 -390 880 -375 {}
N 880 -375 880 -240 {}
N 880 -240 880 -90 {}
N 880 -30 880 0 {}
N 1100 -540 1100 -570 {}
N 1100 -60 1100 -30 {}
N 1100 -570 1100 -600 {}
N 1060 -180 1060 -225 {}
N 1060 -225 1100 -225 {}
N 1100 -510 1100 -360 {}
N 1100 -360 1100 -225 {}
N 1100 -225 1100 -210 {}
N 1100 -150 1100 -120 {}
N 1100 -120 1100 -90 {}
N 1100 -30 1100 0 {}
N 1440 -60 1440 -30 {}
N 1340 -210 1340 -250 {}
N 1540 -210 1540 -250 {}
N 1340 -150 1340 -130 {}
N 1340 -130 1440 -130 {}
N 1440 -130 1540 -130 {}
N 1540 -130 1540 -150 {}
N 1440 -130 1440 -90 {}
N 1440 -30 1440 0 {}
N 1780 -540 1780 -570 {}
N 1780 -60 1780 -30 {}
N 2180 -540 2180 -570 {}
N 2180 -60 2180 -30 {}
N 1820 -540 1980 -540 {}
N 1980 -540 2140 -540 {}
N 1820 -420 1980 -420 {}
N 1980 -420 2140 -420 {}
N 1820 -180 1980 -180 {}
N 1980 -180 2140 -180 {}
N 1820 -60 1980 -60 {}
N 1980 -60 2140 -60 {}
N 1780 -570 1780 -600 {}
N 2180 -570 2180 -600 {}
N 1780 -510 1780 -480 {}
N 1780 -480 1780 -450 {}
N 1780 -390 1780 -300 {}
N 1780 -300 1780 -210 {}
N 1780 -150 1780 -120 {}
N 1780 -120 1780 -90 {}
N 1780 -30 1780 0 {}
N 2180 -510 2180 -480 {}
N 2180 -480 2180 -450 {}
N 2180 -150 2180 -120 {}
N 2180 -120 2180 -90 {}
N 2180 -30 2180 0 {}
N 2180 -300 2180 -330 {}
N 2180 -390 2180 -360 {}
N 2180 -360 2180 -330 {}
N 2180 -360 2460 -360 {}
N 2460 -360 2460 -330 {}
N 2180 -270 2180 -240 {}
N 2180 -240 2180 -210 {}
N 2180 -240 2460 -240 {}
N 2460 -240 2460 -270 {}
N 2720 -540 2720 -570 {}
N 2720 -420 2720 -450 {}
N 2720 -60 2720 -30 {}
N 2720 -570 2720 -600 {}
N 2680 -540 2680 -495 {}
N 2680 -495 2720 -495 {}
N 2720 -510 2720 -495 {}
N 2720 -495 2720 -450 {}
N 2680 -420 2680 -375 {}
N 2680 -375 2720 -375 {}
N 2720 -390 2720 -375 {}
N 2720 -375 2720 -240 {}
N 2720 -240 2720 -90 {}
N 2720 -30 2720 0 {}
N 2980 -540 2980 -570 {}
N 2980 -60 2980 -30 {}
N 2980 -570 2980 -600 {}
N 2940 -180 2940 -225 {}
N 2940 -225 2980 -225 {}
N 2980 -510 2980 -360 {}
N 2980 -360 2980 -225 {}
N 2980 -225 2980 -210 {}
N 2940 -60 2940 -105 {}
N 2940 -105 2980 -105 {}
N 2980 -150 2980 -105 {}
N 2980 -105 2980 -90 {}
N 2980 -30 2980 0 {}
N 3240 -540 3240 -570 {}
N 3240 -60 3240 -30 {}
N 3240 -570 3240 -600 {}
N 3240 -30 3240 0 {}
N 3240 -510 3240 -300 {}
N 3240 -300 3240 -90 {}
N 3240 -300 3760 -300 {}
N -140 -600 20 -600 {}
N 20 -600 440 -600 {}
N 440 -600 660 -600 {}
N 660 -600 880 -600 {}
N 880 -600 1100 -600 {}
N 1100 -600 1780 -600 {}
N 1780 -600 2180 -600 {}
N 2180 -600 2720 -600 {}
N 2720 -600 2980 -600 {}
N 2980 -600 3240 -600 {}
N -140 0 20 0 {}
N 20 0 280 0 {}
N 280 0 440 0 {}
N 440 0 660 0 {}
N 660 0 880 0 {}
N 880 0 1100 0 {}
N 1100 0 1440 0 {}
N 1440 0 1780 0 {}
N 1780 0 2180 0 {}
N 2180 0 2720 0 {}
N 2720 0 2980 0 {}
N 2980 0 3240 0 {}
C {devices/ipin.sym} -140 -380 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -140 -300 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 3760 -300 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -140 -600 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -140 0 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -540 0 0 {name=MS4 l=\{l_MS4\} w=\{w_MS4\} ng=\{ng_MS4\} m=\{m_MS4\} model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -540 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -420 0 0 {name=MS3 l=\{l_MS3\} w=\{w_MS3\} ng=\{ng_MS3\} m=\{m_MS3\} model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MS2 l=\{l_MS2\} w=\{w_MS2\} ng=\{ng_MS2\} m=\{m_MS2\} model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l7 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l8 sig_type=std_logic lab=st}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -60 0 0 {name=MS1 l=\{l_MS1\} w=\{w_MS1\} ng=\{ng_MS1\} m=\{m_MS1\} model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -540 0 0 {name=MB3 l=\{l_MB3\} w=\{w_MB3\} ng=\{ng_MB3\} m=\{m_MB3\} model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -320 0 0 {name=MB2 l=\{l_MB2\} w=\{w_MB2\} ng=\{ng_MB2\} m=\{m_MB2\} model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 -320 0 0 {name=l12 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 440 -320 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -420 0 1 {name=l14 sig_type=std_logic lab=vbp}
C {sg13g2_pr/rppd.sym} 440 -250 0 0 {name=RB_1 model=rppd w=\{w_RB\} l=\{l_RB\} b=0 m=1 body=vss value="from the sizing" spiceprefix=X}
C {sg13g2_pr/rppd.sym} 440 -180 0 0 {name=RB_2 model=rppd w=\{w_RB\} l=\{l_RB\} b=0 m=1 body=vss value="from the sizing" spiceprefix=X}
C {sg13g2_pr/rppd.sym} 440 -110 0 0 {name=RB_3 model=rppd w=\{w_RB\} l=\{l_RB\} b=0 m=1 body=vss value="from the sizing" spiceprefix=X}
C {sg13g2_pr/rppd.sym} 440 -40 0 0 {name=RB_4 model=rppd w=\{w_RB\} l=\{l_RB\} b=0 m=1 body=vss value="from the sizing" spiceprefix=X}
C {devices/lab_pin.sym} 440 -280 0 0 {name=l16 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 440 -210 0 0 {name=l99 sig_type=std_logic lab=rb1}
C {devices/lab_pin.sym} 440 -140 0 0 {name=l100 sig_type=std_logic lab=rb2}
C {devices/lab_pin.sym} 440 -70 0 0 {name=l101 sig_type=std_logic lab=rb3}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -540 0 0 {name=MB4 l=\{l_MB4\} w=\{w_MB4\} ng=\{ng_MB4\} m=\{m_MB4\} model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -540 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -60 0 0 {name=MB1 l=\{l_MB1\} w=\{w_MB1\} ng=\{ng_MB1\} m=\{m_MB1\} model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l20 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -540 0 0 {name=MCPB l=\{l_MCPB\} w=\{w_MCPB\} ng=\{ng_MCPB\} m=\{m_MCPB\} model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 -540 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -420 0 0 {name=MCPA l=\{l_MCPA\} w=\{w_MCPA\} ng=\{ng_MCPA\} m=\{m_MCPA\} model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -420 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -60 0 0 {name=MCPS l=\{l_MCPS\} w=\{w_MCPS\} ng=\{ng_MCPS\} m=\{m_MCPS\} model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 -60 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 880 -480 0 1 {name=l27 sig_type=std_logic lab=xcp}
C {devices/lab_pin.sym} 880 -240 0 1 {name=l28 sig_type=std_logic lab=vcp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -540 0 0 {name=MCNS l=\{l_MCNS\} w=\{w_MCNS\} ng=\{ng_MCNS\} m=\{m_MCNS\} model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -540 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -180 0 0 {name=MCNA l=\{l_MCNA\} w=\{w_MCNA\} ng=\{ng_MCNA\} m=\{m_MCNA\} model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -180 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -60 0 0 {name=MCNB l=\{l_MCNB\} w=\{w_MCNB\} ng=\{ng_MCNB\} m=\{m_MCNB\} model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -60 0 0 {name=l34 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1100 -360 0 1 {name=l35 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1100 -120 0 1 {name=l36 sig_type=std_logic lab=xcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -180 0 0 {name=M1 l=\{l_M1\} w=\{w_M1\} ng=\{ng_M1\} m=\{m_M1\} model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -180 0 0 {name=l38 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1340 -180 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -180 0 1 {name=M2 l=\{l_M2\} w=\{w_M2\} ng=\{ng_M2\} m=\{m_M2\} model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -180 0 1 {name=l41 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1540 -180 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -60 0 0 {name=M3 l=\{l_M3\} w=\{w_M3\} ng=\{ng_M3\} m=\{m_M3\} model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 -60 0 0 {name=l44 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1340 -250 0 1 {name=l45 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1540 -250 0 0 {name=l46 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1440 -130 0 1 {name=l47 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -540 0 1 {name=M4 l=\{l_M4\} w=\{w_M4\} ng=\{ng_M4\} m=\{m_M4\} model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -420 0 1 {name=M6 l=\{l_M6\} w=\{w_M6\} ng=\{ng_M6\} m=\{m_M6\} model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -420 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -180 0 1 {name=M8 l=\{l_M8\} w=\{w_M8\} ng=\{ng_M8\} m=\{m_M8\} model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -180 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -60 0 1 {name=M10 l=\{l_M10\} w=\{w_M10\} ng=\{ng_M10\} m=\{m_M10\} model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -540 0 0 {name=M5 l=\{l_M5\} w=\{w_M5\} ng=\{ng_M5\} m=\{m_M5\} model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -420 0 0 {name=M7 l=\{l_M7\} w=\{w_M7\} ng=\{ng_M7\} m=\{m_M7\} model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -420 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -180 0 0 {name=M9 l=\{l_M9\} w=\{w_M9\} ng=\{ng_M9\} m=\{m_M9\} model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -180 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -60 0 0 {name=M11 l=\{l_M11\} w=\{w_M11\} ng=\{ng_M11\} m=\{m_M11\} model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 -540 0 1 {name=l60 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1980 -420 0 1 {name=l61 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1980 -180 0 1 {name=l62 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1980 -60 0 1 {name=l63 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 1780 -480 0 0 {name=l64 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l65 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 1780 -120 0 0 {name=l66 sig_type=std_logic lab=s8}
C {devices/lab_pin.sym} 2180 -480 0 1 {name=l67 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 2180 -120 0 1 {name=l68 sig_type=std_logic lab=s9}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -300 0 0 {name=MAP l=\{l_MAP\} w=\{w_MAP\} ng=\{ng_MAP\} m=\{m_MAP\} model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 -300 0 0 {name=l70 sig_type=std_logic lab=vbap}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -300 0 1 {name=MAN l=\{l_MAN\} w=\{w_MAN\} ng=\{ng_MAN\} m=\{m_MAN\} model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2500 -300 0 1 {name=l72 sig_type=std_logic lab=vban}
C {devices/lab_pin.sym} 2460 -300 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 -360 0 1 {name=l74 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2460 -240 0 1 {name=l75 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -540 0 0 {name=MDP1 l=\{l_MDP1\} w=\{w_MDP1\} ng=\{ng_MDP1\} m=\{m_MDP1\} model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -420 0 0 {name=MDP2 l=\{l_MDP2\} w=\{w_MDP2\} ng=\{ng_MDP2\} m=\{m_MDP2\} model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -60 0 0 {name=MSNK l=\{l_MSNK\} w=\{w_MSNK\} ng=\{ng_MSNK\} m=\{m_MSNK\} model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 -60 0 0 {name=l79 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2720 -495 0 1 {name=l80 sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 2720 -240 0 1 {name=l81 sig_type=std_logic lab=vbap}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -540 0 0 {name=MSRC l=\{l_MSRC\} w=\{w_MSRC\} ng=\{ng_MSRC\} m=\{m_MSRC\} model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2940 -540 0 0 {name=l83 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 -180 0 0 {name=MDN2 l=\{l_MDN2\} w=\{w_MDN2\} ng=\{ng_MDN2\} m=\{m_MDN2\} model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 -180 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 -60 0 0 {name=MDN1 l=\{l_MDN1\} w=\{w_MDN1\} ng=\{ng_MDN1\} m=\{m_MDN1\} model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 -360 0 1 {name=l87 sig_type=std_logic lab=vban}
C {devices/lab_pin.sym} 2980 -105 0 1 {name=l88 sig_type=std_logic lab=dn1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 -540 0 0 {name=MOP l=\{l_MOP\} w=\{w_MOP\} ng=\{ng_MOP\} m=\{m_MOP\} model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3200 -540 0 0 {name=l90 sig_type=std_logic lab=gp}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 -60 0 0 {name=MON l=\{l_MON\} w=\{w_MON\} ng=\{ng_MON\} m=\{m_MON\} model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3200 -60 0 0 {name=l92 sig_type=std_logic lab=gn}
C {sg13g2_pr/cap_cmim.sym} 3660 -450 0 0 {name=CM1 model=cap_cmim w=\{w_CM1\} l=\{l_CM1\} m=\{m_CM1\} spiceprefix=X}
C {devices/lab_pin.sym} 3660 -480 0 0 {name=l94 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 3660 -420 0 0 {name=l95 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 3660 -150 0 0 {name=CM2 model=cap_cmim w=\{w_CM2\} l=\{l_CM2\} m=\{m_CM2\} spiceprefix=X}
C {devices/lab_pin.sym} 3660 -180 0 0 {name=l97 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 3660 -120 0 0 {name=l98 sig_type=std_logic lab=out}
