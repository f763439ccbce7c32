.subckt lo_buffer LO_P LO_N OUT_P OUT_N VDD VSS DRV_EN

* 100 ohm across the pins, contact head included
xterm LO_P LO_N VSS sky130_fd_pr__res_high_po w=5.73 l=0.5

* junction areas: shared-diffusion estimate, strips 0.29 um (01v8) and 0.5 um (g5v0d10v5) long
* every pfet well sits on VDD so that no drain junction turns on while VDDD is at 0 V

* p side
* 1.25 pF, about 20x the inverter gate load
xcouple_p LO_P in_p sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* 8.1 kohm, a 10 ns self-bias time constant with the coupling cap
xfeedback_p OUT_P in_p VSS sky130_fd_pr__res_high_po w=0.35 l=7.2
* 200 kohm, 25x the feedback resistor so the running bias stays with the buffer
xhold_p hold in_p VSS sky130_fd_pr__res_high_po w=0.35 l=200
* The header runs from VDD, not VDDD. On VDDD the core's current steps moved the buffer's trip point
* against the first driver stage, and at ss, -40 C and low passives the switches missed cycles.
* 35 um drops about 160 mV at tt, where the rail sat on VDDD, and 270 mV at ff_hot.
xhead_p rail_p header_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=35 l=0.5 nf=7 ad=10 as=10 pd=44 ps=44
* The self-bias loop gain is about gm times the feedback resistor, and at ss_cold the inverter sits
* in weak inversion, so it is made three times wider than its load needs to keep that gain above
* 6 dB with 8.1 kohm.
* pfet 4x the nfet, keeps the duty cycle within 3 % at ss_cold where the pfet is weakest
xp_p OUT_P in_p rail_p VDD sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xn_p OUT_P in_p foot_p VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
* 4x the inverter nfet, the decoupling cap supplies the edge current
xfoot_p foot_p enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=20 ad=25 as=27.5 pd=110 ps=121
* 0.8 pF across the local rails, about 5x the switched load
xdecouple_p rail_p foot_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* n side
xcouple_n LO_N in_n sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xfeedback_n OUT_N in_n VSS sky130_fd_pr__res_high_po w=0.35 l=7.2
xhold_n hold in_n VSS sky130_fd_pr__res_high_po w=0.35 l=200
xhead_n rail_n header_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=35 l=0.5 nf=7 ad=10 as=10 pd=44 ps=44
xp_n OUT_N in_n rail_n VDD sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xn_n OUT_N in_n foot_n VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xfoot_n foot_n enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=20 ad=25 as=27.5 pd=110 ps=121
xdecouple_n rail_n foot_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* bias hold replica
* The buffer runs 0.2 to 0.35 V under VDD, behind its own header and footer, so the replica
* pfet is made long and weak to trip as low from VDD. Stacks of minimum devices are not used, because
* against the running level they read about 100 mV higher at ss_cold than at tt. The 5 um replica
* header drops most at ff_hot, as the buffer's own header does, and lowers the held level there by
* about 20 mV against 1.5 um, and by 5 mV or less at the other corners.
xrep_head rep_rail VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xrep_p hold hold rep_rail VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two 16 um nfets in series, beyond the longest single device the models take
xrep_n hold hold rep_n_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_n_lower rep_n_mid hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 200 fF, keeps the differential leak of the two hold resistors off the replica
xhold_cap hold VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* estimated wire load
cwire_hold hold VSS 10f

* enable receivers on VDD
xenable_bp enable_b DRV_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xenable_bn enable_b DRV_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xenable_p enable enable_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xenable_n enable enable_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
* estimated wire load
cwire_enable enable VSS 10f
* estimated wire load
cwire_enable_b enable_b VSS 10f

* header gates
* The rails float in power-down. A fast header would step them to VDD before the footers hold the
* inverter sources, and the outputs then kick above 1.98 V. The pull-down therefore waits for the
* footer gate and is weak, so the headers turn on over a few ns once the footers conduct. The pull-up
* cuts them at once.
xheader_bp header_b DRV_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xheader_bn header_b enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* estimated wire load
cwire_header_b header_b VSS 10f

.ends lo_buffer
