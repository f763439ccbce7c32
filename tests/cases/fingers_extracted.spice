* flat extraction of a small cell, written by hand in the form that Magic's ext2spice gives
.subckt cell VSS Y A B VDD
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2 w=2 l=0.15
X1 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.5
+ ps=3 w=2 l=0.15
X2 Y B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2 w=2 l=0.15
X3 mid A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2 w=2 l=0.15
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=0 ps=0 w=2 l=0.15
X5 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15
X6 Y VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 Y VSS 1.5f $ **FLOATING
C1 A Y 0
C2 mid B 0.25f
.ends
