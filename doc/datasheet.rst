burstamp datasheet
==================

burstamp is a 2.44 GHz extended Class-E/F2 switching power amplifier for the transmitter of a
duty-cycled radio, delivered as a hard macro in sky130A. It delivers at least 10 dBm into 50 ohms from the
shared 1.8 V supply and wakes from power-down to full output within 150 ns, so the radio can sleep between
short packets. A differential pair of nfet_01v8 switches under nfet_g5v0d10v5 cascodes drives a 2:1
output transformer. The transformer's centre tap feeds the drain supply VDDPA, and the common-mode
impedance at that tap sets the second-harmonic reactance to X2 = 0.5. An on-chip sequencer (wake_seq)
brings up the bias, then the drivers, then the switches, with counted delays of the 64 MHz clock.

Every analog block of the macro has a layout (lo_buffer, gate_driver, pa_core, pa_supply and bias_gen),
and the sign-off figures simulate each from its own extraction. The transformer is a lumped model with
Q = 10 and k = 0.7 on every coil, outside the drawn blocks, and the top level that joins the blocks is not
drawn, so its wires carry estimated loads. Every figure below states whether it comes from the extracted
blocks, from the schematic or from the model. Every generated table and curve comes from the revision that
holds this file.

Block diagram
-------------

::

                     DRV_EN                         SW_EN, VCAS
                       |                                 |
   LO_P, LO_N ---> lo_buffer ---> gate_driver ---> pa_core ---> out_xfmr ---> RFOUT
                                       ^                ^          ^
                                       +----- VDDD -----+        VDDPA
                                       |
   DRV_EN, SW_EN -----------------> pa_supply

   BIAS_EN ---> bias_gen ---> VCAS

   CLK, RST_N, EN ---> wake_seq ---> BIAS_EN, DRV_EN, SW_EN, READY

The driver chain and the last stage run from the local rail VDDD, which pa_supply switches on from VDD
with DRV_EN and SW_EN. The LO buffer sits behind its own header and footer, which DRV_EN turns on. Its
output is AC coupled into the driver's self-biased slicer, so the driver slices at its own trip point
wherever VDDD sits, and an LO-activity detector in pa_core keeps the switches off while no LO arrives. The
bias generator is a beta multiplier with a start-up branch, and it sets the cascode gates (VCAS) about
50 mV under VDD.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - Core supply, 1.8 V nominal.
   * - VDDPA
     - supply
     - Drain supply at the transformer centre tap. It is the same rail as VDD off the macro and has
       22 pF of decoupling on the macro, so X2 does not depend on the package.
   * - VSS
     - ground
     - Common ground and return of the transformer secondary.
   * - LO_P, LO_N
     - input
     - Differential LO at 2.44 GHz, AC coupled, with 100 ohms of differential termination.
   * - RFOUT
     - output
     - Transformer secondary, into a 50 ohm load.
   * - CLK
     - input
     - 64 MHz sequencer clock. It must keep running in power-down.
   * - RST_N
     - input
     - Asynchronous reset, active low. Every enable is low while it is asserted.
   * - EN
     - input
     - Transmit request, synchronous to CLK.
   * - READY
     - output
     - High once the switches are released (equal to SW_EN).

The analog top level, burstamp_analog, also brings out BIAS_EN, DRV_EN and SW_EN, so that a testbench
without the sequencer can drive them.

Package and board
-----------------

The figures assume a package that feeds VDD and VDDPA each through 0.5 nH and 0.1 ohm (two bond wires of
about 1 mm in parallel) from an ideal board supply, with 1 pF of pad capacitance at the die, and VSS on an
exposed pad that is the reference. RFOUT drives 50 ohms at the macro's edge. The RFOUT pad, its bond wire
and the match to the antenna belong to the integrator and are not in any figure. pa_supply holds 60 pF of
MIM decoupling on VDD, 20 pF of it direct and 40 pF behind about 3 ohm, which damps the package against
the die at each burst edge. VDDPA's 22 pF sits in the transformer block and is not damped, because a
series resistance there would move X2.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, VDD and VDDPA together
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - LO frequency
     -
     - 2.44
     -
     - GHz
   * - LO drive, peak per side at the pins, from 50 ohm sources
     - 0.28
     - 0.4
     -
     - V
   * - LO edge time, 0 to 100 %
     -
     - 50
     - 100
     - ps
   * - CLK frequency
     -
     - 64
     -
     - MHz
   * - Load at RFOUT
     -
     - 50
     -
     - ohm

The benches drive the LO from 50 ohm sources with 50 ps edges. The characteristics are given at four
corners, each with its own supply:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - typical
     - 1.80
     - 27
     - typical
   * - ss_cold
     - slow
     - 1.62
     - -40
     - high
   * - ss_hot
     - slow
     - 1.62
     - 85
     - high
   * - ff_hot
     - fast
     - 1.98
     - 85
     - low

Electrical characteristics
--------------------------

Min and max are taken over the four corners, and typ is the tt value. In the sign-off run every drawn
block is simulated from its extraction (Magic's capacitance extraction with the fingers merged back). The
schematic column repeats the same benches with every block as drawn in its schematic, and it reads "same"
where it agrees with the extracted figure to the digits shown. The
chain bench runs the whole macro with static enables for 60 ns and measures the last 20 carrier cycles.
Drain efficiency is the carrier power at RFOUT over the VDDPA power, so the transformer's coil loss is
included.

.. include:: datasheet_tables.rst
   :start-after: .. characteristics-start
   :end-before: .. characteristics-end

.. figure:: datasheet_supply.png

   Output power and drain efficiency against supply at tt, with VDD and VDDPA moved together. The points
   come from the chain bench with every block extracted (``make datasheet-runs``, run folder
   build/datasheet/chain_supply). The line is the Verilog-A model's output power and drain efficiency
   against supply, fitted at tt on the previous revision (``make model-bursts``, doc/model_supply.csv,
   not rerun on this one). On that revision its output power stayed within 0.02 dB of the transistors, and its efficiency reads up to 0.4 points high at the low supplies,
   because its pa_core runs take the gate drive recorded at 1.8 V and only scale its levels.

Wake-up and power-down
----------------------

Normal operation is a burst. EN is sampled on every rising edge of CLK, and the sequencer steps as
follows:

.. list-table::
   :header-rows: 1
   :widths: 44 56

   * - Event
     - Timing
   * - EN sampled high in IDLE
     - BIAS_EN rises on that CLK edge, which comes 0 to 15.6 ns after EN.
   * - DRV_EN rises
     - DLY_BIAS = 3 cycles (46.9 ns) after BIAS_EN.
   * - SW_EN and READY rise
     - DLY_DRV = 1 cycle (15.6 ns) after DRV_EN.
   * - EN sampled low
     - SW_EN and READY fall on that edge, DRV_EN one cycle later and BIAS_EN one cycle after that.

EN raised again during the shut-down is served once the sequencer has reached IDLE. In IDLE the state
registers are clocked through one sky130_fd_sc_hd__dlclkp_1 whose enable includes EN, so the clock that
keeps running in power-down loads only that cell.

In power-down the LO buffer inputs are held at the buffer's trip point by a replica, so the coupling
capacitors need not recharge at wake-up. VDDD and every driver node sit at VSS, the switch gates are
clamped low, VCAS is pulled up to VDD and the beta multiplier carries no current.

The wake bench runs the macro with wake_seq compiled by Verilator and co-simulated. EN rises 2 ns after a
CLK edge, stays high for 200 ns and falls, and the record runs 60 ns past the fall. The settling time runs
from the EN crossing at VDD/2 to the end of the last carrier cycle whose amplitude lies outside 1 dB of
the final value, which is taken over the 20 cycles before EN falls. The powerdown bench runs the macro with
wake_seq as kit cells from the power-down operating point, with CLK and LO running, and takes the charge
of each supply and of each block over the last eight clock cycles, integrated in the simulation itself. The bias settling figures come from the startup bench,
which ramps the supply of bias_gen in 20 ns and in 1 ms.

.. include:: datasheet_tables.rst
   :start-after: .. wake-start
   :end-before: .. wake-end

.. figure:: datasheet_wake.png

   Wake-up at tt with every block extracted: the enables and the carrier amplitude at RFOUT over each
   carrier cycle, with the band within 1 dB of the final value and the settling time marked
   (``make datasheet-runs``, run folder build/datasheet/wake_tt).

Amplitude model
---------------

model/burstamp.va (compiled by OpenVAF) models the macro's output for records too long for transistors.
Its inputs are EN and VDDPA, and it gives the carrier's peak voltage at RFOUT as an envelope, with the
sequencer's counted delays and the wake-up settling, and the DC current from VDDPA. Simulate it with Gear
integration (``.options method=gear``), because with the trapezoidal rule its time step can collapse once
the carrier is up and the run stalls.

Its parameters come from block runs at the corner: a short wake record, bias_gen, and pa_core alone at four
supplies that leave out the corner's own. Against the whole chain at the corner's own supply it reads
within 0.079 dB at every corner (row model_agreement, sign-off run, every block extracted). The table
gives the fitted values from the model bench of that run
(build/signoff/burstamp/spec/model/CORNER/model.json). The values written in model/burstamp.va are the
tt column, so the model instantiated with no values passed reads 0.008 dB from the chain at tt (row
model_defaults). At every corner clock_period is 15.625 ns, clock_phase 0.05 ns, dly_bias 3, dly_drv 1
and vref 1.8 V, and the shut-down lag tau_off keeps its default of 0.5 ns. The amplitude and the current are quadratics in the supply about vref.

.. list-table:: Fitted model parameters at the four corners
   :header-rows: 1

   * - Parameter
     - Meaning
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Unit
   * - enable_delay
     - enables after their clock edge
     - 1.560
     - 1.865
     - 1.740
     - 1.503
     - ns
   * - amp0
     - carrier peak at vref
     - 1.593
     - 1.483
     - 1.456
     - 1.541
     - V
   * - amp1
     - first-order supply term
     - 1.326
     - 1.486
     - 1.488
     - 1.280
     - V/V
   * - amp2
     - second-order supply term
     - -0.3952
     - -0.3254
     - -0.4815
     - -0.5169
     - V/V^2
   * - idc0
     - VDDPA current at vref
     - 29.45
     - 25.06
     - 26.62
     - 28.40
     - mA
   * - idc1
     - first-order supply term
     - 30.53
     - 30.96
     - 33.85
     - 29.04
     - mA/V
   * - idc2
     - second-order supply term
     - -4.587
     - 0.3325
     - -4.347
     - -8.366
     - mA/V^2
   * - tau_bias
     - bias lag after BIAS_EN
     - 2.303
     - 5.076
     - 3.508
     - 2.532
     - ns
   * - switch_delay
     - SW_EN to the carrier's start
     - 17.12
     - 41.74
     - 35.85
     - 4.060
     - ns
   * - tau_run
     - carrier rise
     - 0.4082
     - 0.4010
     - 0.4922
     - 0.3974
     - ns
   * - tau_sag
     - VDDD sag
     - 1.130
     - 1.223
     - 1.224
     - 1.744
     - ns
   * - tau_header
     - run header's recovery
     - 3.859
     - 2.241
     - 4.205
     - 3.453
     - ns
   * - sag_depth
     - depth of the VDDD sag
     - 0.1221
     - 0.7970
     - 0.4322
     - 1.000
     - none

``make model-bursts`` runs 120 bursts of 11 to 256 clock cycles on the model fitted at tt: on the previous
revision, the last one on which it was run, every burst settled within 1 dB, in 85.7 to 98.3 ns
(doc/model_bursts.csv), and doc/model_supply.csv holds its output power against supply, drawn as the line
in the supply figure above.

Device stress
-------------

The stress figures are the largest voltages over the whole wake record, from power-down through
wake-up, the burst and shut-down, with both supplies at 1.98 V at every corner. The nfet_01v8 figure
covers every terminal pair of every nfet_01v8 and nfet_01v8_lvt inside burstamp_analog. The sequencer's kit cells lie
outside it.

.. include:: datasheet_tables.rst
   :start-after: .. stress-start
   :end-before: .. stress-end

LO input range
--------------

The drive path holds every row from the nominal LO of 0.4 V peak per side down to 0.28 V (3 dB under
nominal) and with edges from 50 to 100 ps. The duty cycle is taken at the switch gates, where the gate
lies above half of VDDD, on the side farther from 50 %. The skew compares each edge of one switch gate
with the same edge of the other half a period earlier. The specification column gives the project's own
rows.

.. include:: datasheet_tables.rst
   :start-after: .. lo_range-start
   :end-before: .. lo_range-end

Rest state
----------

With BIAS_EN, DRV_EN and SW_EN high and no LO, the switch gates stay low and VDDPA draws only leakage.
The driver's slicer without an LO sits at mid-rail or falls to one side, so the LO-activity detector in
pa_core holds the last stage's enable low until the driver's edges arrive. When the LO stops inside a
burst the detector takes the last stage down in the same order as SW_EN falling, and it releases it
again on the LO's return. With the load stopped VDDD rises towards VDD, so the driver's first edges on
the LO's return kick its nfets over 1.98 V at 1.98 V (row lo_stop_nfet, open until the driver rail is
regulated).

.. include:: datasheet_tables.rst
   :start-after: .. rest-start
   :end-before: .. rest-end

Mismatch
--------

The chain bench is run with fixed-seed mismatch samples at tt with every block extracted. The second
harmonic is a cancellation residue between the two halves, so its nominal figure in the electrical
characteristics says little, and its spread here is what mismatch sets.

.. include:: datasheet_tables.rst
   :start-after: .. mismatch-start
   :end-before: .. mismatch-end

Design checks
-------------

The rows below check the design and its models rather than describe the macro to its user. The drift
row bounds the error left by the 60 ns chain run. The core bench runs pa_core alone from its own
extraction, with its inputs driven through the last driver's output resistance at the chain's duty at
tt. The model row compares the Verilog-A amplitude model, fitted at each corner to runs of pa_core alone
at four other supplies, with the whole chain at the corner's own supply.

.. include:: datasheet_tables.rst
   :start-after: .. checks-start
   :end-before: .. checks-end

.. include:: datasheet_tables.rst
   :start-after: .. sequencer-start
   :end-before: .. sequencer-end

Output stage and X2
-------------------

X2 was picked from a sweep of the ideal Class-E/F_X2 waveform and of the chain bench on transistors
(``make x2-sweep``, burstamp/x2sweep.py). At each X2 the sweep retunes the transformer for that X2's
fundamental load and reruns the chain bench at tt and ss_hot. The pick is the highest power-added
efficiency at tt among the points that keep at least 35 % drain efficiency at ss_hot, which is X2 = 0.5.
The sweep ran on the schematic before pa_core was drawn and before the driver chain and the VDDD header
were resized, and it was not repeated after those changes.

.. figure:: x2_figures_of_merit.png

   Figures of merit of the ideal Class-E/F_X2 waveform against X2 (equations, ``make x2-sweep``).

.. figure:: x2_efficiency.png

   Drain efficiency and PAE against X2, from the equations and from the chain bench on the schematic at
   tt and ss_hot (``make x2-sweep``, before pa_core was drawn). The vertical line marks X2 = 0.5.

Layout
------

Every analog block is drawn by its own klayout.db script and checked with the kit's KLayout deck, Magic's
full DRC rules and netgen LVS in its own configuration. Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Block
     - Width (um)
     - Height (um)
   * - pa_core
     - 291.8
     - 146.3
   * - lo_buffer
     - 164.6
     - 166.4
   * - gate_driver
     - 43.6
     - 71.9
   * - bias_gen
     - 132.2
     - 217.1
   * - pa_supply
     - 374.0
     - 318.0

.. figure:: pa_core_layout.png

   pa_core (layout/pa_core.py). The two halves mirror about the vertical centre line, the drains leave on
   24 um met5 straps at the top edge towards the transformer, and the sources join a VSS strap along the
   bottom. The LO-activity detector stands on the centre line above the SW_EN level shift.

.. figure:: lo_buffer_layout.png

   lo_buffer (layout/lo_buffer.py), its P and N sides mirrored about the centre line with the bias-hold
   replica on it.

.. figure:: gate_driver_layout.png

   gate_driver (layout/gate_driver.py), the two chains mirrored with equal output wires, the coupling
   MIMs at the input edge and the cross-coupled pair on the centre line.

.. figure:: bias_gen_layout.png

   bias_gen (layout/bias_gen.py), the beta multiplier's mirrors in common centroid and its resistors in
   equal segments, each array with dummies.

.. figure:: pa_supply_layout.png

   pa_supply (layout/pa_supply.py), the headers along the VDDD edge and the MIM decoupling tiled below.

The extraction is capacitance only, so pa_core's strap and gate resistances are hand estimates: 0.15 ohm
on each drain strap, 0.11 ohm on each source strap and about 3 ohm on each switch gate path.

Limitations
-----------

- The transformer is a lumped model and is not drawn, and the top level that joins the blocks carries
  estimated wire loads.
- The switch stage does not switch at zero voltage. The drain sits near 2.2 V when the switch turns on,
  and the stage lost about 13 mW at tt when last measured.
- Only the second harmonic at RFOUT is measured. The higher harmonics and the spectrum of a burst's
  edges are not.
- No noise figure is given, because ngspice has no periodic noise analysis.
- With the LO stopped inside a burst at 1.98 V, the driver's nfets see more than 1.98 V when the LO
  returns, because VDDD rises with the load stopped.
- The LO input range holds at the four corners. At the crossing of ss, -40 C, 1.62 V and low resistors
  and capacitors the macro transmits 11.5 dBm at the nominal LO, but with the LO 3 dB under nominal the
  switch-gate duty reaches 66 % there (doc/crossed_corners.rst).
- At fs, -40 C and 1.98 V the largest nfet_01v8 pair reaches 1.9795 V with typical passives and
  1.9834 V with high ones, over the specification's 1.98 V, and at fs, 85 C and 1.98 V the held LO input
  reads 48.3 mV against 50 mV (signoff/crossed.toml, doc/crossed_corners.rst).

Generating the tables and curves
--------------------------------

The tables are written by burstamp/datasheet.py from the spec/values.csv files of a whole sign-off run of
each configuration and of the schematic run, and from the figures that the benches print in the same run
folders. The curves are drawn by burstamp/curves.py. After ``signoff run`` on signoff/burstamp.toml and on
the five block configurations on the same revision, ``make datasheet`` runs the schematic and curve
benches and writes both, and also the key-parameter table of the README. The generator stops on a missing file, row, corner or figure, and on a sign-off
run whose inputs have changed since it was made. A row that is missing from the run and stands in the
pending list is shown as not in the run.
