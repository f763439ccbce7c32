* junctions 0.5 um per strip
.subckt pa_supply VDDD VCAS VDD VSS DRV_EN SW_EN

* VDDD header
* The header is split in two so that VDDD sits 100 to 160 mV under VDD at 1.98 V, switches held or
* running. This keeps the Miller kick on the driver nodes under 1.98 V.
* weak inverter, slow turn-on
xdrv_off_p drv_off DRV_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2 as=3 pd=10 ps=15
xdrv_off_n drv_off DRV_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2 ad=1 as=2 pd=5 ps=10
* idle header, drivers only
xheader VDDD drv_off VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=180 l=0.5 nf=18 ad=45 as=50 pd=189 ps=210

* run header, DRV_EN and SW_EN
xrun_off_p1 run_off DRV_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2 as=3 pd=10 ps=15
* strong pull-up, fast turn-off
xrun_off_p2 run_off SW_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 nf=12 ad=12 as=15 pd=56 ps=70
* Weak pull-down, so the run header turns on over about 10 ns and VDDD does not overshoot while it
* still charges through the idle header. Sized with the drawn gate wiring, about 240 fF on run_off.
xrun_off_n1 run_off DRV_EN run_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.8 ps=5.8
xrun_off_n2 run_stack SW_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.8 ps=5.8
* VDDD near 1.48 V at ss_cold
xheader_run VDDD run_off VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1200 l=0.5 nf=120 ad=300 as=305 pd=1260 ps=1281

* VDDD discharge and decoupling
* empties the 60 pF in about 20 ns
xvddd_off VDDD drv_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=4 as=6 pd=18 ps=27
* 60 pF, about 10 mV of ripple
* The kit reads mult only in its mismatch term, so m carries the copies.
xcvddd VDDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=33 m=33

* VCAS decoupling, 10 pF
xcvcas VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=28 mult=6 m=6

* VDD decoupling, direct and damped
* The damped 40 pF takes the package ringing at the burst edges, and the direct 20 pF keeps the carrier
* ripple low, which a resistor in series with all of it would raise.
xcvdd VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=11 m=11
* about 3 ohm, near the package's 3.5
xrdamp VDD vdd_damped VSS sky130_fd_pr__res_high_po w=200 l=0.51
xcvdd_damped vdd_damped VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=22 m=22
.ends pa_supply
