Design review
=============

The plan was reviewed before any circuit existed, by reading and arithmetic. A second reading of the plan
and the specification added three cases (SR1 to SR3). The first circuit was then reviewed as built, from
its clean-clone sign-off run and chain runs to 200 ns with the drain nodes saved (RV1 to RV6), and the
revised plan (the pa_core and pa_supply split, the fundamental load, the steady-state rule, the core bench,
the CPU budget and the layout) was read once more for faults between its parts (DR12 to DR16). Every
finding below is either fixed in the design or held open, and each names the test or run that covers it.
Moving the LO buffer's header from VDDD to VDD, made for a crossing of the corners, changed the
architecture and was reviewed the same way by one reviewer with no part in it (CR1 to CR5).
The signed-off macro was then reviewed as a product (BR1 to BR6) and the plan that followed was read once
more for faults between its parts (R3-1 to R3-5). The macro with every block drawn was reviewed from a
clean-clone run and scratch runs at crossings, at lower LO levels and without the LO (DM1 to DM6), and the
plan that followed, which rebuilds the drive path and regulates the driver rail, was read for faults
between its parts (R4-1 to R4-5). Where the test or run is marked planned, the part that fixes the
finding is not built yet.
Rows and benches are those of ``signoff/burstamp.toml`` and ``signoff/pa_core.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - high
     - A wake record that raises EN, settles and drops EN, read at its end, measures the ring-down after
       SW_EN falls. final_dbm then reads far below 10 dBm and settle_ns lands near the EN fall.
     - The final value is taken over whole carrier cycles that end at the EN fall, settling is searched
       from the EN edge up to that window, EN is held high for 200 ns, and the stress maxima cover the
       whole record.
     - Measurement tests with a burst that ends in a fall, rising and falling envelopes, slow and fast
       lags in both orders; the wake bench.
   * - DR2
     - high
     - A power-down that drives the LO buffer output low while its feedback resistor still ties it to the
       held input either draws tens of microamps or lets the input collapse.
     - A header and a footer cut the buffer inverter so its output floats and the feedback resistor
       carries no current. A long-channel replica holds the inputs through its own resistors.
     - Row lo_bias_hold (held input within 50 mV of its running level, powerdown bench); row
       powerdown_current.
   * - DR3
     - high
     - The sequencer clock runs in power-down, and a behavioural sequencer draws no current, so the
       power-down row could pass a macro whose clock-gate cell alone takes 1 uA at ff_hot.
     - The powerdown bench runs wake_seq synthesised to kit cells on VDD with CLK running. The
       clock-gate enable includes EN.
     - Row powerdown_current at ff_hot with the synthesised netlist.
   * - DR4
     - high
     - An ungated last driver stage, with its input parked low, drives the switch gates high against
       the clamps in power-down and during the DRIVE step.
     - The last stage is gated by SW_EN and drives the switch gates low itself. The clamps hold them low
       only while VDDD is off.
     - Row switch_gate_hold (switch gates below 0.1 V until SW_EN, wake bench); row powerdown_current.
   * - DR5
     - high
     - Full-swing nfet_01v8 inverters on VDD kick their outputs past the rail at 1.98 V.
     - Driver and last stage run from VDDD below VDD through the DRV_EN header, and the buffer from VDD
       behind its own header, 160 to 270 mV under it. Nodes that swing on the full VDD use g5v0d10v5
       devices. The sequencer's kit cells lie outside burstamp_analog and
       outside the figure.
     - Row stress_nfet at 1.98 V at every corner; the wake log names the worst device and pair.
   * - DR6
     - medium
     - The drain power, output power and efficiency of the budget disagreed, and the coil resistors also
       carry the DC drain current.
     - One sizing power, a line for the coil DC loss, and ss_hot budget lines.
     - Rows pout and drain_eff at ss_hot.
   * - DR7
     - medium
     - A choice of X2 at tt alone lands near X2 = 2, where drain efficiency at ss_hot falls below 30 %.
     - The sweep runs at tt and ss_hot, and X2 is the highest PAE at tt among the points whose ss_hot
       drain efficiency is at least 35 %.
     - make x2-sweep, recorded in doc/x2_sweep.csv with its failures (no X2 reaches 35 % at ss_hot, the
       best being 32.6 % at X2 = 0.6); row drain_eff at every corner.
   * - DR8
     - medium
     - A model fitted through three runs around the corner's supply returns the compared run exactly.
     - Fit on four supplies that leave out the corner's own, with VDD and VDDPA moved together;
       compare with the whole chain at the corner's own supply. The core runs are driven by the gate
       driver's output recorded in the short wake record, so a fault in the drive path moves both
       sides; the model-moving fault sits in the transformer.
     - Row model_agreement at every corner; the planted fault xfmr_secondary_q, which moves the
       model's fitted power and is caught by the pout row.
   * - DR9
     - medium
     - A 2 us power-down run with the LO running costs 10 to 17 CPU minutes.
     - powerdown starts from the power-down operating point and averages whole clock cycles, now one
       (RV5).
     - CI wall time printed by .ci/run.
   * - DR10
     - low
     - The 50 ns stretch cannot be reached with the planned counts.
     - The plan states what the stretch needs.
     - Rows wakeup and wakeup_stretch, printed: 90.6 to 123.8 ns (sign-off run, extracted core), under
       150 ns and over the 50 ns stretch.
   * - DR11
     - low
     - Capacitance-only extraction leaves out the strap resistance of pa_core.
     - Straps sized by hand under 0.2 ohm per side.
     - Layout notes in the README (drain 0.15 ohm, source 0.11 ohm per side); rows drain_eff and
       core_drain_eff on the extracted core.
   * - SR1
     - high
     - Q = 10 and k = 0.7 applied to each primary half give a primary Q of 16 and an overall coupling of
       0.78, a transformer near 82 % that overstates output power and efficiency.
     - Q and k are defined for the whole differential primary: each half has R = w0 L_h (1 + k_ab)/10 and
       couples to the secondary at 0.7 sqrt((1 + k_ab)/2).
     - Row xfmr_max_efficiency (maximum available efficiency of the transformer model at most 75.5 %,
       the value for Q = 10 and k = 0.7 being 75.3 %).
   * - SR2
     - high
     - With the LO buffer's pfet wells on VDDD, VDDD at 0 V in power-down forward-biases the drain
       junctions of outputs held near 0.9 V, and the replica cannot hold the inputs.
     - Every pfet well of the buffer is on VDD and its header is driven from the VDD domain.
     - Row lo_bias_hold at every corner.
   * - SR3
     - high
     - A beta multiplier that stays at zero current after a supply ramp gives a flat reference that is
       already within 5 % of its own final value, so the start-up rows read 0 ns and pass.
     - Settling is measured against the conducting operating point solved separately at the same corner
       and final supply, and the run prints no figure when the current never reaches it.
     - Rows startup_fast_ramp and startup_slow_ramp; the planted fault startup_open, which leaves the
       start-up branch unconnected.
   * - RV1
     - high
     - The chain bench read before steady state. At ss_hot the 20 cycles that end at 60 ns gave
       10.87 dBm where the same deck run to 200 ns gave 10.47 dBm, because the LO self-bias settled with
       40 kohm and 1.25 pF (50 ns).
     - Self-bias time constant near 10 ns (DR14). The chain bench prints the change of output power
       between its last two 20-cycle windows.
     - Row chain_steady (under 0.05 dB at every corner); a long chain run recorded against the bench's
       own length in the failures list.
   * - RV2
     - high
     - No zero-voltage switching. At tt the drain sat at 2.23 V when the switch gate crossed VDDD/2,
       each drain saw (0.40 + j0.53)/(w0 C_d) where X2 = 0.6 wants (0.299 + j0.440), and the switch
       stage lost 16.0 of 50.4 mW.
     - The fundamental load is solved with X2 at every sweep point (DR15), and the cascode's bias,
       width and ratio to the switch are tuned with it.
     - The chain bench prints zvs_v; make x2-sweep with retuned points; row drain_eff at every corner.
   * - RV3
     - medium
     - Duty cycle at the switch gates of 52.8 % at tt and 55.0 % at ss_hot.
     - Driver and last-stage ratios balanced at every corner.
     - The chain bench prints duty_pct at every corner.
   * - RV4
     - medium
     - The transformer passed 68.5 % at the carrier at tt against 75.2 % at its best termination.
     - Follows from the retuned load.
     - Row xfmr_max_efficiency; the loss breakdown in the README.
   * - RV5
     - medium
     - Each powerdown run took 850 to 930 s, the longest path of CI.
     - One whole clock cycle averaged with a 20 ps step limit, and a 45 ns running reference at 10 ps
       steps that must have settled within 5 mV.
     - CI wall time printed by .ci/run (each run 135 to 240 s in the sign-off run); rows
       powerdown_current and lo_bias_hold.
   * - RV6
     - low
     - The pending list had no key for the datasheet.
     - Key added until the datasheet exists.
     - signoff/pending.
   * - DR12
     - high
     - signoff simulates Magic's extraction finger by finger, so the macro grows from about 150 to about
       580 transistors and chain and wake would take about 550 s and 2300 s.
     - The benches simulate the project's own extracted netlist, with each schematic device's fingers
       merged back into one instance and every capacitor that Magic found kept.
     - signoff's LVS and capacitance checks on that netlist (``extracted`` key); chain and wake timed on
       it.
   * - DR13
     - high
     - The CPU table left out the model bench's own runs and its planted fault, and the powerdown bench
       had no way to its budget.
     - The model fits core bench runs, the model-moving fault is caught by the pout row, and powerdown
       averages fewer cycles.
     - CI wall time printed by .ci/run; the model bench's own time in the README.
   * - DR14
     - medium
     - A 0.05 dB drift limit between windows 8.2 ns apart lets 0.28 dB of error through with a 50 ns time
       constant.
     - Feedback resistor of 8.1 kohm with the coupling capacitor kept at 1.25 pF, about 10 ns. The
       feedback resistor carries no current in power-down, so the hold is unchanged.
     - Row chain_steady; lo_loop rerun (row lo_buffer_stability); row lo_bias_hold.
   * - DR15
     - medium
     - Retuning L_P moves X2, the sweep held L_P at 13 nH, and a second load solution near 19 nH passes
       only 33 %. The retuned DC current and coil loss had no budget line.
     - L_CT, L_P, the secondary capacitor and the drain MIM are solved together at each point, on the
       solution near 9 nH, and the budget lines are restated in the README.
     - make x2-sweep; rows supply_power, pout and the stress rows at every corner.
   * - DR16
     - medium
     - The kit's transistor models have no gate resistance and the extraction is capacitance only, so
       switch fingers contacted at one end (8.9 ohm per side) would slow the switch edges unseen.
     - Every switch and cascode finger is contacted at both ends, and the gate path is held under 3 ohm
       per side by hand estimate.
     - Layout notes in the README; row core_drain_eff and drain_eff on the extracted core.
   * - CR1
     - medium
     - The bias-hold replica draws under 1 uA and cannot follow the buffer header's drop, which grows
       with the buffer's own current (116 to 271 mV). The powerdown bench holds the buffer input
       61.3 mV off its running level at ff, -40 C, 1.98 V with low passives and 55.8 mV off at fs,
       85 C, 1.98 V. Some crossings at -40 C missed already with the buffer on VDDD.
     - None found. The replica header is 5 um long, which centres tt and ff_hot near +/-35 mV.
     - Row lo_bias_hold_crossed in signoff/crossed.toml, listed in signoff/pending; powerdown added to
       bin/crossed-corners.
   * - CR2
     - low
     - The weak pull-down on the header gates was driven from DRV_EN, so the headers conducted with the
       footers or up to 1.5 ns before them, and only the slow ramp kept the buffer outputs under
       1.98 V.
     - The pull-down's gate is the footer gate net, so the headers wait for the footers.
     - Row stress_nfet at 1.98 V at every corner.
   * - CR3
     - low
     - DR5 here, the failure notes, two cell and bench comments and the plan's power-down levels still
       placed the buffer on VDDD.
     - Reworded. In power-down the buffer rails float between about 0.9 and 1.2 V behind the headers.
     - Reading.
   * - CR4
     - low
     - At ss_hot and 1.62 V, VDDD is at 0.80 V when SW_EN rises, and the output settles 46 ns after SW_EN
       against the plan's 20 ns. This predates the change.
     - None. The wake-up row holds.
     - Row wakeup at every corner.
   * - CR5
     - low
     - At the 1.62 V crossings the switch-gate duty is 43.4 to 44.3 %, against the plan's 50 +/- 3 %.
       It was 43.2 % at ff, 85 C, 1.62 V before the change.
     - None. Output power and efficiency hold there.
     - bin/crossed-corners, recorded in doc/crossed_corners.rst.
   * - BR1
     - high
     - The stage does not switch at zero voltage. On the extracted core the drain is at 2.08 to 2.15 V
       when the switch gate crosses VDDD/2, and the switch stage loses 13.1 mW at tt. Moves of one value
       at a time (drain MIM, L_P, secondary capacitor, VCAS from a source) lowered efficiency or left it
       within 0.2 points.
     - Planned with the operating-point search: the load, the drain MIM and the drive moved together on
       the extracted macro, the drain read at conduction onset and the loss split by mechanism.
     - Planned: make load-pull, the chain's conduction-onset figure and the loss split.
   * - BR2
     - high
     - The benches fed VDD and VDDPA from ideal sources and the macro had no VDD decoupling. Through
       0.5 nH and 0.1 ohm the die's VDD rose 25 to 45 mV above the board supply at the burst edges at
       1.98 V, and the largest nfet_01v8 pair sat 9 mV under its limit at ss_cold.
     - benches/package.inc feeds VDD and VDDPA in chain, wake, powerdown and the model bench's chain and
       wake records. pa_supply carries damped MIM decoupling on VDD.
     - Row vdd_excursion (wake bench at 1.98 V, every corner); wake prints vddpa_excursion_mv; row
       stress_nfet with the package and every block extracted.
   * - BR3
     - medium
     - No stress case for a mismatched load. At 3:1 the drain load reaches about twice its nominal
       magnitude at the worst phase, and the cascode's gate-drain voltage is not probed.
     - Planned: a vswr bench at 1.98 V over eight phases with SW_EN falling inside the record.
     - Planned: vswr rows at ss_cold and ff_hot, open and short as stretch rows.
   * - BR4
     - medium
     - The power-down current read 1.99 to 2.10 uA from ss_cold to ff_hot, lowest at ff_hot, as one
       number over one clock cycle that moved 1.51 to 1.80 uA with the time step.
     - The powerdown bench prints the current by supply and by block over eight clock cycles, at a step
       whose halving moves it by less than 2 %, and the README says what draws it.
     - powerdown bench printout; row powerdown_current at ff_hot.
   * - BR5
     - medium
     - The X2 sweep ran on the schematic before the driver was resized and the core drawn, and DR7
       claimed that no X2 reached 35 % at ss_hot where the sweep's record gives 36.1 % at X2 = 0.45.
     - Planned: make x2-sweep rerun on the extracted macro, each point's load from a local search, and
       DR7 corrected with it.
     - Planned: make x2-sweep record, failures included.
   * - BR6
     - low
     - The wake bench raised EN 2 ns after a clock edge, so settle_ns read up to 2 ns short of the worst
       case. The LO's 6.4 mW into the termination was stated nowhere.
     - Planned: EN raised just after a clock edge; the LO input power in the datasheet, PAE and gain.
     - Planned: row wakeup at every corner; datasheet.
   * - R3-1
     - high
     - A wake from STANDBY with 15 ns from SW_EN to 1 dB was assumed, where the wake records give 22.1 to
       47.6 ns except at ff_hot.
     - Planned: the RUN interval taken from measurement, and the STANDBY row printed as a stretch until
       a circuit meets it.
     - Planned: standby wake bench, row wakeup_standby at every corner.
   * - R3-2
     - high
     - A 50 +/- 3 % duty row at the driver outputs fails at tt as built, because the gated last stage
       stretches the driver's 42 to 44 % to about 48 % at the switch gates.
     - signoff/gate_driver.toml holds the P to N skew under 5 ps and prints the driver's duty. The
       50 +/- 3 % target stays on the chain's duty at the switch gates.
     - Row driver_skew in signoff/gate_driver.toml; the chain's duty_pct.
   * - R3-3
     - high
     - In a PA-DAC mode at low codes VDDD rises to within 20 mV of VDD and the first driver stage kicks
       to about 2.07 V at 1.98 V. Off groups' middle nodes swing about 1 V under a shared VCAS.
     - Planned with the PA-DAC mode: the run header split with the code, and the off groups' cascode
       gates decided with their gate-drain stress.
     - Planned: am_am stress row at 1.98 V.
   * - R3-4
     - medium
     - The CPU budget did not hold the new benches (am_am, vswr) and unmerged slices.
     - vswr at two corners, slices merged per group, and the CPU table restated before the PA-DAC mode.
       Each drawn block's extraction is merged back by burstamp/fingers.py.
     - CI wall time printed by .ci/run; chain and wake run times with every block extracted.
   * - R3-5
     - medium
     - STANDBY skipped DLY_BIAS with no minimum time, so STBY and EN on consecutive edges raise SW_EN
       31 ns after BIAS_EN.
     - Planned: DLY_BIAS counted on entry to STANDBY and only a finished count skipped.
     - Planned: seq_bench with EN one to three cycles after STBY and after reset.
   * - DM1
     - high
     - The LO path sliced at levels that did not follow the signal. At ss, -40 C, 1.62 V and low passives
       the buffer's output was a triangle around 0.66 V on a 1.48 V rail, the driver sliced it on VDDD at
       1.54 V, and the gated last stage dropped 11 of 20 pulses, so the chain gave no output.
     - The buffer's output is AC coupled into a slicer self-biased on VDDD by its own feedback resistor,
       followed by a second stage of the same low-threshold devices and ratio, with weak cross-coupled
       inverters forcing P and N complementary.
     - Rows pout_crossed, drain_eff_crossed and chain_steady_crossed at ss_cold_low_passives
       (signoff/crossed.toml); rows gate_skew and the chain's duty_pct; make crossed-corners.
   * - DM2
     - high
     - Under 1.2 dB of LO margin at ss_cold, and 8.25 dBm at ss_hot 4.1 dB under the nominal level. The
       LO level was one number that every bench drove.
     - The slicer's low-threshold devices give gain at ss and -40 C, where a standard inverter at its
       trip point has none at 2.44 GHz. The LO level and edge time are bench parameters, and the
       datasheet gives the LO input range.
     - Rows pout_low_lo and duty_low_lo (0.28 V peak per side), pout_slow_lo_edges and
       duty_slow_lo_edges (100 ps edges), at every locked corner.
   * - DM3
     - high
     - With DRV_EN and SW_EN high and the LO at DC both switch gates sat at VDDD, and VDDPA drew 124.9 mA
       at tt and 147.5 mA at ff_hot.
     - An LO-activity detector in pa_core senses the driver's edges and holds the last stage's enable low
       while none arrive. It joins en_d in the slow enable path, so the gating NAND keeps two inputs.
     - Row nolo_vddpa at every locked corner, 10 mV at the LO pins in each polarity; rows
       lo_stop_gates_low and the lo_stop stress rows at 1.98 V.
   * - DM4
     - high
     - The wake bench at 1.98 V read 1.9857 V on the largest nfet_01v8 pair at fs, -40 C, over the
       specification's 1.98 V, and 1.9752 V at ff, -40 C. VDDD sits under VDD only by the headers' drop.
     - The two crossings are kept as rows. The detector's earlier release at wake keeps VDDD from
       overshooting before the last stage starts, which brings fs, -40 C to 1.9795 V with typical
       passives, inside the limit by 0.5 mV, but 1.9834 V with high passives. The regulated driver rail
       that gives it margin is planned.
     - Rows stress_nfet_crossed, stress_cascode_vds_crossed and stress_cascode_vgs_crossed at
       fs_cold_high_supply and ff_cold_typical_passives, and stress_nfet_crossed_high_passives, pending
       (signoff/crossed.toml).
   * - DM5
     - medium
     - gate_driver's own row drove it with ideal pulses, so it passed where the driver failed behind the
       drawn buffer.
     - The driver bench drives gate_driver from the extracted lo_buffer and the 50 ohm LO sources.
     - Row driver_skew in signoff/gate_driver.toml, duty printed per side.
   * - DM6
     - low
     - The crossed-corner record predated the drawn blocks, and CI times were taken with other
       simulations running.
     - make crossed-corners runs the driver, nolo and wake benches too, at eleven crossings with every
       block drawn, and writes doc/crossed_corners.rst. .ci/run prints its CPU time beside its wall time.
     - doc/crossed_corners.rst; the CPU line of .ci/run.
   * - R4-1
     - high
     - A pfet header can only source, so with the load stopped (no LO, the last stage gated) VDDD rises
       to within about 20 mV of VDD and the driver's first edges on the LO's return kick to about 2.07 V.
     - Planned: the regulated header as the only feed from DRV_EN on, and a sink that holds VDDD in its
       window when the load stops.
     - Row lo_stop_nfet at 1.98 V, pending until the rail is regulated; planned: stress rows on the DRIVE
       step at every crossing.
   * - R4-2
     - high
     - A self-biased slicer with forced complementary outputs cannot rest with both gates low, and its
       input starts from VSS at every wake.
     - The detector gates the last stage's enable after the forcing and stops it in SW_EN's order. The
       slicer's feedback and coupling give a time constant of about 2.3 ns, inside the DRIVE step.
     - Row nolo_vddpa with 10 mV offsets of each polarity; rows lo_stop_gates_low; row wakeup.
   * - R4-3
     - high
     - A VDDD set point near 1.80 V leaves about 10 mV for the reference's spread, and a drop I R from a
       constant-gm bias scales about 0.68 times from 27 to -40 C.
     - Planned: the set point as a window from the reference's worst reading, its upper edge about
       1.81 V.
     - Planned: VDDD rows in the wake and nolo benches; the nolo and lo_stop benches print VDDD now.
   * - R4-4
     - high
     - A phase-margin row at the corners' own supplies passes vacuously where the loop is saturated, and
       the SW_EN load step would dip VDDD about 0.5 V through a slow loop.
     - Planned: the loop's stability row at 1.98 V at the lightest and full loads, and the header's gate
       preset from SW_EN.
     - Planned: loop bench in signoff/pa_supply.toml; VDDD step row in the wake bench.
   * - R4-5
     - medium
     - The operating point's search came before the PA-DAC, which re-cuts the core, and the CPU additions
       passed the 5000 s line.
     - The drive path first, then the regulated rail, then the PA-DAC, then the operating point. The CPU
       line is 7000 s.
     - CPU time printed by .ci/run.
   * - MD1
     - low
     - The model with the values written in its file read over 0.5 dB under the chain at tt, because no
       row read them.
     - The file holds the model bench's fit at tt.
     - Row model_defaults at tt.
