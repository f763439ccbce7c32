* junction areas from the finger count
.subckt bias_gen VCAS VDD VSS BIAS_EN

* enable receiver
xinv_p enable_b BIAS_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
* sinks both kick currents
xinv_n enable_b BIAS_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2 as=4 pd=9 ps=18

* beta multiplier
xmp1 pgate pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 nf=4 ad=6 as=9 pd=26 ps=39
* four times the diode
xmp2 ngate pgate degen VDD sky130_fd_pr__pfet_g5v0d10v5 w=96 l=1 nf=16 ad=24 as=27 pd=104 ps=117
* about 18 uA at tt, in five segments
* Each segment is shortened for its two heads, so the five give the resistance of one 17 um body.
xres_1 VDD res_1 VSS sky130_fd_pr__res_high_po w=1.41 l=2.435
xres_2 res_1 res_2 VSS sky130_fd_pr__res_high_po w=1.41 l=2.435
xres_3 res_2 res_3 VSS sky130_fd_pr__res_high_po w=1.41 l=2.435
xres_4 res_3 res_4 VSS sky130_fd_pr__res_high_po w=1.41 l=2.435
xres_5 res_4 degen VSS sky130_fd_pr__res_high_po w=1.41 l=2.435
xmn1 pgate ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.5 as=5 pd=11 ps=22
xmn2 ngate ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.5 as=5 pd=11 ps=22

* start-up
* weak, always on
xsu_pull sense VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=8 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xsu_sense sense ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.5 as=5 pd=11 ps=22
* Source on enable_b, so the kick is dead in power-down and fires as soon as BIAS_EN rises.
xsu_kick pgate sense enable_b VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xsu_kick_bias pbias sense enable_b VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
* Drain on BIAS_EN for the same reason. It lifts ngate to about a threshold below sense.
xsu_kick_n BIAS_EN sense ngate VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
* Holds ngate down while sense is high, so junction leakage at 85 C cannot start the core alone.
xsu_hold ngate sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 nf=1 ad=0.25 as=0.25 pd=2 ps=2

* output bias
* four times the core current
xbias_n pbias ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=8 ad=10 as=12.5 pd=44 ps=55
xbias_p pbias pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=96 l=1 nf=16 ad=24 as=27 pd=104 ps=117

* cascode replica
* The long resistor lifts the replica until its source device leaves saturation, so VCAS sits about
* 50 mV under VDD at every corner.
xrep_src replica pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=72 l=1 nf=12 ad=18 as=21 pd=78 ps=91
* about 69 kohm in nine segments
xrep_res_1 replica rep_1 VSS sky130_fd_pr__res_high_po w=1.41 l=32.26
xrep_res_2 rep_1 rep_2 VSS sky130_fd_pr__res_high_po w=1.41 l=32.26
xrep_res_3 rep_2 rep_3 VSS sky130_fd_pr__res_high_po w=1.41 l=32.26
xrep_res_4 rep_3 rep_4 VSS sky130_fd_pr__res_high_po w=1.41 l=32.26
xrep_res_5 rep_4 rep_5 VSS sky130_fd_pr__res_high_po w=1.41 l=32.26
xrep_res_6 rep_5 rep_6 VSS sky130_fd_pr__res_high_po w=1.41 l=32.26
xrep_res_7 rep_6 rep_7 VSS sky130_fd_pr__res_high_po w=1.41 l=32.26
xrep_res_8 rep_7 rep_8 VSS sky130_fd_pr__res_high_po w=1.41 l=32.26
xrep_res_9 rep_8 rep_diode VSS sky130_fd_pr__res_high_po w=1.41 l=32.26
* cascode length
xrep_diode rep_diode rep_diode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.5 as=5 pd=11 ps=22

* level shift and follower
* body at VDD like xout_follow
xshift_p shift shift replica VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.5 as=5 pd=11 ps=22
xshift_n shift ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.5 as=5 pd=11 ps=22
* Four times the level shift at a higher current density, so VCAS sits above the replica.
xout_follow VSS shift VCAS VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=8 ad=10 as=12.5 pd=44 ps=55
xout_src VCAS pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=384 l=1 nf=64 ad=96 as=99 pd=416 ps=429

* power-down
xpd_pgate pgate BIAS_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xpd_ngate ngate enable_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xpd_pbias pbias BIAS_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xpd_shift shift BIAS_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xpd_vcas VCAS BIAS_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
.ends
