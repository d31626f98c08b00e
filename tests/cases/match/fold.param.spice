* fold: sizes of the schematic's devices
.param w_MB1=9.38u l_MB1=2u ng_MB1=2 m_MB1=1
* RB: 2 segments in series, XRB_1 to XRB_2, each of w_RB and l_RB
.param w_RB=0.5u l_RB=38.09u
.param w_MB3=13.66u l_MB3=4u ng_MB3=2 m_MB3=1
.param w_M1=9.16u l_M1=2u ng_M1=2 m_M1=3
.param w_M2=9.16u l_M2=2u ng_M2=2 m_M2=3
.param w_M3=9.38u l_M3=2u ng_M3=2 m_M3=2
.param w_M4=13.66u l_M4=4u ng_M4=2 m_M4=2
.param w_M5=13.66u l_M5=4u ng_M5=2 m_M5=2
.param w_MO=5.16u l_MO=0.5u ng_MO=1 m_MO=1
.param w_CM1=8u l_CM1=8u m_CM1=2
