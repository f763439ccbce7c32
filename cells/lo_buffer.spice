.subckt lo_buffer LO_P LO_N OUT_P OUT_N VDD VSS DRV_EN

* 100 ohm termination in two halves
xterm_a LO_P LO_N VSS sky130_fd_pr__res_high_po w=5.73 l=2.31
xterm_b LO_P LO_N VSS sky130_fd_pr__res_high_po w=5.73 l=2.31

* junction estimate: 0.29 um (01v8) or 0.5 um (g5v0d10v5) strips
* Every pfet well sits on VDD, so that no drain junction turns on while VDDD is at 0 V.

* p side
* 1.25 pF, bottom plate on the pin
xcouple_p in_p LO_P sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* 8.1 kohm self-bias
xfeedback_p in_p OUT_P VSS sky130_fd_pr__res_high_po w=0.35 l=7.2
* 200 kohm hold, nine segments
xhold_p_1 in_p hold_p_1 VSS sky130_fd_pr__res_high_po w=0.35 l=21.35
xhold_p_2 hold_p_2 hold_p_1 VSS sky130_fd_pr__res_high_po w=0.35 l=21.35
xhold_p_3 hold_p_2 hold_p_3 VSS sky130_fd_pr__res_high_po w=0.35 l=21.35
xhold_p_4 hold_p_4 hold_p_3 VSS sky130_fd_pr__res_high_po w=0.35 l=21.35
xhold_p_5 hold_p_4 hold_p_5 VSS sky130_fd_pr__res_high_po w=0.35 l=21.35
xhold_p_6 hold_p_6 hold_p_5 VSS sky130_fd_pr__res_high_po w=0.35 l=21.35
xhold_p_7 hold_p_6 hold_p_7 VSS sky130_fd_pr__res_high_po w=0.35 l=21.35
xhold_p_8 hold_p_8 hold_p_7 VSS sky130_fd_pr__res_high_po w=0.35 l=21.35
xhold_p_9 hold_p_8 hold VSS sky130_fd_pr__res_high_po w=0.35 l=21.35
* header from VDD, not VDDD
* 50 um, sized between the slew at ss and the nfet stress at 1.98 V
xhead_p rail_p header_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=12.5 as=15 pd=55 ps=66
* 3x wide for loop gain at ss_cold, pfet 4x
xp_p OUT_P in_p rail_p VDD sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xn_p OUT_P in_p foot_p VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
* 4x the inverter nfet
xfoot_p foot_p enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=20 ad=25 as=27.5 pd=110 ps=121
* 1.8 pF across the local rails
xdecouple_p rail_p foot_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* n side
xcouple_n in_n LO_N sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xfeedback_n in_n OUT_N VSS sky130_fd_pr__res_high_po w=0.35 l=7.2
xhold_n_1 in_n hold_n_1 VSS sky130_fd_pr__res_high_po w=0.35 l=21.35
xhold_n_2 hold_n_2 hold_n_1 VSS sky130_fd_pr__res_high_po w=0.35 l=21.35
xhold_n_3 hold_n_2 hold_n_3 VSS sky130_fd_pr__res_high_po w=0.35 l=21.35
xhold_n_4 hold_n_4 hold_n_3 VSS sky130_fd_pr__res_high_po w=0.35 l=21.35
xhold_n_5 hold_n_4 hold_n_5 VSS sky130_fd_pr__res_high_po w=0.35 l=21.35
xhold_n_6 hold_n_6 hold_n_5 VSS sky130_fd_pr__res_high_po w=0.35 l=21.35
xhold_n_7 hold_n_6 hold_n_7 VSS sky130_fd_pr__res_high_po w=0.35 l=21.35
xhold_n_8 hold_n_8 hold_n_7 VSS sky130_fd_pr__res_high_po w=0.35 l=21.35
xhold_n_9 hold_n_8 hold VSS sky130_fd_pr__res_high_po w=0.35 l=21.35
xhead_n rail_n header_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=12.5 as=15 pd=55 ps=66
xp_n OUT_N in_n rail_n VDD sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xn_n OUT_N in_n foot_n VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xfoot_n foot_n enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=20 ad=25 as=27.5 pd=110 ps=121
xdecouple_n rail_n foot_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* bias hold replica
* short pfet, the rail sits 0.18 to 0.26 V under VDD
xrep_head rep_rail VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xrep_p hold hold rep_rail VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.7 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two 16 um nfets in series
xrep_n hold hold rep_n_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_n_lower rep_n_mid hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 200 fF against the hold resistors' leak
xhold_cap hold VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* enable receivers on VDD
xenable_bp enable_b DRV_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xenable_bn enable_b DRV_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xenable_p enable enable_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xenable_n enable enable_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5

* header gates
* A fast header would step the floating rails to VDD before the footers hold the inverter sources, and
* the outputs would kick above 1.98 V, so the weak pull-down waits for the footer gate.
xheader_bp header_b DRV_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xheader_bn header_b enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3

.ends lo_buffer
