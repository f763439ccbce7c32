burstamp core, pa_core alone into the output transformer
.include cells/out_xfmr.spice

* rail levels of the whole macro at tt, from 1.62 to 1.98 V
* The gate driver shares the VDDD header with the core, so the source sits 30 mV under VDD and the core
* adds its own drop through r_header. With these values VDDD here sits within 7 mV of the chain bench's
* at tt (1.665 against 1.671 V, extracted core); other supplies are scaled, not matched.
* vcas_open and r_bias are the bias generator's open-circuit level and output resistance, and must be
* taken again whenever bias_gen changes.
.param vddd_open = {vdd-0.030}
.param vcas_open = {0.972*vdd-0.004}

* source impedances at tt
* both headers on, 12 ohm at 1.8 V, scaled by width from the 18 ohm of the 880 um pair
.param r_header = {10.5/(vdd-0.9)}
.param r_bias = 330
* mean on-resistance of xp3 and xn3, scaled with their width from the 115 ohm of a smaller stage
.param r_stage = 72

vvdd VDD 0 {vdd}
vvddpa VDDPA 0 {vdd}
vswitch SW_EN 0 {vdd}

* local rail through the headers
vvddd vddd_source 0 {vddd_open}
rvddd vddd_source VDDD {r_header}
xcvddd VDDD 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=33 m=33

* cascode gate bias
vvcas vcas_source 0 {vcas_open}
rvcas vcas_source VCAS {r_bias}
xcvcas VCAS 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=28 mult=6 m=6

* last driver stage, both sides high for drive_duty of the period, about 45 ps rise and 40 ps fall at IN_P
* The gate driver's last stage runs at 42 to 44 % duty in the chain, and the gated last stage of the core
* stretches it back to about 48 % at the switch gates. A 50 % drive here would hold both gates high
* together for a third of the period, which the macro never does. 0.42 matches the chain's gate duty at tt.
.param drive_duty = 0.42
.param drive_width = {drive_duty*409.836p - 70p}
vin_p drive_source_p 0 pulse(0 {vddd_open} 0 75p 65p {drive_width} 409.836p)
rin_p drive_source_p IN_P {r_stage}
vin_n drive_source_n 0 pulse(0 {vddd_open} 204.918p 75p 65p {drive_width} 409.836p)
rin_n drive_source_n IN_N {r_stage}

xdut IN_P IN_N DRAIN_P DRAIN_N VCAS VDDD VDD 0 SW_EN pa_core
* lct is left at the transformer's default, which the measurement holds equal to the macro's
xxfmr DRAIN_P DRAIN_N RFOUT VDDPA 0 out_xfmr
rload RFOUT 0 50

.save v(rfout) i(vvddpa)
.options method=gear
.tran 1p 40n 0 2p

.control
run
write core.raw v(rfout) i(vvddpa)
.endc
.end
