burstamp wake, sequencer and macro from power-down through one burst
.include cells/burstamp_analog.spice
.include build/gen/wake_probes.inc

.include benches/package.inc

.include benches/lo_drive.inc

* 64 MHz clock, reset released at 5 ns, EN high for 200 ns from 2 ns after the second clock edge
vclk CLK 0 pulse(0 {vdd} 0 100p 100p 7.7125n 15.625n)
vrst RST_N 0 pwl(0 0 5n 0 5.1n {vdd})
ven EN 0 pwl(0 0 17.625n 0 17.725n {vdd} 217.625n {vdd} 217.725n 0)

* sequencer, verilated
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)
.model sequencer d_cosim simulation="$ROOT/build/cosim/wake_seq_cosim.so"
ainputs [CLK RST_N EN] [clk_logic reset_logic enable_logic] to_logic
asequencer [clk_logic reset_logic enable_logic] [bias_logic drive_logic switch_logic ready_logic] sequencer
aoutputs [bias_logic drive_logic switch_logic ready_logic] [bias_raw drive_raw switch_raw READY] to_analog

* kit buffers into the macro
xbuffer_bias bias_raw 0 0 VDD VDD BIAS_EN sky130_fd_sc_hd__buf_2
xbuffer_drive drive_raw 0 0 VDD VDD DRV_EN sky130_fd_sc_hd__buf_2
xbuffer_switch switch_raw 0 0 VDD VDD SW_EN sky130_fd_sc_hd__buf_2

xdut VDD VDDPA 0 LO_P LO_N RFOUT BIAS_EN DRV_EN SW_EN burstamp_analog
rload RFOUT 0 50

.save v(rfout) v(en) v(sw_en) i(vvdd) i(vvddpa) v(vdd) v(vddpa)
.options method=gear
.tran 1p 277.625n 0 2p

.control
run
write wake.raw
.endc
.end
