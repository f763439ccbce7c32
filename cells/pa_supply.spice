* junction estimate: 0.5 um of g5v0d10v5 diffusion per strip, drains on the inner strips
.subckt pa_supply VDDD VCAS VDD VSS DRV_EN SW_EN

* VDDD header
* The header is split in two so that VDDD sits 100 to 160 mV under VDD at 1.98 V both with the switch
* gates held and with them running, which keeps the Miller kick on the driver nodes under 1.98 V. One
* header sized for full load leaves VDDD within 50 mV of VDD while SW_EN is low.
* weak inverter, turns the headers on over about 2 ns so VDDD charges from below
xdrv_off_p drv_off DRV_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2 as=3 pd=10 ps=15
xdrv_off_n drv_off DRV_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2 ad=1 as=2 pd=5 ps=10
* thick oxide for leakage, carries the driver chain alone until SW_EN
xheader VDDD drv_off VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=180 l=0.5 nf=18 ad=45 as=50 pd=189 ps=210

* run header, on while DRV_EN and SW_EN are both high
xrun_off_p1 run_off DRV_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=4 ad=2 as=3 pd=10 ps=15
* strong pull-up, so the run header is off before the last stage stops
xrun_off_p2 run_off SW_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 nf=12 ad=12 as=15 pd=56 ps=70
* weak pull-down, so the run header turns on over about 10 ns and VDDD does not overshoot while it
* is still charging through the idle header
xrun_off_n1 run_off DRV_EN run_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xrun_off_n2 run_stack SW_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
* 1200 um more, which keeps VDDD near 1.48 V at 1.62 V and ss_cold so the drivers still switch every
* cycle, and at 1.84 to 1.86 V at 1.98 V
xheader_run VDDD run_off VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1200 l=0.5 nf=120 ad=300 as=305 pd=1260 ps=1281

* VDDD discharge and decoupling
* empties the 60 pF in about 20 ns
xvddd_off VDDD drv_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=4 as=6 pd=18 ps=27
* 60 pF keeps the carrier ripple on VDDD near 10 mV and makes VDDD rise from below at each load step.
* The kit's mult only scales the mismatch term, so m carries the copies.
xcvddd VDDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=33 m=33
* estimated wire load
cwire_vddd VDDD VSS 60f

* VCAS decoupling, 10 pF
xcvcas VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=28 mult=6 m=6
.ends pa_supply
