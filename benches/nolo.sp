burstamp nolo, whole macro enabled with the LO held at DC
.include cells/burstamp_analog.spice

.include benches/package.inc

* LO pins held at a differential offset of lo_offset
* The coupling capacitors block a DC offset, so it steps in after the operating point and tips the
* buffer and driver to one side as a small LO edge would.
.param lo_offset = 0.01
vlo_p lo_source_p 0 pwl(0 0 1n 0 1.1n {lo_offset})
vlo_n lo_source_n 0 pwl(0 0 1n 0 1.1n {-lo_offset})
rlo_p lo_source_p LO_P 50
rlo_n lo_source_n LO_N 50

* static enables through kit buffers
xenable_bias VDD 0 0 VDD VDD BIAS_EN sky130_fd_sc_hd__buf_2
xenable_drive VDD 0 0 VDD VDD DRV_EN sky130_fd_sc_hd__buf_2
xenable_switch VDD 0 0 VDD VDD SW_EN sky130_fd_sc_hd__buf_2

xdut VDD VDDPA 0 LO_P LO_N RFOUT BIAS_EN DRV_EN SW_EN burstamp_analog
rload RFOUT 0 50

.save i(vvddpa) v(xdut.vddd) v(xdut.xcore.gate_p) v(xdut.xcore.gate_n)
.options method=gear
.tran 10p 60n 0 20p

.control
run
write nolo.raw i(vvddpa) v(xdut.vddd) v(xdut.xcore.gate_p) v(xdut.xcore.gate_n)
.endc
.end
