burstamp lo_stop, whole macro transmitting while the LO stops and starts again
.include cells/burstamp_analog.spice
.include build/gen/wake_probes.inc

.include benches/package.inc

* differential LO as in the chain, held at its mid level from lo_stop_at to lo_restart_at
* Both moments fall half-way up a rising edge of LO_P, where the square passes its mid level, so the
* sources step nowhere.
.param lo_peak = 0.4
.param lo_edge = 50p
.param lo_period = 409.836p
.param lo_source = {2*lo_peak}
.param lo_stop_at = {61*lo_period + lo_edge/2}
.param lo_restart_at = {159*lo_period + lo_edge/2}
vlo_p lo_square_p 0 pulse({-lo_source} {lo_source} 0 {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
vlo_start_p lo_started_p lo_square_p pulse({lo_source} 0 0 {lo_edge} {lo_edge} 1 2)
vlo_n lo_square_n 0 pulse({lo_source} {-lo_source} 0 {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
vlo_start_n lo_started_n lo_square_n pulse({-lo_source} 0 0 {lo_edge} {lo_edge} 1 2)
blo_p lo_source_p 0 v = (time < {lo_stop_at} || time > {lo_restart_at}) ? v(lo_started_p) : 0
blo_n lo_source_n 0 v = (time < {lo_stop_at} || time > {lo_restart_at}) ? v(lo_started_n) : 0
rlo_p lo_source_p LO_P 50
rlo_n lo_source_n LO_N 50

* static enables through kit buffers
xenable_bias VDD 0 0 VDD VDD BIAS_EN sky130_fd_sc_hd__buf_2
xenable_drive VDD 0 0 VDD VDD DRV_EN sky130_fd_sc_hd__buf_2
xenable_switch VDD 0 0 VDD VDD SW_EN sky130_fd_sc_hd__buf_2

xdut VDD VDDPA 0 LO_P LO_N RFOUT BIAS_EN DRV_EN SW_EN burstamp_analog
rload RFOUT 0 50

.save v(lo_p) v(lo_n) v(xdut.vddd) v(xdut.xcore.gate_p) v(xdut.xcore.gate_n)
.options method=gear
.tran 1p 85n 0 2p

.control
run
write lo_stop.raw
.endc
.end
