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

Every figure below comes from `signoff run signoff/burstamp.toml` on this revision, simulated on the
schematic with estimated wire loads (no layout is drawn or extracted yet, and no figure comes from a
model). That run ends `SIGNOFF OPEN`: every binding row is met, and what stays open is the parts not
built yet. The stress rows run at 1.98 V at every corner. Stretch rows are printed and gate nothing.

| Figure (bench) | Specification | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Output power, dBm (chain) | at least 10 | 13.06 | 11.98 | 10.87 | 13.85 |
| Drain efficiency with coil loss, % (chain) | at least 30 (40 stretch at tt) | 39.5 | 32.2 | 32.5 | 39.5 |
| Total supply power, mW (chain) | at most 110 at tt | 67.3 | 59.4 | 49.3 | 82.9 |
| Second harmonic at RFOUT, dBc (chain) | | -70.1 | -57.9 | -60.1 | -78.0 |
| Carrier after wake-up, dBm (wake) | at least 10 | 12.99 | 11.80 | 10.40 | 13.83 |
| EN to within 1 dB, ns (wake) | at most 150 (50 stretch) | 95.5 | 110.7 | 117.6 | 79.9 |
| Largest nfet_01v8 terminal pair at 1.98 V, V (wake) | at most 1.98 | 1.934 | 1.964 | 1.907 | 1.900 |
| Cascode drain-source at 1.98 V, V (wake) | at most 10.5 | 4.29 | 4.45 | 4.06 | 4.15 |
| Cascode gate-source at 1.98 V, V (wake) | at most 5.5 | 1.67 | 1.60 | 1.68 | 1.68 |
| Switch gates before SW_EN, V (wake) | at most 0.1 | 0.008 | 0.003 | 0.007 | 0.014 |
| Power-down current, uA (powerdown) | at most 5 at ff_hot | 0.88 | 0.66 | 0.75 | 1.79 |
| Held LO input against running level, mV (powerdown) | within 50 | -7.1 | -8.2 | +26.2 | -4.0 |
| Bias settling after a 20 ns ramp, ns (startup) | at most 1000 | 30.3 | 66.3 | 65.3 | 25.8 |
| Bias settling after a 1 ms ramp, ns (startup) | at most 1000 | 0 | 0 | 0 | 0 |
| LO self-bias loop phase margin, deg (lo_loop) | at least 45 | 96.5 | 104.1 | 93.9 | 99.0 |
| Transformer maximum available efficiency, % (xfmr) | at most 75.5 | 75.2 | 75.2 | 75.2 | 75.2 |

Over 8 fixed-seed mismatch samples at tt the output power stays between 13.0 and 13.1 dBm (sigma
0.03 dB), and the second harmonic's mean plus and minus 3 sigma spans -66.5 to -32.2 dBc. The worst
nfet_01v8 pair is the drain of the first driver stage (xdut.xdriver.xn1_n), whose Miller kick rides
100 to 120 mV above VDDD. A zero for the 1 ms ramp means that the bias current was already within 5 % of
its conducting operating point when the ramp ended. The model, the sequencer's own bench and flow, and the
drawn core are not built yet (see Open items).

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
| lo_buffer | cells/lo_buffer.spice | 100 ohm termination, 1.25 pF MIM coupling, a self-biased inverter per side (40 kohm feedback) on VDDD with its own thick-oxide header and footer, and a replica on VDD (a long-channel pair in parallel with stacks of 0.15 um devices) that holds the inputs at the trip point through 200 kohm in power-down |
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

## Choice of X2

burstamp/classef.py solves the ideal Class-E/F_X2 waveform (ideal switch, 50 % duty) for the figures
of merit F_V, F_I, F_PI and F_C, and evaluates drain efficiency, gain and PAE by equations 2.57 to 2.59 of
"Advanced Architectures for Efficient mm-Wave CMOS Wireless Transmitters". Its tests hold it to the
Class-E values of that section and to the lowest X2 of 0.391. `make x2-sweep` takes r_on and the drain
capacitance of one output stack from the device bench (8.13 ohm and 490 fF at tt, 12.8 ohm and 518 fF at
ss_hot, so w0 r_on C_d is 0.061 and 0.102), and the drive power from the chain bench, then reruns the
chain bench on transistors at tt and ss_hot with the centre-tap coil set for X2 from 0.45 to 3.

![Waveform figures of merit against X2](doc/x2_figures_of_merit.png)

![Drain efficiency and PAE against X2](doc/x2_efficiency.png)

The equations give the switch alone. The transistor points also carry the transformer, whose model passes
at most 75.3 %, and its DC coil loss. PAE on transistors takes the whole VDD power (LO buffer, drivers,
bias) as the input power. The results are in doc/x2_sweep.csv and doc/x2_equations.csv, written by the
sweep of this revision (schematic).

The rule of the plan takes the highest PAE at tt among the points whose ss_hot drain efficiency is at
least 35 %. No point reaches 35 % at ss_hot: the best is 32.6 % at X2 = 0.6, so the rule cannot be met
and stands as a finding of the sweep. X2 = 0.6 (L_CT = 0.52 nH) has the highest ss_hot drain efficiency
and, within 0.4 points, the highest PAE at tt, and it is kept. Above X2 = 1 both fall steadily, and at
X2 = 2, near the reference's 2.4 GHz optimum, ss_hot drain efficiency is 26.6 %, below the
specification's 30 %.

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
