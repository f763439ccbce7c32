burstamp powerdown, macro and synthesised sequencer idle with CLK and LO running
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

* sequencer supply through an ammeter
vsequencer VDD vdd_sequencer 0
xsequencer CLK EN RST_N bias_sequencer drive_sequencer switch_sequencer READY vdd_sequencer 0 wake_seq

* these read 0 V in power-down, and lift the enables to VDD only for the running reference
vforce_bias BIAS_EN bias_sequencer 0
vforce_drive DRV_EN drive_sequencer 0
vforce_switch SW_EN switch_sequencer 0

* burstamp_analog with an ammeter in every supply pin of its blocks
* ngspice's .probe reaches top-level instances only, so the macro is copied here. The copy must match
* cells/burstamp_analog.spice apart from the ammeters, which the unit tests check.
.subckt burstamp_probed VDD VDDPA VSS LO_P LO_N RFOUT BIAS_EN DRV_EN SW_EN lct=0.3401n
vlo_buffer VDD vdd_lo_buffer 0
vgate_driver VDDD vddd_gate_driver 0
vpa_core VDD vdd_pa_core 0
vpa_core_vddd VDDD vddd_pa_core 0
vpa_supply VDD vdd_pa_supply 0
vbias_gen VDD vdd_bias_gen 0
xbuffer LO_P LO_N lo_buffered_p lo_buffered_n vdd_lo_buffer VSS DRV_EN lo_buffer
xdriver lo_buffered_p lo_buffered_n drive_p drive_n vddd_gate_driver VSS gate_driver
xcore drive_p drive_n DRAIN_P DRAIN_N VCAS vddd_pa_core vdd_pa_core VSS SW_EN pa_core
xsupply VDDD VCAS vdd_pa_supply VSS DRV_EN SW_EN pa_supply
xbias VCAS vdd_bias_gen VSS BIAS_EN bias_gen
xxfmr DRAIN_P DRAIN_N RFOUT VDDPA VSS out_xfmr lct={lct}

cwire_vddd VDDD VSS 40f
cwire_bias_en BIAS_EN VSS 15f
cwire_drv_en DRV_EN VSS 25f
cwire_sw_en SW_EN VSS 15f
cwire_lo_p lo_buffered_p VSS 8f
cwire_lo_n lo_buffered_n VSS 8f
.ends burstamp_probed

xdut VDD VDDPA 0 LO_P LO_N RFOUT BIAS_EN DRV_EN SW_EN burstamp_probed
rload RFOUT 0 50

* charge through each supply and ammeter, integrated by the simulator into 1 pF (1 V is 1 pC)
* The LO drives tens of uA of displacement current through the buffer's pins and the package, and the
* steps follow the LO's edges, so a mean of the sampled currents keeps a DC error of up to a uA that
* changes with the step (0.30 against 0.84 uA from the board supplies at ff_hot). Integrated by the
* circuit's own method, that current leaves only its boundary charge. The sources start after the
* operating point, and 1 Tohm gives their nodes a DC path.
bcharge_vdd 0 charge_vdd i = time > 0 ? i(vvdd) : 0
bcharge_vddpa 0 charge_vddpa i = time > 0 ? i(vvddpa) : 0
bcharge_sequencer 0 charge_sequencer i = time > 0 ? i(vsequencer) : 0
bcharge_lo_buffer 0 charge_lo_buffer i = time > 0 ? i(v.xdut.vlo_buffer) : 0
bcharge_gate_driver 0 charge_gate_driver i = time > 0 ? i(v.xdut.vgate_driver) : 0
bcharge_pa_core 0 charge_pa_core i = time > 0 ? i(v.xdut.vpa_core) : 0
bcharge_pa_core_vddd 0 charge_pa_core_vddd i = time > 0 ? i(v.xdut.vpa_core_vddd) : 0
bcharge_pa_supply 0 charge_pa_supply i = time > 0 ? i(v.xdut.vpa_supply) : 0
bcharge_bias_gen 0 charge_bias_gen i = time > 0 ? i(v.xdut.vbias_gen) : 0
cintegrate_vdd charge_vdd 0 1p
cintegrate_vddpa charge_vddpa 0 1p
cintegrate_sequencer charge_sequencer 0 1p
cintegrate_lo_buffer charge_lo_buffer 0 1p
cintegrate_gate_driver charge_gate_driver 0 1p
cintegrate_pa_core charge_pa_core 0 1p
cintegrate_pa_core_vddd charge_pa_core_vddd 0 1p
cintegrate_pa_supply charge_pa_supply 0 1p
cintegrate_bias_gen charge_bias_gen 0 1p
rintegrate_vdd charge_vdd 0 1e12
rintegrate_vddpa charge_vddpa 0 1e12
rintegrate_sequencer charge_sequencer 0 1e12
rintegrate_lo_buffer charge_lo_buffer 0 1e12
rintegrate_gate_driver charge_gate_driver 0 1e12
rintegrate_pa_core charge_pa_core 0 1e12
rintegrate_pa_core_vddd charge_pa_core_vddd 0 1e12
rintegrate_pa_supply charge_pa_supply 0 1e12
rintegrate_bias_gen charge_bias_gen 0 1e12

.save v(charge_vdd) v(charge_vddpa) v(charge_sequencer) v(charge_lo_buffer) v(charge_gate_driver)
.save v(charge_pa_core) v(charge_pa_core_vddd) v(charge_pa_supply) v(charge_bias_gen)
.save v(bias_en) v(drv_en) v(sw_en) v(xdut.xbuffer.in_p) v(xdut.xbuffer.in_n)
.options method=gear klu

* The buffer input starts away from its running level and settles with the self-bias time constant.
* The measurement fails when its last 24-cycle mean still moves more than 5 mV at 45 ns. Only that mean
* is needed, so the step tolerance is relaxed for the running reference (trtol 20), which moved it
* 0.4 mV at ff_hot for a fifth fewer steps when the buffer still ran from VDDD.

* The power-down record ends with eight clock cycles, which hold exactly 305 LO cycles, so every phase of
* the LO against the clock edge is counted once (the sequencer's draw repeats every four clock cycles).
* The buffer's hold replica is still settling when the window opens. At ff_hot it rises by 16 nA over the
* window's first cycle and leaves the mean about 4 nA (0.5 %) low. At tt it settles over about 100 ns and
* reads about 10 nA (2 %) low, a corner where the power-down row is not judged. With the largest step
* halved from 40 ps to 20 ps the total moved from 0.7832 to 0.7789 uA at ff_hot and from 0.3858 to
* 0.3841 uA at ss_cold, so 40 ps is kept.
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
tran 1p 171.875n 0 40p
write powerdown.raw
.endc
.end
