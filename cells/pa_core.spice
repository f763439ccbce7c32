* junction estimate: 0.29 um (01v8) or 0.5 um (g5v0d10v5) of diffusion per strip, drains on the inner strips
.subckt pa_core IN_P IN_N DRAIN_P DRAIN_N VCAS VDDD VDD VSS SW_EN

* switch enable
xsw_off_p sw_off SW_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xsw_off_n sw_off SW_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* en_d is shifted down from sw_off, not from SW_EN, because the nfet is then held on from the VDD side
* while VDDD ramps and en_d cannot follow VDDD up before SW_EN
xen_p en_d sw_off VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2 as=4 pd=9 ps=18
* weak, so the last stage keeps loading VDDD until the run header is off
xen_n en_d sw_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* P side
* gating nand, pfet 1.25x each series nfet for equal edges
xgate_in_p_p last_in_p IN_P VDDD VDDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=10 ad=6.525 as=7.83 pd=47.9 ps=57.48
* as wide as the input pfet, its drain load also damps the kick on last_in
xgate_en_p_p last_in_p en_d VDDD VDDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=10 ad=6.525 as=7.83 pd=47.9 ps=57.48
xgate_in_n_p last_in_p IN_P gate_stack_p VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xgate_en_n_p gate_stack_p en_d VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
* last stage, about 0.6 pF of switch gate and wiring, pfet 2.5x
xlast_p_p gate_p last_in_p VDDD VDDD sky130_fd_pr__pfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
xlast_n_p gate_p last_in_p VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
* holds the gate while VDDD is off, released with SW_EN
xclamp_p gate_p sw_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
* estimated wire load
cwire_gate_p gate_p VSS 15f
* 300 um, 2.7 ohm, small beside the cascode
xswitch_p mid_p gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98
* 900 um, best efficiency; a wider cascode adds drain and mid-node charge faster than it cuts r_on
xcascode_p DRAIN_P VCAS mid_p VSS sky130_fd_pr__nfet_g5v0d10v5 w=900 l=0.5 nf=90 ad=225 as=230 pd=945 ps=966
* 55 fF, drain at about 500 fF in all at 1.8 V
xcdrain_p DRAIN_P VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* estimated wire load
cwire_drain_p DRAIN_P VSS 20f

* N side
xgate_in_p_n last_in_n IN_N VDDD VDDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=10 ad=6.525 as=7.83 pd=47.9 ps=57.48
xgate_en_p_n last_in_n en_d VDDD VDDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=10 ad=6.525 as=7.83 pd=47.9 ps=57.48
xgate_in_n_n last_in_n IN_N gate_stack_n VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xgate_en_n_n gate_stack_n en_d VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xlast_p_n gate_n last_in_n VDDD VDDD sky130_fd_pr__pfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
xlast_n_n gate_n last_in_n VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
xclamp_n gate_n sw_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
cwire_gate_n gate_n VSS 15f
xswitch_n mid_n gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98
xcascode_n DRAIN_N VCAS mid_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=900 l=0.5 nf=90 ad=225 as=230 pd=945 ps=966
xcdrain_n DRAIN_N VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cwire_drain_n DRAIN_N VSS 20f

.ends pa_core
