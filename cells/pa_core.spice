* junctions from 0.29 um (01v8) and 0.5 um (g5v0d10v5) strips, drains inner
.subckt pa_core IN_P IN_N DRAIN_P DRAIN_N VCAS VDDD VDD VSS SW_EN

* switch enable
xsw_off_p sw_off SW_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xsw_off_n sw_off SW_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* shifted from sw_off, so en_d stays low while VDDD ramps
* en_d is also held low while the lo is idle
xen_p en_d sw_off en_stack VDDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2 as=4 pd=9 ps=18
xen_idle_p en_stack lo_idle VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* weak, loads VDDD until the run header is off
xen_n en_d sw_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xen_idle_n en_d lo_idle VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16

* lo activity detector
* edges of IN_P and IN_N, each coupled into a node held near threshold
xedge_cap_p edge_p IN_P sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xedge_res_p edge_p edge_bias VSS sky130_fd_pr__res_high_po w=0.35 l=9.4
xedge_cap_n edge_n IN_N sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xedge_res_n edge_n edge_bias VSS sky130_fd_pr__res_high_po w=0.35 l=9.4
* thick oxide, because the edge nodes swing below VSS while quiet sits at VDDD
xedge_pull_p quiet edge_p VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xedge_pull_n quiet edge_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* each pull-down idles at a sixteenth of the charge current
xbias_p edge_bias VSS VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbias_n edge_bias edge_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2 as=4 pd=9 ps=18
xbias_cap edge_bias VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* charge of quiet between edges
xquiet_p quiet VSS VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* two inverters onto lo_idle, the first tripping low
xactive_p lo_active quiet VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xactive_n lo_active quiet VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xidle_p lo_idle lo_active VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xidle_n lo_idle lo_active VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84

* P side
* gating nand
xgate_in_p_p last_in_p IN_P VDDD VDDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=10 ad=6.525 as=7.83 pd=47.9 ps=57.48
* damps the kick on last_in
xgate_en_p_p last_in_p en_d VDDD VDDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=10 ad=6.525 as=7.83 pd=47.9 ps=57.48
xgate_in_n_p last_in_p IN_P gate_stack_p VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xgate_en_n_p gate_stack_p en_d VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
* last stage
* pfet 1.75x for the duty
xlast_p_p gate_p last_in_p VDDD VDDD sky130_fd_pr__pfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
xlast_n_p gate_p last_in_p VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
* clamp while VDDD is off
xclamp_p gate_p sw_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
* switch
xswitch_p mid_p gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98
* cascode
xcascode_p DRAIN_P VCAS mid_p VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100 ad=250 as=255 pd=1050 ps=1071
* drain mim, 610 fF with the stack
xcdrain_p DRAIN_P VSS sky130_fd_pr__cap_mim_m3_1 w=7.55 l=7.55

* N side
xgate_in_p_n last_in_n IN_N VDDD VDDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=10 ad=6.525 as=7.83 pd=47.9 ps=57.48
xgate_en_p_n last_in_n en_d VDDD VDDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=10 ad=6.525 as=7.83 pd=47.9 ps=57.48
xgate_in_n_n last_in_n IN_N gate_stack_n VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xgate_en_n_n gate_stack_n en_d VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xlast_p_n gate_n last_in_n VDDD VDDD sky130_fd_pr__pfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
xlast_n_n gate_n last_in_n VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
xclamp_n gate_n sw_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xswitch_n mid_n gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98
xcascode_n DRAIN_N VCAS mid_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100 ad=250 as=255 pd=1050 ps=1071
xcdrain_n DRAIN_N VSS sky130_fd_pr__cap_mim_m3_1 w=7.55 l=7.55

.ends pa_core
