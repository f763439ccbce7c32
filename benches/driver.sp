driver: lo_buffer and gate_driver from the 50 ohm LO sources into the input load of pa_core

vvdd VDD 0 {vdd}

* local rail through the headers, as in the core bench
.param vddd_open = {vdd-0.030}
.param r_header = {10.5/(vdd-0.9)}
vvddd vddd_source 0 {vddd_open}
rvddd vddd_source VDDD {r_header}
xcvddd VDDD 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33

.include benches/lo_drive.inc

xbuffer LO_P LO_N IN_P IN_N VDD 0 VDD lo_buffer
cwire_in_p IN_P 0 8f
cwire_in_n IN_N 0 8f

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
* edge coupling of the lo-activity detector
xedge_cap_p edge_p OUT_P sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xedge_res_p edge_p 0 0 sky130_fd_pr__res_high_po w=0.35 l=9.4

xgate_in_p_n last_in_n OUT_N VDDD VDDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=10 ad=6.525 as=7.83 pd=47.9 ps=57.48
xgate_en_p_n last_in_n VDDD VDDD VDDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=10 ad=6.525 as=7.83 pd=47.9 ps=57.48
xgate_in_n_n last_in_n OUT_N gate_stack_n 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xgate_en_n_n gate_stack_n VDDD 0 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xlast_p_n gate_n last_in_n VDDD VDDD sky130_fd_pr__pfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
xlast_n_n gate_n last_in_n 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
cswitch_n gate_n 0 0.6p
xedge_cap_n edge_n OUT_N sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xedge_res_n edge_n 0 0 sky130_fd_pr__res_high_po w=0.35 l=9.4

* wiring on IN_P and IN_N in the extracted core, quiet nets lumped to ground
cwire_last_p OUT_P last_in_p 3.1f
cwire_vddd_p OUT_P VDDD 3.8f
cwire_vss_p OUT_P 0 4.7f
cwire_last_n OUT_N last_in_n 3.1f
cwire_vddd_n OUT_N VDDD 3.8f
cwire_vss_n OUT_N 0 4.7f

.save v(OUT_P) v(OUT_N) v(gate_p) v(gate_n) v(VDDD)
.options method=gear
.tran 1p 20n 0 1p

* ten cycles from 14.5 ns, levels at half the local rail
* Skew compares each P edge with the N edge of the same direction half a period earlier, so that a
* duty cycle shared by both sides is no skew.
.control
run
meas tran vddd_mean avg v(VDDD) from=14.5n to=18.5n
let mid = vddd_mean/2
let period = 409.836e-12
let cycles = 10

let k = 0
let high_p = 0
let high_n = 0
let gate_high = 0
let offset_rise = 0
let offset_fall = 0
while k lt cycles
  let start = 14.5e-9 + k*period
  meas tran rise_p when v(OUT_P)=$&mid rise=1 td=$&start
  meas tran fall_p when v(OUT_P)=$&mid fall=1 td=$&rise_p
  meas tran next_p when v(OUT_P)=$&mid rise=1 td=$&fall_p
  meas tran rise_n when v(OUT_N)=$&mid rise=1 td=$&start
  meas tran fall_n when v(OUT_N)=$&mid fall=1 td=$&rise_n
  meas tran next_n when v(OUT_N)=$&mid rise=1 td=$&fall_n
  meas tran gate_rise when v(gate_p)=$&mid rise=1 td=$&start
  meas tran gate_fall when v(gate_p)=$&mid fall=1 td=$&gate_rise
  meas tran gate_next when v(gate_p)=$&mid rise=1 td=$&gate_fall
  let early = rise_p - 0.75*period
  meas tran rise_n_before when v(OUT_N)=$&mid rise=1 td=$&early
  let early = fall_p - 0.75*period
  meas tran fall_n_before when v(OUT_N)=$&mid fall=1 td=$&early
  let high_p = high_p + (fall_p - rise_p)/(next_p - rise_p)
  let high_n = high_n + (fall_n - rise_n)/(next_n - rise_n)
  let gate_high = gate_high + (gate_fall - gate_rise)/(gate_next - gate_rise)
  let offset_rise = offset_rise + rise_p - rise_n_before - period/2
  let offset_fall = offset_fall + fall_p - fall_n_before - period/2
  let k = k + 1
end

let duty_p_pct = 100*high_p/cycles
let duty_n_pct = 100*high_n/cycles
let gate_duty_pct = 100*gate_high/cycles
let skew_ps = 1e12*abs(offset_rise)/cycles
if abs(offset_fall) gt abs(offset_rise)
  let skew_ps = 1e12*abs(offset_fall)/cycles
end
let vddd_v = vddd_mean
echo "skew_ps = $&skew_ps"
echo "duty_p_pct = $&duty_p_pct"
echo "duty_n_pct = $&duty_n_pct"
echo "gate_duty_pct = $&gate_duty_pct"
echo "vddd_v = $&vddd_v"
.endc
.end
