.subckt stage IN OUT VCAS VDDD VSS
xsw mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
xcas OUT VCAS mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5
xpu OUT IN VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends stage

.subckt burstamp_analog VDD VDDPA VSS LO_P LO_N RFOUT BIAS_EN DRV_EN SW_EN lct=1n
xside_p LO_P RFOUT VCAS VDDD VSS stage
xside_n LO_N drain_n VCAS VDDD VSS stage
xclamp VCAS SW_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1
+ l=0.5
.ends burstamp_analog
