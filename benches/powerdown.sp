burstamp powerdown, macro and synthesised sequencer idle with CLK and LO running
.include cells/burstamp_analog.spice
.include build/synth/wake_seq_cells.spice
.csparam supply = {vdd}

.include benches/package.inc

.include benches/lo_drive.inc

* 64 MHz clock, reset released at 5 ns, EN low
vclk clock_source 0 pulse(0 {vdd} 0 100p 100p 7.7125n 15.625n)
rclk clock_source CLK 100
vrst reset_source 0 pwl(0 0 5n 0 5.1n {vdd})
rrst reset_source RST_N 100
ven enable_source 0 0
ren enable_source EN 100

xsequencer CLK EN RST_N bias_sequencer drive_sequencer switch_sequencer READY VDD 0 wake_seq

* these read 0 V in power-down, and lift the enables to VDD only for the running reference
vforce_bias BIAS_EN bias_sequencer 0
vforce_drive DRV_EN drive_sequencer 0
vforce_switch SW_EN switch_sequencer 0

xdut VDD VDDPA 0 LO_P LO_N RFOUT BIAS_EN DRV_EN SW_EN burstamp_analog
rload RFOUT 0 50

.save i(vvdd) i(vvddpa) v(bias_en) v(drv_en) v(sw_en) v(xdut.xbuffer.in_p) v(xdut.xbuffer.in_n)
.options method=gear klu

* The buffer input starts away from its running level and settles with the self-bias time constant.
* The measurement fails when its last 24-cycle mean still moves more than 5 mV at 45 ns. Only that mean
* is needed, so the step tolerance is relaxed for the running reference (trtol 20), which moved it
* 0.4 mV at ff_hot for a fifth fewer steps when the buffer still ran from VDDD.
* The idle current repeats every clock cycle and settles within about 40 ns, so the last clock cycle of
* the power-down record is averaged. At ff_hot with 5 ps steps that cycle read 1.763 uA, and the eight
* cycles ending at 150 ns 1.761 uA. With 20 ps steps it reads 1.729 uA, against 1.711 uA with 2 ps steps.
.control
option trtol=20
alter vforce_bias dc = $&supply
alter vforce_drive dc = $&supply
alter vforce_switch dc = $&supply
tran 1p 45n 0 10p
write running.raw
reset
option trtol=7
alter vforce_bias dc = 0
alter vforce_drive dc = 0
alter vforce_switch dc = 0
tran 1p 56.25n 0 20p
write powerdown.raw
.endc
.end
