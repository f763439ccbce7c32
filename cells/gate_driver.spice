* junction estimate: 0.29 um of diffusion per strip, drains on the inner strips
.subckt gate_driver IN_P IN_N OUT_P OUT_N VDDD VSS

* P side
* slicer, AC coupled and self-biased on VDDD
* 450 fF against about 5 kohm, a time constant of about 2.3 ns, inside the DRIVE step
xcouple_p slice_in_p IN_P sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xfeedback_p slice_in_p slice_p VSS sky130_fd_pr__res_high_po w=0.35 l=4.4
* low threshold: at ss and -40 C a standard inverter at its trip point has no gain at the carrier
xp1_p slice_p slice_in_p VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32
xn1_p slice_p slice_in_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
* the slicer's ratio and devices, so that it trips at the slicer's mean level
xp2_p stage2_p slice_p VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xn2_p stage2_p slice_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xp3_p OUT_P stage2_p VDDD VDDD sky130_fd_pr__pfet_01v8 w=34 l=0.15 nf=8 ad=4.93 as=6.162 pd=36.32 ps=45.4
xn3_p OUT_P stage2_p VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* weak cross-coupling onto the N slicer
xcross_p_p slice_n slice_p VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_n_p slice_n slice_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* N side
xcouple_n slice_in_n IN_N sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xfeedback_n slice_in_n slice_n VSS sky130_fd_pr__res_high_po w=0.35 l=4.4
xp1_n slice_n slice_in_n VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32
xn1_n slice_n slice_in_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
xp2_n stage2_n slice_n VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xn2_n stage2_n slice_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xp3_n OUT_N stage2_n VDDD VDDD sky130_fd_pr__pfet_01v8 w=34 l=0.15 nf=8 ad=4.93 as=6.162 pd=36.32 ps=45.4
xn3_n OUT_N stage2_n VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcross_p_n slice_p slice_n VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_n_n slice_p slice_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gate_driver
