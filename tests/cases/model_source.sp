source deck for the deck derivation tests
.include cells/out_xfmr.spice
.include cells/burstamp_analog.spice
.include benches/lo_drive.inc
.include build/gen/wake_probes.inc
.param vddd_open = {vdd-0.030}
vvddd vddd_source 0 {vddd_open}
rvddd vddd_source VDDD 12
.model sequencer d_cosim simulation="$ROOT/build/cosim/wake_seq_cosim.so"
.save v(rfout)
.tran 1p 40n 0 2p
.control
run
write core.raw v(rfout)
.endc
.end
