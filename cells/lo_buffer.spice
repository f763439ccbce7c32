.subckt lo_buffer LO_P LO_N OUT_P OUT_N VDDD VDD VSS DRV_EN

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
xfeedback_n OUT_N in_n VSS sky130_fd_pr__res_high_po w=0.35 l=7.2
xhold_n hold in_n VSS sky130_fd_pr__res_high_po w=0.35 l=200
xhead_n rail_n enable_b VDDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=20 ad=25 as=27.5 pd=110 ps=121
xp_n OUT_N in_n rail_n VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xn_n OUT_N in_n foot_n VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xfoot_n foot_n enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=12.5 as=15 pd=55 ps=66
xdecouple_n rail_n foot_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* bias hold replica
* A long-channel pair alone rises about 65 mV more than the running level from ss_cold to ff_hot,
* and 0.15 um stacks alone fall about 150 mV against it, because only the stacks carry the buffer's
* short-channel threshold. In parallel on the hold node they stay within 30 mV of the running level
* at every corner, for 1.05 uA at ff_hot.
xrep_p hold hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two 16 um nfets in series, beyond the longest single device the models take
xrep_n hold hold rep_n_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_n_lower rep_n_mid hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* short-channel stacks, 32 minimum devices a side for 0.4 uA at ff_hot
xstack_p1 hold hold stack_p1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p2 stack_p1 hold stack_p2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p3 stack_p2 hold stack_p3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p4 stack_p3 hold stack_p4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p5 stack_p4 hold stack_p5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p6 stack_p5 hold stack_p6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p7 stack_p6 hold stack_p7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p8 stack_p7 hold stack_p8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p9 stack_p8 hold stack_p9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p10 stack_p9 hold stack_p10 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p11 stack_p10 hold stack_p11 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p12 stack_p11 hold stack_p12 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p13 stack_p12 hold stack_p13 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p14 stack_p13 hold stack_p14 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p15 stack_p14 hold stack_p15 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p16 stack_p15 hold stack_p16 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p17 stack_p16 hold stack_p17 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p18 stack_p17 hold stack_p18 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p19 stack_p18 hold stack_p19 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p20 stack_p19 hold stack_p20 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p21 stack_p20 hold stack_p21 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p22 stack_p21 hold stack_p22 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p23 stack_p22 hold stack_p23 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p24 stack_p23 hold stack_p24 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p25 stack_p24 hold stack_p25 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p26 stack_p25 hold stack_p26 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p27 stack_p26 hold stack_p27 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p28 stack_p27 hold stack_p28 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p29 stack_p28 hold stack_p29 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p30 stack_p29 hold stack_p30 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p31 stack_p30 hold stack_p31 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_p32 stack_p31 hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n1 hold hold stack_n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n2 stack_n1 hold stack_n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n3 stack_n2 hold stack_n3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n4 stack_n3 hold stack_n4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n5 stack_n4 hold stack_n5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n6 stack_n5 hold stack_n6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n7 stack_n6 hold stack_n7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n8 stack_n7 hold stack_n8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n9 stack_n8 hold stack_n9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n10 stack_n9 hold stack_n10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n11 stack_n10 hold stack_n11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n12 stack_n11 hold stack_n12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n13 stack_n12 hold stack_n13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n14 stack_n13 hold stack_n14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n15 stack_n14 hold stack_n15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n16 stack_n15 hold stack_n16 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n17 stack_n16 hold stack_n17 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n18 stack_n17 hold stack_n18 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n19 stack_n18 hold stack_n19 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n20 stack_n19 hold stack_n20 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n21 stack_n20 hold stack_n21 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n22 stack_n21 hold stack_n22 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n23 stack_n22 hold stack_n23 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n24 stack_n23 hold stack_n24 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n25 stack_n24 hold stack_n25 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n26 stack_n25 hold stack_n26 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n27 stack_n26 hold stack_n27 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n28 stack_n27 hold stack_n28 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n29 stack_n28 hold stack_n29 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n30 stack_n29 hold stack_n30 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n31 stack_n30 hold stack_n31 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_n32 stack_n31 hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
