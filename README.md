# burstamp

burstamp is a 2.44 GHz extended Class-E/F switching power amplifier, delivered as a hard macro on
SKY130 for the transmitter of a duty-cycled radio. It drives at least 10 dBm into 50 ohms from the
shared 1.8 V supply (1.62 to 1.98 V, -40 to 85 C) and wakes from power-down to full output within
150 ns, so the radio can sleep between short packets. The second harmonic is tuned through the
common-mode impedance at the centre tap of a 2:1 output transformer, which also feeds the drain supply
(Class-E/F2, after "Advanced Architectures for Efficient mm-Wave CMOS Wireless Transmitters",
section 2.4).

```
          LO_P/LO_N (50 ohm, 2.44 GHz)
               |
          lo_buffer ---- gate_driver ---- pa_core ---------- out_xfmr ---- RFOUT (50 ohm)
          AC coupled,    tapered,         gated last stage,  2:1, k 0.7,
          self-biased    on VDDD          switches under     Q 10, centre-tap
               |              |           cascodes, MIM      coil sets X2
               |              |              |    ^
          DRV_EN          DRV_EN        SW_EN   VCAS
               ^              ^              ^    |
  CLK, EN --- wake_seq (SystemVerilog) ------+   bias_gen (beta multiplier,
  RST_N ---------------------------- BIAS_EN --> start-up, cascode bias)
```

## Results

RESULTS_TABLE

## Running it

The project needs ngspice 45 with XSPICE code models and its `vlnggen` script, Verilator 5 and a C++
compiler, Yosys with `read_slang`, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with NumPy, and
`signoff`, the sign-off command of this workplace, which judges every row of the specification. Only
a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

On a fresh machine, the whole macro at the typical corner (output power, drain efficiency, supply power
and wake-up time) is run by

    bin/setup && make typical

and the tests and the whole sign-off by

    bin/setup && make test

`make x2-sweep` repeats the X2 sweep below, and `make` alone builds the verilated sequencer for the
wake bench, its gate-level netlist for the powerdown bench and the probe list of the stress figures.

## Design

| Block | File | Function |
|---|---|---|
| lo_buffer | cells/lo_buffer.spice | 100 ohm termination, 1.25 pF MIM coupling, a self-biased inverter per side (40 kohm feedback) on VDDD with its own thick-oxide header and footer, and a long-channel replica on VDD that holds the inputs at the trip point through 200 kohm in power-down |
| gate_driver | cells/gate_driver.spice | three inverters per side on VDDD, taper near 2.4, pfets 2.5 times the nfets |
| pa_core | cells/pa_core.spice | VDDD headers (idle and run parts), 60 pF VDDD decoupling, the last stage gated by SW_EN through a NAND, 300 um nfet_01v8 switches under 900 um nfet_g5v0d10v5 cascodes, drain MIMs, switch-gate clamps and VCAS decoupling |
| bias_gen | cells/bias_gen.spice | constant-gm beta multiplier on thick-oxide devices with a start-up kick, and VCAS from a cascode replica through a pfet source follower |
| out_xfmr | cells/out_xfmr.spice | 13 nH differential primary in two halves (k_ab = 0.6), 3.25 nH secondary, k = 0.7, every coil Q = 10 at its own frequency, 0.52 nH centre-tap coil, 0.9 pF secondary MIM and 22 pF of VDDPA decoupling |
| burstamp_analog | cells/burstamp_analog.spice | analog top level, with estimated wire loads between the blocks |
| wake_seq | rtl/wake_seq.sv | wake-up and shut-down sequencer, synthesised to sky130_fd_sc_hd by synth/wake_seq.tcl |

The transformer model is defined for the whole differential primary: each half carries
R = w0 L_h (1 + k_ab)/10 and couples to the secondary at 0.7 sqrt((1 + k_ab)/2), so the primary has
Q = 10 and k = 0.7 and the model's maximum available efficiency is 75.3 %. The series resistors also
carry the DC drain current. At the second harmonic each drain sees L_h (1 - k_ab) + 2 L_CT in
parallel with its drain capacitance, and the centre-tap coil sets X2.

### Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | core supply, 1.8 V (1.62 to 1.98 V) |
| VDDPA | supply | drain supply at the transformer centre tap |
| VSS | ground | common ground, secondary return |
| LO_P, LO_N | input | differential LO, 0.4 V peak per side, 100 ohm differential termination |
| RFOUT | output | into 50 ohms |
| CLK | input | 64 MHz sequencer clock, running in power-down |
| RST_N | input | asynchronous reset, active low |
| EN | input | transmit request, synchronous to CLK |
| READY | output | high once the switches are released |
| BIAS_EN, DRV_EN, SW_EN | input of burstamp_analog | the sequencer's enables, brought out so that benches without logic can drive them |

### Sequence

wake_seq samples EN on CLK. From IDLE it raises BIAS_EN, counts DLY_BIAS = 3 cycles, raises DRV_EN,
counts DLY_DRV = 1 cycle and raises SW_EN and READY. EN sampled low drops SW_EN and READY at once,
DRV_EN one cycle later and BIAS_EN one cycle after that. RST_N low forces IDLE with every output low.
In IDLE the state registers run from a sky130_fd_sc_hd__dlclkp_1 whose enable includes EN.

In power-down the LO buffer inputs are held at the trip point by the replica, VDDD and every driver
node sit at VSS, the switch gates are clamped low, VCAS is pulled to VDD and the beta multiplier
carries no current.

X2_SECTION

## Verification

Every bench is a plain ngspice deck in benches/, run by `signoff` at every corner that its rows name.
Sources have 50 ohm impedance and 50 ps edges, every block is loaded by its next stage, and VDD and
VDDPA come from separate sources at the corner's supply.

| Bench | What it runs | Figures |
|---|---|---|
| chain | the macro with static enables from kit buffers, 60 ns, last 20 carrier cycles | pout_dbm, drain_eff_pct, supply_mw, h2_dbc |
| wake | the macro with wake_seq verilated in d_cosim, EN high for 200 ns, 60 ns past its fall | settle_ns, final_dbm, nfet_max_v, cascode_vds_max_v, cascode_vgs_max_v, gate_before_switch_v |
| powerdown | the macro with wake_seq as kit cells, from the power-down operating point, CLK and LO running, 8 clock cycles | idd_ua, lo_hold_error_mv |
| startup | bias_gen after a 20 ns and a 1 ms supply ramp, against its conducting operating point | fast_ramp_settle_ns, slow_ramp_settle_ns |
| lo_loop | return ratio of the LO buffer's self-bias loop, loaded by the first driver stage | phase_margin_deg |
| xfmr | Z-parameters of the transformer model at 2.44 GHz | max_efficiency_pct |
| device | on-resistance and drain capacitance of one output stack (for make x2-sweep) | r_on_ohm, drain_cap_ff |

Carrier power, drain efficiency and settling are computed by burstamp/measure.py from the raw files that
the decks write. nfet_max_v covers every terminal pair of every nfet_01v8 inside burstamp_analog, listed
by burstamp/probes.py from the simulated netlist, and the bench log names the worst device. The
sequencer's kit cells lie outside burstamp_analog and are not in that figure. The planted fault
tests/faults/startup_open.patch leaves the start-up branch of the bias generator unconnected and must
fail the start-up rows.

The project's own rows, added to the locked ones, are lo_bias_hold (held LO input within 50 mV of its
running level), switch_gate_hold (switch gates below 0.1 V until SW_EN) and xfmr_max_efficiency (the
transformer model no better than Q = 10 and k = 0.7 allow).

Unit tests in tests/ cover the measurements (known tones and steps in both orders, truncated and garbled
records), the Class-E/F waveform solver against the Class-E values, the probe list, the gate-level
netlist writer and the X2 pick.

## Open items

Every row that is not met and every part not built yet stands in signoff/pending with its reason, and
`.ci/run` prints that list. Design failures met so far are kept in doc/failures.rst, and the review of
the plan in doc/design_review.rst.
