* junction areas from the finger count, 0.5 um of diffusion beside each gate
.subckt bias_gen VCAS VDD VSS BIAS_EN

* enable receiver
xinv_p enable_b BIAS_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
* sinks both kick currents
xinv_n enable_b BIAS_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2 as=4 pd=9 ps=18

* beta multiplier
xmp1 pgate pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 nf=4 ad=6 as=9 pd=26 ps=39
* 4x the diode, so gm of xmp1 is 1/R
xmp2 ngate pgate degen VDD sky130_fd_pr__pfet_g5v0d10v5 w=96 l=1 nf=16 ad=24 as=27 pd=104 ps=117
* about 18 uA at tt
xres VDD degen VSS sky130_fd_pr__res_high_po w=1.41 l=17
xmn1 pgate ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.5 as=5 pd=11 ps=22
xmn2 ngate ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.5 as=5 pd=11 ps=22

* start-up
* weak and always on, well under the sense device at any corner
xsu_pull sense VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=8 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xsu_sense sense ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.5 as=5 pd=11 ps=22
* source on enable_b, so the kick is dead in power-down and fires as soon as BIAS_EN rises
xsu_kick pgate sense enable_b VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xsu_kick_bias pbias sense enable_b VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
* drain on BIAS_EN for the same reason; it lifts ngate to about a threshold below sense
xsu_kick_n BIAS_EN sense ngate VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
* holds ngate down while sense is high, so junction leakage at 85 C cannot start the core on its own
xsu_hold ngate sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 nf=1 ad=0.25 as=0.25 pd=2 ps=2

* output bias
* 4x the core current, and keeps the large mirror gates off pgate
xbias_n pbias ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=8 ad=10 as=12.5 pd=44 ps=55
xbias_p pbias pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=96 l=1 nf=16 ad=24 as=27 pd=104 ps=117
cwire_pbias pbias VSS 20f

* cascode replica
* The long resistor lifts the replica until its source device leaves saturation, so VCAS sits about
* 50 mV under VDD at every corner and the cascodes get the most overdrive the supply allows.
xrep_src replica pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=72 l=1 nf=12 ad=18 as=21 pd=78 ps=91
xrep_res replica rep_diode VSS sky130_fd_pr__res_high_po w=1.41 l=300
* same 0.5 um length as the cascodes
xrep_diode rep_diode rep_diode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.5 as=5 pd=11 ps=22

* level shift and follower
* body at VDD like xout_follow
xshift_p shift shift replica VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.5 as=5 pd=11 ps=22
xshift_n shift ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.5 as=5 pd=11 ps=22
* 4x the level shift and run at a higher current density, so VCAS sits above the replica
xout_follow VSS shift VCAS VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=8 ad=10 as=12.5 pd=44 ps=55
xout_src VCAS pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=384 l=1 nf=64 ad=96 as=99 pd=416 ps=429
* estimated wire load
cwire_vcas VCAS VSS 50f

* power-down
xpd_pgate pgate BIAS_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xpd_ngate ngate enable_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xpd_pbias pbias BIAS_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xpd_shift shift BIAS_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xpd_vcas VCAS BIAS_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
.ends
