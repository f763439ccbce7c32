.subckt cell A B Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
xb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
xm mid A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15
xc Y VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends cell
