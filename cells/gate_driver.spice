* junction estimate: 0.29 um of diffusion per strip, drains on the inner strips
.subckt gate_driver IN_P IN_N OUT_P OUT_N VDDD VSS

* P side
* first stage, wide against its own wiring and the buffer's slow edges at ss
* The pfet is 2x the nfet, so that the stage trips near the buffer's running level at every corner.
xp1_p stage1_p IN_P VDDD VDDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xn1_p stage1_p IN_P VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* pfets 2.5x, later stages sized for the core's gate wiring at ss_cold
xp2_p stage2_p stage1_p VDDD VDDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn2_p stage2_p stage1_p VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp3_p OUT_P stage2_p VDDD VDDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xn3_p OUT_P stage2_p VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* N side
xp1_n stage1_n IN_N VDDD VDDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xn1_n stage1_n IN_N VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xp2_n stage2_n stage1_n VDDD VDDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn2_n stage2_n stage1_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp3_n OUT_N stage2_n VDDD VDDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xn3_n OUT_N stage2_n VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
.ends gate_driver
