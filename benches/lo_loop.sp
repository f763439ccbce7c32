lo_loop: self-bias loop of the LO buffer, p side

vdd vdd 0 {vdd}
vddd vddd 0 {vdd-0.1}

* LO pins at rest through their 50 ohm sources
rsource_p lo_p 0 50
rsource_n lo_n 0 50

xdut lo_p lo_n out_p out_n vdd 0 vdd lo_buffer

* slicer of gate_driver on each side, with the cross-coupling and the second stage that it drives
xcouple_p slice_in_p out_p sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xfeedback_p slice_in_p slice_p 0 sky130_fd_pr__res_high_po w=0.35 l=4.4
xslice_pp slice_p slice_in_p vddd vddd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32
xslice_pn slice_p slice_in_p 0 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
xnext_pp next_p slice_p vddd vddd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xnext_pn next_p slice_p 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xcross_pp slice_n slice_p vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_pn slice_n slice_p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xcouple_n slice_in_n out_n sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xfeedback_n slice_in_n slice_n 0 sky130_fd_pr__res_high_po w=0.35 l=4.4
xslice_np slice_n slice_in_n vddd vddd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32
xslice_nn slice_n slice_in_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
xnext_np next_n slice_n vddd vddd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xnext_nn next_n slice_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xcross_np slice_p slice_n vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_nn slice_p slice_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* driver input wiring as extracted from the drawn gate_driver, ground and alongside the coupling MIM
cwire_p out_p 0 5.34f
cwire_n out_n 0 5.34f
cedge_p out_p slice_in_p 21.8f
cedge_n out_n slice_in_n 21.8f

* The loop is left closed. A unit ac current goes into the output, then into the buffer input,
* and the return ratio is T = -z_oi z_io / (z_oo z_ii) from the four transfer impedances.
iinject_out 0 out_p dc 0 ac 0
iinject_in 0 xdut.in_p dc 0 ac 0

.control
alter iinject_out acmag = 1
ac dec 40 10k 100g
alter iinject_out acmag = 0
alter iinject_in acmag = 1
ac dec 40 10k 100g

let z_oo = ac1.v(out_p)
let z_io = ac1.v(xdut.in_p)
let z_oi = v(out_p)
let z_ii = v(xdut.in_p)
let loop_gain = -z_oi*z_io/(z_oo*z_ii)
let loop_mag = mag(loop_gain)
let loop_phase = cph(loop_gain)*180/pi

if loop_mag[0] le 1
  echo "error: loop gain below unity at 10 kHz"
  quit 1
end
if loop_mag[length(loop_mag)-1] ge 1
  echo "error: loop gain never falls through unity"
  quit 1
end

meas ac crossing_hz when loop_mag=1 fall=1
meas ac crossing_phase_deg find loop_phase at=crossing_hz
let phase_margin = 180 + crossing_phase_deg
let low_gain_db = db(loop_mag[0])
echo "low_frequency_gain_db = $&low_gain_db"
echo "phase_margin_deg = $&phase_margin"
.endc

.end
