* rb as its schematic netlist has it, with no extracted wiring
.subckt rb a1 a2 vss
XRB_1 a1 a_1 vss rppd w=0.5u l=18.87u
XRB_2 a_1 a_2 vss rppd w=0.5u l=18.87u
XRB_3 a_2 a_3 vss rppd w=0.5u l=18.87u
XRB_4 a_3 a2 vss rppd w=0.5u l=18.87u
.ends rb
