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
schematic. The schematic figures come from `signoff sim signoff/burstamp.toml chain wake powerdown
--schematic` (`make datasheet-runs`), with pa_core as drawn in cells/pa_core.spice and no wire loads on
it. Only the model row comes from the Verilog-A model. `signoff run signoff/burstamp.toml` and
`signoff run signoff/pa_core.toml` end `SIGNOFF PASS`. `signoff run signoff/crossed.toml` ends
`SIGNOFF OPEN`, with the held LO input at three crossings pending (see Crossed corners). The stress
rows run at 1.98 V. Stretch rows are printed and gate nothing. Each cell gives schematic / extracted.

| Figure (bench) | Specification | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Output power, dBm (chain) | at least 10 | 13.67 / 13.90 | 12.34 / 11.98 | 11.43 / 11.22 | 14.51 / 14.85 |
| Drain efficiency with coil loss, % (chain) | at least 30 (40 stretch at tt) | 40.2 / 48.3 | 40.4 / 46.6 | 35.6 / 41.3 | 38.0 / 47.1 |
| Total supply power, mW (chain) | at most 110 at tt | 76.9 / 72.9 | 55.8 / 48.7 | 53.2 / 47.9 | 100.3 / 94.9 |
| Change between the last two windows, dB (chain) | at most 0.05 | 0.0001 / 0.0001 | 0.0071 / 0.0095 | 0.0055 / 0.0083 | 0.0001 / 0.0001 |
| Second harmonic at RFOUT, dBc (chain) | | -115 / -130 | -102 / -116 | -96 / -97 | -128 / -124 |
| Drain at switch turn-on, V (chain) | | 1.52 / 2.15 | 1.68 / 2.08 | 1.80 / 2.10 | 1.44 / 2.14 |
| Duty cycle at the switch gates, % (chain) | | 49.1 / 48.2 | 53.4 / 49.9 | 51.7 / 48.2 | 48.4 / 47.7 |
| Carrier after wake-up, dBm (wake) | at least 10 | 13.67 / 13.90 | 12.32 / 11.95 | 11.41 / 11.20 | 14.51 / 14.85 |
| EN to within 1 dB, ns (wake) | at most 150 (50 stretch) | 97.5 / 98.4 | 116.0 / 118.0 | 120.5 / 123.8 | 91.0 / 90.6 |
| Largest nfet_01v8 terminal pair at 1.98 V, V (wake) | at most 1.98 | 1.968 / 1.941 | 1.998 / 1.972 | 1.938 / 1.907 | 1.948 / 1.913 |
| Cascode drain-source at 1.98 V, V (wake) | at most 10.5 | 4.54 / 3.91 | 4.51 / 3.88 | 4.00 / 3.55 | 4.49 / 3.87 |
| Cascode gate-source at 1.98 V, V (wake) | at most 5.5 | 1.88 / 1.88 | 1.89 / 1.89 | 1.84 / 1.85 | 1.85 / 1.86 |
| Switch gates before SW_EN, V (wake) | at most 0.1 | 0.011 / 0.014 | 0.003 / 0.004 | 0.008 / 0.010 | 0.017 / 0.021 |
| Power-down current, uA (powerdown) | at most 5 at ff_hot | 2.02 / 2.02 | 2.10 / 2.10 | 2.03 / 2.03 | 1.99 / 1.99 |
| Held LO input against running level, mV (powerdown) | within 50 | -34.4 / -34.4 | -7.8 / -7.9 | +7.8 / +7.8 | +34.7 / +34.5 |
| Bias settling after a 20 ns ramp, ns (startup) | at most 1000 | 34.8 | 69.3 | 65.3 | 25.3 |
| Bias settling after a 1 ms ramp, ns (startup) | at most 1000 | 0 | 0 | 0 | 0 |
| LO self-bias loop phase margin, deg (lo_loop) | at least 45 | 94.4 | 96.3 | 92.0 | 96.5 |
| Transformer maximum available efficiency, % (xfmr) | at most 75.5 | 75.2 | 75.2 | 75.2 | 75.2 |
| Model against the chain, dB (model) | within 0.5 | 0.002 | 0.081 | 0.018 | 0.019 |
| Drain efficiency of pa_core alone, % (core, signoff/pa_core.toml) | at least 30 | 48.3 | 47.0 | 41.7 | 47.5 |

The startup, lo_loop and xfmr benches hold no part of pa_core, so they have one figure. The model and core
benches run only on the extraction. `signoff run signoff/pa_core.toml` ends `SIGNOFF PASS` with DRC, LVS,
the core row and the layout fault. The schematic's worst nfet_01v8 pair at ss_cold and 1.98 V, 1.998 V,
misses the stress limit. The extracted core meets it, because the drawn gate and NAND wiring
(141 fF and 61 fF a side) slows the edges that kick the driver nodes, and only the extracted core is
signed off. The sequencer's rows are in Sequencer sign-off below, the kept crossings in Crossed corners.

Over 8 fixed-seed mismatch samples at tt on the extracted core, the output power stays at 13.85 dBm or
more with a standard deviation of 0.030 dB, and the second harmonic's mean plus and minus 3 sigma spans
-69.5 to -34.2 dBc (same sign-off run). The second harmonic is a cancellation residue between the two
halves, so its nominal figure says little and its spread is what mismatch sets.

On the revision before the LO buffer's header moved to VDD, a chain run to 200 ns at ss_hot on the
extracted core read 10.713 dBm, against 10.739 dBm from the bench's own 60 ns (`signoff sim` with the
bench's run length changed on a scratch copy). It was not repeated.

### Loss at tt

Measured on the extracted core with a scratch copy of burstamp_analog that puts 0 V sources in series with
the drains (chain at tt, 60 ns, last 20 cycles), before the LO buffer's header moved to VDD. VDDPA then
delivered 50.6 mW, 14.1 mA a side, against 50.9 mW in the current sign-off run; the split was not
measured again.

| Where | mW |
|---|---|
| Load at the carrier | 24.4 |
| Coil DC resistance | 3.4 |
| Transformer at the carrier and harmonics (by difference) | 9.7 |
| Switch stage, both sides (into the drains) | 13.1 |

The switch stage still loses more than 10 mW, and the drain sits near 2 V when the switch turns on, so
the stage does not switch at zero voltage (doc/failures.rst).

## Running it

The project needs ngspice 45 with XSPICE code models, OSDI and its `vlnggen` script, Verilator 5 and a C++
compiler, Icarus Verilog 13, OpenVAF, Yosys with `read_slang`, OpenROAD with the OpenROAD flow scripts
under `$FLOW_HOME`, Magic and KLayout with a Python that imports `klayout.db` (named by `$PYTHON_EXE`), the
SKY130 kit under `$PDK_ROOT`, Python 3.11 with NumPy and Matplotlib, and
`signoff`, the sign-off command of this workplace, which judges every row of the specification. Only
a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

On a fresh machine, the whole macro at the typical corner (output power, drain efficiency, supply power
and wake-up time) is run by

    bin/setup && make typical

and the tests and the whole sign-off of the macro, of the drawn core and of the kept crossings by

    bin/setup && make test

`make` alone builds the verilated sequencer for the wake bench, its gate-level netlist for the powerdown
bench, the probe list of the stress figures, the layout of pa_core, its extracted netlist and the
compiled amplitude model (build/model/burstamp.osdi, by OpenVAF). Longer runs are make targets whose
results are committed:

| Target | What it runs | Record |
|---|---|---|
| `make x2-sweep` | the X2 sweep below | doc/x2_sweep.csv, doc/x2_equations.csv and two PNGs |
| `make model-bursts` | the model bench at tt, then 120 bursts and output power against supply on the model alone | doc/model_bursts.csv, doc/model_supply.csv |
| `make crossed-corners` | the shortest bench of each block at nine crossings outside the locked corners | doc/crossed_corners.rst |
| `make datasheet` | the schematic runs, the chain against supply and the wake record at tt, then the datasheet's tables and curves | doc/datasheet_tables.rst, doc/datasheet_supply.png, doc/datasheet_wake.png |
| `make seq-bench`, `make seq-reset`, `make seq-flow` | the sequencer's own bench, reset test and flow, outside signoff | build/seq/ |

The datasheet is doc/datasheet.rst.

## Design

| Block | File | Function |
|---|---|---|
| lo_buffer | cells/lo_buffer.spice | 100 ohm termination, 1.25 pF MIM coupling, a self-biased inverter per side (8.1 kohm feedback, 96 and 24 um) behind its own 35 um thick-oxide header from VDD and its own footer, the header turned on after the footer, and a replica on VDD (a long pfet behind a 5 um long thick-oxide header against a long nfet pair) that holds the inputs at the trip point through 200 kohm in power-down |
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

The driver chain and the last stage run from VDDD. The LO buffer runs from VDD behind its own header, which
drops 116 to 271 mV over the corners and supplies (review runs of the buffer alone, schematic), so the
core's current steps on VDDD do not reach its trip point (doc/failures.rst, doc/crossed_corners.rst). The
run header is sized so that VDDD stays
near 1.48 V at 1.62 V and ss_cold, where the 0.15 um chain still switches every cycle, and at 1.84 to
1.86 V at 1.98 V, where the Miller kicks on the driver nodes stay under 1.98 V. Its gate falls over about 10 ns, so
VDDD rises from below when SW_EN comes while VDDD is still charging through the idle header.

### Budget lines at tt

| Item | Figure (extracted, sign-off run) |
|---|---|
| Drain supply power | 50.9 mW |
| Coil DC loss (before the LO buffer change) | 3.4 mW |
| VDD (LO buffer, drivers, last stage, bias) | 22.1 mW |
| Total supply power | 72.9 mW |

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

In power-down the LO buffer inputs are held at the trip point by the replica, the buffer's own rails
float between about 0.9 and 1.2 V behind their headers, VDDD and every driver node sit at VSS, the
switch gates are clamped low, VCAS is pulled to VDD and the beta multiplier carries no current.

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

## Amplitude model

model/burstamp.va is a Verilog-A model of the whole macro for records too long for transistors. It
takes EN and VDDPA (VDD is the same rail) and gives the carrier's peak voltage at RFOUT as an envelope,
and the DC current drawn from VDDPA. The steady amplitude is a quadratic in the supply. The sequencer's
counted delays (EN sampled on the 64 MHz clock, DLY_BIAS and DLY_DRV cycles) and the settling are built
from ddt-based time stamps and first-order lags only, because OpenVAF compiles cross, timer, transition,
idtmod and absdelay but gives wrong results with them.

The model bench (`model`, burstamp/model.py, a command bench of signoff/burstamp.toml) fits the model at
each corner from runs that it makes itself through the corner's netlist:

1. a short wake record of the whole macro to 190 ns, from which it takes the lags after the counted
   enables and the gate driver's settled output with the VDDD and VCAS levels;
2. bias_gen at five supplies, for VCAS against supply and its settling after BIAS_EN;
3. pa_core alone (the core bench's deck with the recorded drive, scaled to each supply's VDDD) at four
   supplies from 1.62 to 1.98 V that leave out the corner's own, with VDD and VDDPA moved together;
4. the chain at the corner's own supply, which is no fitting point.

It then runs the compiled model and prints model.pout_error_db, the model's steady power against the
chain's. The drive is recorded rather than synthesised because the core bench's pulse drive missed the
chain by 0.5 to 2 dB at the slow corners, where the real driver's duty and edges matter. A fault in
the drive path therefore moves both sides alike; the planted model-moving fault sits in the transformer
instead.

| Corner | Model, dBm | Chain, dBm | Error, dB | Model settling, ns | Wake settling, ns |
|---|---|---|---|---|---|
| tt | 13.901 | 13.899 | 0.002 | 97.95 | 98.36 |
| ss_cold | 11.900 | 11.981 | 0.081 | 118.03 | 118.03 |
| ss_hot | 11.204 | 11.222 | 0.018 | 123.77 | 123.77 |
| ff_hot | 14.833 | 14.852 | 0.019 | 91.80 | 90.57 |

(sign-off run, extracted core). The fit residual is under 0.007 dB. At ss_cold the corner's own 1.62 V
lies below the fitting points, and the extrapolation costs most of the 0.08 dB. The wake settling above is
from the model bench's own 190 ns record. Away from the corner's own supply the model is less close: fitted
at tt, it reads 0.35 dB above the chain at 1.62 V and 0.11 dB below it at 1.98 V (chain runs of
`make datasheet-runs` against doc/model_supply.csv), because its core runs take the drive recorded at
1.8 V and only scale its levels.

`make model-bursts` fits the model at tt through the same bench and then runs 120 bursts of 11 to 256
clock cycles (fixed seed) and output power from 1.62 to 1.98 V on the model alone. Every burst settled
within 1 dB, in 86.1 to 98.7 ns (doc/model_bursts.csv, doc/model_supply.csv). The model's shut-down lag
is a default of 0.5 ns, not fitted, because the short record has no EN fall, and an EN raised again
before shut-down ends resumes the old burst in the model where the sequencer first returns to IDLE; the
burst record keeps every gap at five cycles or more.

## Sequencer sign-off

wake_seq is signed off on its own by three command benches with no corners:

| Bench | What it runs | Result |
|---|---|---|
| seq_bench | benches/seq_bench.sv in Icarus: a cycle-based reference model written from the sequence above checks all four outputs on every cycle and 0.5 ns after RST_N falls, through wake-up, run, shut-down, a one-cycle EN pulse, EN raised during shut-down, RST_N in each of the six states and 4000 random cycles, at (DLY_BIAS, DLY_DRV) = (3, 1), (1, 1), (5, 2), (2, 6) and (9, 4). A scenario never reached counts as a failure. | 0 failures, 65 of 65 scenarios reached |
| seq_reset | benches/seq_reset.sv in Icarus on the RTL and on the kit-cell netlist of synth/wake_seq.tcl with the kit's Verilog models: reset with CLK running and EN toggling, then 400 cycles | 0 unknown outputs |
| seq_flow | flow/wake_seq/run.sh: the stock OpenROAD flow on sky130hd with the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty as its corners and a 5 % derate in the SDC, then flow/wake_seq/final_timing.tcl on the routed database with both corners and the extracted parasitics | setup slack 8.06 ns, hold slack 0.251 ns, 0 routing violations |

(sign-off run). The flow's own `make lvs` fails as installed and is not used. The flow takes about 100 s.

## Verification

Every bench is a plain ngspice deck in benches/, run by `signoff` at every corner that its rows name,
except the model and the sequencer's benches, which are command benches. Sources have 50 ohm impedance
and 50 ps edges, every block is loaded by its next stage, and VDD and VDDPA come from separate sources at
the corner's supply. In the wake bench CLK, RST_N and EN feed the co-simulated sequencer's digital
bridges, which take no current, so those three sources have no series resistance there.

| Bench | What it runs | Figures |
|---|---|---|
| chain | the macro with static enables from kit buffers, 60 ns, last 20 carrier cycles and the 20 before them | pout_dbm, pout_drift_db, drain_eff_pct, supply_mw, h2_dbc, zvs_v, duty_pct |
| wake | the macro with wake_seq verilated in d_cosim, EN high for 200 ns, 60 ns past its fall | settle_ns, final_dbm, nfet_max_v, cascode_vds_max_v, cascode_vgs_max_v, gate_before_switch_v |
| powerdown | the macro with wake_seq as kit cells, a 45 ns running reference, then from the power-down operating point with CLK and LO running, averaged over the last whole clock cycle | idd_ua, lo_hold_error_mv |
| startup | bias_gen after a 20 ns and a 1 ms supply ramp, against its conducting operating point | fast_ramp_settle_ns, slow_ramp_settle_ns |
| lo_loop | return ratio of the LO buffer's self-bias loop, loaded by the first driver stage | phase_margin_deg |
| xfmr | Z-parameters of the transformer model at 2.44 GHz | max_efficiency_pct |
| model | block runs at the corner, the chain at the corner's supply, then the Verilog-A model | pout_error_db |
| seq_bench, seq_reset, seq_flow | the sequencer's bench, reset test and flow | failures, unknown_outputs, setup_slack_ns, hold_slack_ns, route_violations |
| core | pa_core alone (signoff/pa_core.toml): inputs from pulse sources through the last driver's output resistance, both sides high for 42 % of the period as the chain's driver is at tt, VDDD and VCAS through their supply impedance, drains into out_xfmr and 50 ohms | pout_dbm, pout_drift_db, drain_eff_pct |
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
k = 0.7 allow), core_drain_eff in signoff/pa_core.toml (at least 30 % from pa_core alone), and the rows of
signoff/crossed.toml at the crossings kept from doc/crossed_corners.rst.

Planted faults, each a patch applied to a copy:

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/startup_open.patch | the start-up branch of the bias generator left unconnected | row startup_fast_ramp (no settling at any corner) |
| tests/faults/xfmr_secondary_q.patch | the transformer secondary's series resistor written for Q = 1, which moved the model's fitted power at tt from 13.90 to 9.66 dBm in a model bench run on a patched copy | row pout (7.39 to 10.72 dBm, three corners under 10 dBm) |
| tests/faults/seq_switch_late.patch | SW_EN and READY cleared one cycle late, with DRV_EN | row sequencer_bench (1564 failures) |
| tests/faults/pa_core_via.patch | one via1 dropped on a drain strap of the P-side last-stage nfet | LVS in signoff/pa_core.toml |

Unit tests in tests/ cover the measurements (known tones, steps, duty cycles and turn-on voltages in both
orders, truncated and garbled records), the Class-E/F waveform solver against the Class-E values, the
load solver of the X2 sweep, the finger merge, the probe list, the gate-level netlist writer, the X2 pick,
the model's fits and deck writers, and the datasheet's table generator.

### Crossed corners

bin/crossed-corners runs the shortest bench of each block at nine crossings of process, supply,
temperature and passives outside the locked corners (doc/crossed_corners.rst). With the LO buffer on
VDDD the chain failed at ss, -40 C, 1.62 V with low passives, which moved the buffer's header to VDD. That
crossing, and the two at which the held LO input misses 50 mV, are rows of signoff/crossed.toml, which
CI runs; the hold misses stand in signoff/pending.

### Run time

| Run | Runs per sign-off | Wall time each (s) |
|---|---|---|
| chain | 4 corners and 8 mismatch samples | 24 to 44 |
| wake | 4 corners and 4 at 1.98 V | 125 to 137 |
| powerdown | 4 | 65 to 92 |
| model | 4 | 130 to 144 |
| seq_flow | 1 | 99 |
| startup, lo_loop, xfmr, seq_bench, seq_reset | 4, 4, 4, 1, 1 | under 10 |

Times are read off the run folders of the sign-off run (eight runs at once on 8 cores). The whole
`signoff run signoff/burstamp.toml` took 388 s of wall time and 43 CPU minutes, the spec check 325 s and
the three planted faults 62 s. A whole `.ci/run` on a clean clone, with the build, the tests and the three
configurations, took 664 s on 8 cores.

## Open items

Every row that is not met stands in signoff/pending with its reason, and `.ci/run` prints that list. Every
row of the specification is met at the locked corners. What stays open is the held LO input at three
crossings outside them (signoff/crossed.toml), and the design targets that were missed: switch-stage loss
under 10 mW at tt (13.1 mW when last measured), zero-voltage switching (the drain sits near 2.1 V at
turn-on) and the 50 +/- 3 % gate duty at the 1.62 V crossings. They are recorded with their attempts in
doc/failures.rst, and the reviews of the plan and of the LO buffer change in doc/design_review.rst.
