driver: gate_driver alone into the input load of pa_core

* local rail through the headers, as in the core bench
.param vddd_open = {vdd-0.030}
.param r_header = {10.5/(vdd-0.9)}
vvddd vddd_source 0 {vddd_open}
rvddd vddd_source VDDD {r_header}
xcvddd VDDD 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=33 m=33

* LO buffer output, 2.44 GHz at 50 % duty, about 30 ps from 20 to 80 %
* The buffer's inverter sits behind its header, so its high level is about 0.16 V under VDD at tt.
.param period = 409.836p
.param edge = 50p
.param lo_high = {vdd-0.16}
.param r_buffer = 50
vin_p source_p 0 pulse(0 {lo_high} 0 {edge} {edge} {period/2-edge} {period})
rin_p source_p IN_P {r_buffer}
vin_n source_n 0 pulse({lo_high} 0 0 {edge} {edge} {period/2-edge} {period})
rin_n source_n IN_N {r_buffer}

xdut IN_P IN_N OUT_P OUT_N VDDD 0 gate_driver

* input load of pa_core on each side, sizes as in its schematic, gating enabled
* The gating NAND drives the last stage and the switch gate (about 0.6 pF), so that its drain swings
* as in the core and the Miller charge on its inputs is right.
xgate_in_p_p last_in_p OUT_P VDDD VDDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=10 ad=6.525 as=7.83 pd=47.9 ps=57.48
xgate_en_p_p last_in_p VDDD VDDD VDDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=10 ad=6.525 as=7.83 pd=47.9 ps=57.48
xgate_in_n_p last_in_p OUT_P gate_stack_p 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xgate_en_n_p gate_stack_p VDDD 0 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xlast_p_p gate_p last_in_p VDDD VDDD sky130_fd_pr__pfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
xlast_n_p gate_p last_in_p 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
cswitch_p gate_p 0 0.6p

xgate_in_p_n last_in_n OUT_N VDDD VDDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=10 ad=6.525 as=7.83 pd=47.9 ps=57.48
xgate_en_p_n last_in_n VDDD VDDD VDDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=10 ad=6.525 as=7.83 pd=47.9 ps=57.48
xgate_in_n_n last_in_n OUT_N gate_stack_n 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xgate_en_n_n gate_stack_n VDDD 0 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xlast_p_n gate_n last_in_n VDDD VDDD sky130_fd_pr__pfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
xlast_n_n gate_n last_in_n 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
cswitch_n gate_n 0 0.6p

* wiring on IN_P and IN_N in the extracted core, quiet nets lumped to ground
cwire_last_p OUT_P last_in_p 3.1f
cwire_vddd_p OUT_P VDDD 3.8f
cwire_vss_p OUT_P 0 4.7f
cwire_last_n OUT_N last_in_n 3.1f
cwire_vddd_n OUT_N VDDD 3.8f
cwire_vss_n OUT_N 0 4.7f

.save v(IN_P) v(IN_N) v(OUT_P) v(OUT_N) v(VDDD)
.options method=gear
.tran 0.5p 8n 0 1p

* delays from the inputs' mid level to the outputs' mid level in the last full cycles
* OUT_P starts high and OUT_N low, so the P side's high time ends at the next count of falls.
.control
run
meas tran vddd_mean avg v(VDDD) from=6n to=8n
meas tran in_mean avg v(IN_P) from=4.098n to=7.787n
let out_mid = vddd_mean/2
let in_mid = in_mean

meas tran rise_delay_p trig v(IN_P) val=$&in_mid fall=14 targ v(OUT_P) val=$&out_mid rise=14
meas tran rise_delay_n trig v(IN_N) val=$&in_mid fall=14 targ v(OUT_N) val=$&out_mid rise=14
meas tran fall_delay_p trig v(IN_P) val=$&in_mid rise=14 targ v(OUT_P) val=$&out_mid fall=14
meas tran fall_delay_n trig v(IN_N) val=$&in_mid rise=14 targ v(OUT_N) val=$&out_mid fall=14
meas tran high_p trig v(OUT_P) val=$&out_mid rise=14 targ v(OUT_P) val=$&out_mid fall=15
meas tran high_n trig v(OUT_N) val=$&out_mid rise=14 targ v(OUT_N) val=$&out_mid fall=14

let skew_rise = abs(rise_delay_p - rise_delay_n)
let skew_fall = abs(fall_delay_p - fall_delay_n)
let skew_ps = 1e12*(skew_rise + skew_fall + abs(skew_rise - skew_fall))/2
let duty_p_pct = 100*high_p/409.836e-12
let duty_n_pct = 100*high_n/409.836e-12
let delay_ps = 1e12*(rise_delay_p + fall_delay_p)/2
echo "skew_ps = $&skew_ps"
echo "duty_p_pct = $&duty_p_pct"
echo "duty_n_pct = $&duty_n_pct"
echo "delay_ps = $&delay_ps"
.endc
.end
