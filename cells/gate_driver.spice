* junction estimate: 0.29 um of diffusion per strip, drains on the inner strips
.subckt gate_driver IN_P IN_N OUT_P OUT_N VDDD VSS

* P side
* first stage fixed by the LO buffer load
xp1_p stage1_p IN_P VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xn1_p stage1_p IN_P VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* taper 2.3 to 2.5 with pfet 2.5x, so slow-corner edges still settle within a half period
xp2_p stage2_p stage1_p VDDD VDDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xn2_p stage2_p stage1_p VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xp3_p OUT_P stage2_p VDDD VDDD sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=4 ad=3.625 as=5.4375 pd=26.16 ps=39.24
xn3_p OUT_P stage2_p VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* N side
xp1_n stage1_n IN_N VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xn1_n stage1_n IN_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xp2_n stage2_n stage1_n VDDD VDDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xn2_n stage2_n stage1_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xp3_n OUT_N stage2_n VDDD VDDD sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=4 ad=3.625 as=5.4375 pd=26.16 ps=39.24
xn3_n OUT_N stage2_n VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends gate_driver
