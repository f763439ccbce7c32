pa_supply under the core's run current, drivers and core as its load
.include cells/lo_buffer.spice
.include cells/gate_driver.spice
.include build/extract/pa_core.spice
.include cells/out_xfmr.spice

.include benches/package.inc

.include benches/lo_drive.inc

* static enables through kit buffers
xenable_drive VDD 0 0 VDD VDD DRV_EN sky130_fd_sc_hd__buf_2
xenable_switch VDD 0 0 VDD VDD SW_EN sky130_fd_sc_hd__buf_2

* cascode gate bias from bias_gen's open-circuit level and output resistance
vvcas vcas_source 0 {0.972*vdd-0.004}
rvcas vcas_source VCAS 330

xdut VDDD VCAS VDD 0 DRV_EN SW_EN pa_supply

* load, wired as in burstamp_analog
xbuffer LO_P LO_N lo_buffered_p lo_buffered_n VDD 0 DRV_EN lo_buffer
xdriver lo_buffered_p lo_buffered_n drive_p drive_n VDDD 0 gate_driver
xcore drive_p drive_n DRAIN_P DRAIN_N VCAS VDDD VDD 0 SW_EN pa_core
xxfmr DRAIN_P DRAIN_N RFOUT VDDPA 0 out_xfmr
rload RFOUT 0 50

.save v(vddd)
.options method=gear
.tran 1p 16n 0 2p

.control
run
meas tran vddd_low min v(vddd) from=10n to=16n
echo "vddd_min_v = $&vddd_low"
.endc
.end
