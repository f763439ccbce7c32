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

Every figure below comes from one revision of the sources. The extracted figures come from
`signoff run signoff/burstamp.toml`, in which pa_core is simulated from its own extraction (Magic's
capacitance extraction with the fingers merged back, see Layout) and every other block from its
schematic. The schematic figures come from `signoff sim signoff/burstamp.toml chain wake --schematic` and
`signoff sim signoff/burstamp.toml powerdown --schematic`, with pa_core as drawn in cells/pa_core.spice
and no wire loads on it. No figure comes from a model. The sign-off run ends `SIGNOFF OPEN`: every binding
row is met, and what stays open is the parts not built yet (see Open items). The stress rows run at 1.98 V.
Stretch rows are printed and gate nothing. Each cell gives schematic / extracted.

| Figure (bench) | Specification | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Output power, dBm (chain) | at least 10 | 13.54 / 13.88 | 11.55 / 11.54 | 10.65 / 10.74 | 14.19 / 14.68 |
| Drain efficiency with coil loss, % (chain) | at least 30 (40 stretch at tt) | 40.0 / 48.3 | 39.2 / 45.6 | 34.6 / 40.3 | 37.7 / 47.4 |
| Total supply power, mW (chain) | at most 110 at tt | 75.3 / 72.5 | 49.7 / 45.7 | 47.6 / 45.0 | 95.8 / 92.0 |
| Change between the last two windows, dB (chain) | at most 0.05 | 0.0008 / 0.0008 | 0.0087 / 0.0126 | 0.0095 / 0.0132 | 0.0003 / 0.0003 |
| Second harmonic at RFOUT, dBc (chain) | | -117 / -120 | -102 / -103 | -95 / -95 | -131 / -121 |
| Drain at switch turn-on, V (chain) | | 1.56 / 2.15 | 1.77 / 2.01 | 1.86 / 2.03 | 1.61 / 2.01 |
| Duty cycle at the switch gates, % (chain) | | 48.2 / 48.1 | 48.9 / 47.7 | 46.9 / 45.4 | 46.1 / 45.7 |
| Carrier after wake-up, dBm (wake) | at least 10 | 13.54 / 13.87 | 11.51 / 11.48 | 10.62 / 10.70 | 14.19 / 14.68 |
| EN to within 1 dB, ns (wake) | at most 150 (50 stretch) | 101.6 / 101.2 | 113.1 / 128.7 | 113.5 / 126.6 | 94.3 / 90.6 |
| Largest nfet_01v8 terminal pair at 1.98 V, V (wake) | at most 1.98 | 1.961 / 1.934 | 1.992 / 1.966 | 1.930 / 1.898 | 1.933 / 1.901 |
| Cascode drain-source at 1.98 V, V (wake) | at most 10.5 | 5.17 / 4.63 | 4.57 / 5.39 | 3.91 / 4.06 | 4.28 / 3.88 |
| Cascode gate-source at 1.98 V, V (wake) | at most 5.5 | 1.88 / 1.88 | 1.89 / 1.89 | 1.84 / 1.84 | 1.85 / 1.86 |
| Switch gates before SW_EN, V (wake) | at most 0.1 | 0.010 / 0.012 | 0.003 / 0.004 | 0.009 / 0.011 | 0.017 / 0.021 |
| Power-down current, uA (powerdown) | at most 5 at ff_hot | 1.95 / 1.95 | 1.99 / 1.99 | 1.86 / 1.86 | 1.81 / 1.81 |
| Held LO input against running level, mV (powerdown) | within 50 | -40.3 / -27.5 | -23.0 / -12.0 | -6.2 / +5.5 | -2.9 / +8.0 |
| Bias settling after a 20 ns ramp, ns (startup) | at most 1000 | 34.8 | 69.3 | 65.3 | 25.3 |
| Bias settling after a 1 ms ramp, ns (startup) | at most 1000 | 0 | 0 | 0 | 0 |
| LO self-bias loop phase margin, deg (lo_loop) | at least 45 | 97.1 | 113.6 | 93.1 | 100.2 |
| Transformer maximum available efficiency, % (xfmr) | at most 75.5 | 75.2 | 75.2 | 75.2 | 75.2 |
| Drain efficiency of pa_core alone, % (core, signoff/pa_core.toml) | at least 30 | 45.5 | 40.6 | 40.4 | 45.3 |

The startup, lo_loop and xfmr benches hold no part of pa_core, so they have one figure. The core bench
runs only on the extraction (`signoff run signoff/pa_core.toml`, which ends `SIGNOFF PASS` with DRC, LVS,
the core row and the layout fault). The schematic's worst nfet_01v8 pair at ss_cold and 1.98 V, 1.992 V,
misses the stress limit. The extracted core meets it, because the drawn gate and NAND wiring
(141 fF and 61 fF a side) slows the edges that kick the driver nodes, and only the extracted core is
signed off. The power-down current is the same on both to within 0.2 nA. The sign-off run took 565 s of
simulation on 8 cores. Each chain run took 44 to 95 s, each wake run 215 to 338 s and each powerdown run
135 to 240 s, with eight runs at a time.

Over 8 fixed-seed mismatch samples at tt on the extracted core, the output power stays at 13.86 dBm or
more with a standard deviation of 0.013 dB, and the second harmonic's mean plus and minus 3 sigma spans
-72.5 to -25.1 dBc (same sign-off run). The second harmonic is a cancellation residue between the two
halves, so its nominal figure says little and its spread is what mismatch sets.

A chain run to 200 ns at ss_hot on the extracted core read 10.713 dBm, against 10.739 dBm from the bench's
own 60 ns (`signoff sim` with the bench's run length changed on a scratch copy).

### Loss at tt

Measured on the extracted core with a scratch copy of burstamp_analog that puts 0 V sources in series with
the drains (chain at tt, 60 ns, last 20 cycles). VDDPA delivers 50.6 mW, 14.1 mA a side.

| Where | mW |
|---|---|
| Load at the carrier | 24.4 |
| Coil DC resistance | 3.4 |
| Transformer at the carrier and harmonics (by difference) | 9.7 |
| Switch stage, both sides (into the drains) | 13.1 |

The switch stage still loses more than 10 mW, and the drain sits near 2 V when the switch turns on, so
the stage does not switch at zero voltage (doc/failures.rst).

## Running it

The project needs ngspice 45 with XSPICE code models and its `vlnggen` script, Verilator 5 and a C++
compiler, Yosys with `read_slang`, Magic and KLayout with a Python that imports `klayout.db` (named by
`$PYTHON_EXE`), the SKY130 kit under `$PDK_ROOT`, Python 3.11 with NumPy, and
`signoff`, the sign-off command of this workplace, which judges every row of the specification. Only
a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

On a fresh machine, the whole macro at the typical corner (output power, drain efficiency, supply power
and wake-up time) is run by

    bin/setup && make typical

and the tests and the whole sign-off of the macro and of the drawn core by

    bin/setup && make test

`make x2-sweep` repeats the X2 sweep below, and `make` alone builds the verilated sequencer for the
wake bench, its gate-level netlist for the powerdown bench, the probe list of the stress figures, the
layout of pa_core and its extracted netlist.

## Design

| Block | File | Function |
|---|---|---|
| lo_buffer | cells/lo_buffer.spice | 100 ohm termination, 1.25 pF MIM coupling, a self-biased inverter per side (8.1 kohm feedback, 96 and 24 um) on VDDD with its own thick-oxide header and footer, and a replica on VDD (a long pfet behind a small thick-oxide header against a long nfet pair) that holds the inputs at the trip point through 200 kohm in power-down |
| gate_driver | cells/gate_driver.spice | three inverters per side on VDDD, pfets 2.5 times the nfets, 6, 28 and 56 um of gate |
| pa_core | cells/pa_core.spice | the drawn core: the SW_EN level shift onto VDDD, the last stage gated by SW_EN through a NAND, switch-gate clamps, 300 um nfet_01v8 switches under 1000 um nfet_g5v0d10v5 cascodes and 120 fF drain MIMs |
| pa_supply | cells/pa_supply.spice | VDDD headers (180 um idle part on DRV_EN, 1200 um run part on DRV_EN and SW_EN), the VDDD discharge, 60 pF of VDDD and 10 pF of VCAS decoupling |
| bias_gen | cells/bias_gen.spice | constant-gm beta multiplier on thick-oxide devices with a start-up kick, and VCAS from a cascode replica through a pfet source follower, about 50 mV under VDD |
| out_xfmr | cells/out_xfmr.spice | 8.55 nH differential primary in two halves (k_ab = 0.6), 2.14 nH secondary, k = 0.7, every coil Q = 10 at its own frequency, 0.34 nH centre-tap coil, 1.06 pF secondary MIM and 22 pF of VDDPA decoupling |
| burstamp_analog | cells/burstamp_analog.spice | analog top level, with estimated wire loads between the blocks |
| wake_seq | rtl/wake_seq.sv | wake-up and shut-down sequencer, synthesised to sky130_fd_sc_hd by synth/wake_seq.tcl |

The transformer model is defined for the whole differential primary: each half carries
R = w0 L_h (1 + k_ab)/10 and couples to the secondary at 0.7 sqrt((1 + k_ab)/2), so the primary has
Q = 10 and k = 0.7 and the model's maximum available efficiency is 75.2 %. The series resistors also
carry the DC drain current. At the second harmonic each drain sees L_h (1 - k_ab) + 2 L_CT in
parallel with its drain capacitance, and the centre-tap coil sets X2.

The output stage is tuned for X2 = 0.5. The primary inductance and the secondary capacitor give each drain
the Class-E/F2 fundamental load of that X2, (0.337 + j0.543)/(w0 C_d) with C_d near 610 fF, and the drain
MIM tops the stack's own capacitance up to that value. VCAS sits about 50 mV under VDD, which gives the
cascodes the most overdrive that the supply allows.

The buffer, the driver chain and the last stage run from VDDD. The run header is sized so that VDDD stays
near 1.48 V at 1.62 V and ss_cold, where the 0.15 um chain still switches every cycle, and at 1.84 to
1.86 V at 1.98 V, where the Miller kicks on the driver nodes stay under 1.98 V. Its gate falls over about 10 ns, so
VDDD rises from below when SW_EN comes while VDDD is still charging through the idle header.

### Budget lines at tt

| Item | Figure (extracted, sign-off run) |
|---|---|
| Drain supply power | 50.6 mW, 14.1 mA a side |
| Coil DC loss | 3.4 mW |
| VDD (LO buffer, drivers, last stage, bias) | 21.9 mW |
| Total supply power | 72.5 mW |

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
capacitance of one output stack from the device bench, and the drive power from the chain bench. At each
X2 from 0.45 to 3 it then solves the primary inductance and the secondary capacitor for that X2's
Class-E/F2 load (staying on the solution near 9 nH and refusing anything past 13 nH, since a second one
near 19 nH passes a third of the power), sets the centre-tap coil for X2 and the drain MIM for the
capacitance, and reruns the chain bench on transistors at tt and ss_hot.

![Waveform figures of merit against X2](doc/x2_figures_of_merit.png)

![Drain efficiency and PAE against X2](doc/x2_efficiency.png)

The equations give the switch alone. The transistor points also carry the transformer, whose model passes
at most 75.2 %, and its DC coil loss. PAE on transistors takes the whole VDD power (LO buffer, drivers,
bias) as the input power. The results are in doc/x2_sweep.csv and doc/x2_equations.csv, written by the
sweep on the schematic before the core was drawn and before the driver chain and the run header were
resized for ss_cold. The sweep was not repeated after those changes.

The selection takes the highest PAE at tt among the points whose ss_hot drain efficiency is at least
35 %. Only X2 = 0.45 and 0.5 reach it (36.1 % and 35.5 %), and X2 = 0.5 has the higher PAE at tt
(12.2 %), so X2 = 0.5 is used. X2 = 0.8 has the best PAE at tt (13.5 %) but 31.3 % at ss_hot. From
X2 = 1 up the points miss the specification's 30 % at ss_hot, and from X2 = 2 also its 10 dBm.

## Layout

![pa_core layout](doc/pa_core_layout.png)

layout/pa_core.py draws pa_core with klayout.db as plain shapes on the kit's layers and writes
build/layout/pa_core.gds (`make layout`, which also redraws doc/pa_core_layout.png with
layout/pa_core_png.py). It reads each device's width, length and finger count from cells/pa_core.spice
by instance name, so the layout follows the schematic. The cell is 272.6 by 81.2 um. The two halves
mirror about the vertical centre line. Each switch sits under its cascode with a shorted dummy finger at
each end of both arrays, the drains leave on 24 um met5 straps at the top edge and the sources join a VSS
strap along the bottom, on met3 to met5, with a tap ring around every device. The last stage sits between
the two switch arrays, the SW_EN level shift on the centre line, and the thick-oxide devices carry their
marker and well margin. Every port and the probed inner nets (gate_p, gate_n, mid_p, mid_n, sw_off, en_d,
last_in_p, last_in_n) are labelled on metal in the top cell.

`make extract` runs Magic's capacitance extraction (layout/pa_core_extract.tcl) and burstamp/fingers.py,
which merges each schematic device's fingers back into one instance with its nf, drops the shorted dummies
and keeps every capacitor (81 capacitors, 1477 fF, all of Magic's). The 495 fingers become 22 MOS devices
and 2 MIMs, so the macro simulates about as fast as its schematic. The extraction adds 213 fF to each
drain (118 fF of it to the middle node), 141 fF to each switch gate and 61 fF to each NAND output.
The drain MIM was sized on the schematic and was not reduced for the drain wiring that the extraction
adds, while the drawn junctions are smaller than the schematic's estimate (150 against 250 um2 on each
cascode drain).

signoff/pa_core.toml checks the cell with the kit's KLayout deck and Magic's full DRC rules, netgen LVS
against cells/pa_core.spice, and the core bench at the four corners. The planted fault
tests/faults/pa_core_via.patch drops one via1 on a drain strip of the P-side last-stage nfet and must fail
LVS.

Extraction is capacitance only, so the strap and gate resistances are estimated by hand from the kit's
sheet and via resistances.

| Path, per side | Estimate | Budget |
|---|---|---|
| Drain strap, met1 strips to the met5 pin | 0.15 ohm | under 0.2 ohm |
| Source strap to the VSS strap | 0.11 ohm | under 0.2 ohm |
| Gate, fingers contacted at both ends (2.23 ohm) and the bus (0.24 to 0.28 ohm) | 2.5 ohm | under 3 ohm |
| Gate, with the poly contacts beyond the diffusion (0.49 ohm) | 2.98 ohm on turn-off, 3.02 ohm on turn-on | under 3 ohm |

The switch fingers are 5 um of poly (about 1.6 kohm each) and contacted at both ends. With the poly
contacts counted the gate path sits at the 3 ohm budget rather than clearly under it. A clear margin needs
shorter switch fingers. The diffusion contacts, outside the straps and not extracted, add about 1.1 ohm
in series with the stack's on-resistance.

## Verification

Every bench is a plain ngspice deck in benches/, run by `signoff` at every corner that its rows name.
Sources have 50 ohm impedance and 50 ps edges, every block is loaded by its next stage, and VDD and
VDDPA come from separate sources at the corner's supply.

| Bench | What it runs | Figures |
|---|---|---|
| chain | the macro with static enables from kit buffers, 60 ns, last 20 carrier cycles and the 20 before them | pout_dbm, pout_drift_db, drain_eff_pct, supply_mw, h2_dbc, zvs_v, duty_pct |
| wake | the macro with wake_seq verilated in d_cosim, EN high for 200 ns, 60 ns past its fall | settle_ns, final_dbm, nfet_max_v, cascode_vds_max_v, cascode_vgs_max_v, gate_before_switch_v |
| powerdown | the macro with wake_seq as kit cells, a 45 ns running reference, then from the power-down operating point with CLK and LO running, averaged over the last whole clock cycle | idd_ua, lo_hold_error_mv |
| startup | bias_gen after a 20 ns and a 1 ms supply ramp, against its conducting operating point | fast_ramp_settle_ns, slow_ramp_settle_ns |
| lo_loop | return ratio of the LO buffer's self-bias loop, loaded by the first driver stage | phase_margin_deg |
| xfmr | Z-parameters of the transformer model at 2.44 GHz | max_efficiency_pct |
| core | pa_core alone (signoff/pa_core.toml): inputs through the last driver's output resistance, VDDD and VCAS through their supply impedance, drains into out_xfmr and 50 ohms | pout_dbm, pout_drift_db, drain_eff_pct |
| device | on-resistance and drain capacitance of one output stack (for make x2-sweep) | r_on_ohm, drain_cap_ff |

Carrier power, drain efficiency and settling are computed by burstamp/measure.py from the raw files that
the decks write. zvs_v is the drain voltage when the switch gate rises through VDDD/2, the worse side, and
duty_pct the share of the window in which the gate lies above VDDD/2, the side farther from 50 %.
nfet_max_v covers every terminal pair of every nfet_01v8 inside burstamp_analog, listed by
burstamp/probes.py from the simulated netlist, and the bench log names the worst device. The sequencer's
kit cells lie outside burstamp_analog and are not in that figure. The powerdown measurement fails when the
running level still moves more than 5 mV between its last two windows. The core bench's VDDD and VCAS
levels and impedances are taken from the macro at tt and must be taken again when bias_gen or pa_supply
change.

The project's own rows, added to the locked ones, are chain_steady (under 0.05 dB between the chain's last
two windows), lo_bias_hold (held LO input within 50 mV of its running level), switch_gate_hold (switch
gates below 0.1 V until SW_EN), xfmr_max_efficiency (the transformer model no better than Q = 10 and
k = 0.7 allow) and, in signoff/pa_core.toml, core_drain_eff (at least 30 % from pa_core alone).

Planted faults: tests/faults/startup_open.patch leaves the start-up branch of the bias generator
unconnected and must fail the start-up rows; tests/faults/pa_core_via.patch drops a via in the layout
script and must fail LVS.

Unit tests in tests/ cover the measurements (known tones, steps, duty cycles and turn-on voltages in both
orders, truncated and garbled records), the Class-E/F waveform solver against the Class-E values, the
load solver of the X2 sweep, the finger merge, the probe list, the gate-level netlist writer and the X2
pick.

## Open items

Every row that is not met and every part not built yet stands in signoff/pending with its reason, and
`.ci/run` prints that list. Design targets that were missed (switch-stage loss at tt, 11 dBm at ss_hot,
the duty cycle at ss_hot and ff_hot, zero-voltage switching) are recorded with their attempts in
doc/failures.rst, and the review of the plan in doc/design_review.rst.
