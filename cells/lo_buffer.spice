.subckt lo_buffer LO_P LO_N OUT_P OUT_N VDDD VDD VSS DRV_EN

* 100 ohm across the pins, contact head included
xterm LO_P LO_N VSS sky130_fd_pr__res_high_po w=5.73 l=0.5

* junction areas: shared-diffusion estimate, strips 0.29 um (01v8) and 0.5 um (g5v0d10v5) long
* every pfet well sits on VDD so that no drain junction turns on while VDDD is at 0 V

* p side
* 1.25 pF, about 20x the inverter gate load
xcouple_p LO_P in_p sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* 40 kohm, loop pole near 3 MHz with the coupling cap
xfeedback_p OUT_P in_p VSS sky130_fd_pr__res_high_po w=0.35 l=40
* 200 kohm, 5x the feedback resistor so the running bias stays with the buffer
xhold_p hold in_p VSS sky130_fd_pr__res_high_po w=0.35 l=200
* under 300 ohm at ss_cold, the decoupling cap supplies the edge current
xhead_p rail_p enable_b VDDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=20 ad=25 as=27.5 pd=110 ps=121
* 4x the nfet, keeps the duty cycle within 3 % at ss_cold where the pfet is weakest
xp_p OUT_P in_p rail_p VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* 4x the first driver nfet, 70 ps output edges at tt
xn_p OUT_P in_p foot_p VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* 6x the inverter nfet, under 0.1 V of ground bounce
xfoot_p foot_p enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=12.5 as=15 pd=55 ps=66
* 0.8 pF across the local rails, about 15x the switched load
xdecouple_p rail_p foot_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* n side
xcouple_n LO_N in_n sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xfeedback_n OUT_N in_n VSS sky130_fd_pr__res_high_po w=0.35 l=40
xhold_n hold in_n VSS sky130_fd_pr__res_high_po w=0.35 l=200
xhead_n rail_n enable_b VDDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=20 ad=25 as=27.5 pd=110 ps=121
xp_n OUT_N in_n rail_n VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xn_n OUT_N in_n foot_n VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xfoot_n foot_n enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=12.5 as=15 pd=55 ps=66
xdecouple_n rail_n foot_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* bias hold replica
* The replica runs from VDD, yet its trip point must match the buffer's on VDDD. The 1.2 um pfet
* against the 16 um nfet lands it within 50 mV of the running input level at every corner,
* at 0.6 uA for ff_hot.
xrep_p hold hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_n hold hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 200 fF, keeps the differential leak of the two hold resistors off the replica
xhold_cap hold VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* estimated wire load
cwire_hold hold VSS 10f

* enable receivers on VDD
* first stage drives both header gates, about 0.4 pF
xenable_bp enable_b DRV_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xenable_bn enable_b DRV_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xenable_p enable enable_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xenable_n enable enable_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
* estimated wire load
cwire_enable enable VSS 10f
* estimated wire load
cwire_enable_b enable_b VSS 10f

.ends lo_buffer
