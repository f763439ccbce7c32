burstamp chain, whole macro transmitting at steady state
.include cells/burstamp_analog.spice

.include benches/package.inc

.include benches/lo_drive.inc

* static enables through kit buffers
xenable_bias VDD 0 0 VDD VDD BIAS_EN sky130_fd_sc_hd__buf_2
xenable_drive VDD 0 0 VDD VDD DRV_EN sky130_fd_sc_hd__buf_2
xenable_switch VDD 0 0 VDD VDD SW_EN sky130_fd_sc_hd__buf_2

xdut VDD VDDPA 0 LO_P LO_N RFOUT BIAS_EN DRV_EN SW_EN burstamp_analog
rload RFOUT 0 50

.save v(rfout) i(vvdd) i(vvddpa) v(xdut.vddd) v(xdut.drain_p) v(xdut.drain_n) v(xdut.xcore.gate_p) v(xdut.xcore.gate_n)
.options method=gear
.tran 1p 60n 0 2p

.control
run
write chain.raw v(rfout) i(vvdd) i(vvddpa) v(xdut.vddd) v(xdut.drain_p) v(xdut.drain_n) v(xdut.xcore.gate_p) v(xdut.xcore.gate_n)
.endc
.end
