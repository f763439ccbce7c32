Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that was kept.
Every figure is from a schematic simulation. Each entry names its run: a block's own scratch bench (the
block alone, loaded by its next stage), or a bench of signoff/burstamp.toml run by `signoff sim` or
`signoff run` at the corner given.

Bias generator
--------------

Start-up kick shorted the mirror gates
   In the startup bench at ss_cold, the first start-up device tied the pfet mirror gate to the nfet mirror
   gate. The two thresholds add to about 2.1 V, more than the supply, and the core hung near zero current.
   The kick now pulls the pfet gate towards ground.

Start-up fired 30 ns late
   In the startup bench, the sense node was held low in power-down and its weak pull-up charged it slowly
   after BIAS_EN. The node is now precharged high, and the kick devices take their sources from the enable
   path so that they are dead in power-down and fire at the BIAS_EN edge.

VCAS undershoot and 80 ns settling
   The large output-bias mirror hung on the core's pfet gate, so the replica rose after the follower gate
   had already fallen and VCAS dipped to 1.40 V at tt (bias_gen scratch bench, 14 pF on VCAS). The output
   bias now has its own mirror and its own kick, and VCAS settles within 2 % in 17 to 33 ns over the four
   corners in the same bench.

Self-start from leakage at 85 C
   During the 1 ms ramp of the startup bench at ss_hot and ff_hot the core started by itself from junction
   leakage near 1.1 V, which would hide a missing start-up branch. A weak device holds the nfet mirror
   gate low until the kick fires.

LO buffer
---------

Model bins that stop ngspice
   In lo_buffer scratch runs, some device sizes stop the simulator with "Pclm is not positive"
   (nfet_g5v0d10v5 at l = 0.5 with 15 to 20 um of total width, pfet_g5v0d10v5 w = 5 with nf = 4, nfet_01v8
   w = 7 with nf = 2 at ff, nfet_01v8 w = 0.42 l = 20 at ss_hot). Sizes were moved out of those bins.

Replica sat too low
   In lo_buffer scratch runs at the four corners, a replica with both devices long sat 80 to 160 mV below
   the running input level, because the pfet threshold rises steeply with length. A short pfet against a
   long nfet now tracks the running level.

Short transients misread the running level
   The self-bias loop crosses unity near 9 MHz at ss_cold (lo_loop bench) and settles slowly, and a
   40-cycle scratch transient at tt read the running level 13 mV low. Level comparisons in block runs use
   600 carrier cycles.

Long-channel replica cannot follow the running level
   The running input level is set by the buffer's 0.15 um thresholds and its duty cycle, which a
   long-channel pair does not share. However it was sized, the replica's level spread 55 to 65 mV more
   than the running level from ss_cold to ff_hot, and the held input missed by 60 mV at tt and ss_cold in
   the powerdown bench. Stacks of 32 short devices on each side now sit in parallel with the long pair,
   and their opposite drift cancels the long pair's.

nfet_01v8 longer than 16 um
   In replica scratch runs, at 20 um the ss_cold model stops with "Pclm is not positive", and at 24 um no
   bin is found. Longer devices are drawn as 16 um devices in series.

Duty cycle of 54 % at ss_cold
   In a lo_buffer scratch transient at ss_cold, with a pfet to nfet ratio of 3 the trip point sat below
   VDDD/2. The ratio is 4.

Gate driver and output core
---------------------------

Decoupling 33 times smaller than drawn
   The kit's cap_mim_m3_1 uses its mult parameter only in the mismatch term, so mult=33 simulated one
   1.8 pF capacitor where 60 pF of VDDD decoupling was meant, and VCAS and VDDPA had the same fault. In
   the wake bench at tt and 1.98 V, VDDD overshot to 1.93 V with no load when DRV_EN rose, rippled by
   115 mV while running and reached 1.965 V when SW_EN fell, so the driver nodes passed 2 V. The copies
   are now carried by m (m=33 on VDDD, m=6 on VCAS, m=12 on VDDPA).

VDDD rising when SW_EN falls
   In the wake bench at tt and 1.98 V, the last stage stopped at once while the run header's gate rose
   through an 8 um pull-up for about 14 ns, and VDDD climbed towards VDD. The run header's gate has a
   48 um pull-up, and the gating of the last stage falls over about 3 ns so that the load stops only after
   the header is off.

Miller kick of the first driver stage
   The first driver stage kicks 100 to 120 mV above VDDD (wake bench, every corner at 1.98 V). With the
   run header at 1060 um, VDDD sat at 1.87 V and the stage reached 1.975 V. The run header is 700 um,
   which puts VDDD near 1.83 V at 1.98 V.

Cascode conducting near zero drain voltage
   In the pa_core scratch bench at tt (ideal LO stand-in, VCAS from a source), with a 500 to 700 um
   cascode the drain never fell below about 1.5 V before turn-on and drain efficiency stayed at 32 to
   34 %. A 900 um cascode with a small drain MIM levels off near 39.5 %.

One VDDD header for the whole load
   In the pa_core scratch bench with SW_EN low at 1.98 V, VDDD sat within 50 mV of VDD and the driver
   nodes reached 2.03 V. The header is split into an idle part on DRV_EN and a run part on DRV_EN and
   SW_EN.

Level shift from SW_EN straight onto VDDD
   In the pa_core scratch bench its output kicked 150 mV above VDDD into an nfet_01v8 gate on the SW_EN
   edge, and it followed VDDD up during the ramp, lifting the switch gates to 0.18 V before SW_EN. The
   shift now starts from the VDD domain.

Last stage gated by a series pfet
   In the pa_core scratch bench at tt, gate rise took over 70 ps and the duty cycle was 55 %. A NAND with
   SW_EN ahead of a plain inverter replaced it.

Duty-cycle error adding up along the chain
   Unbalanced pfet ratios gave 62 % at the switch gate (pa_core scratch bench, tt). The edges are balanced
   stage by stage.

Two-stage driver with a taper of 4.3
   In the pa_core scratch bench at ss_cold the first stage never reached the rail, the duty cycle was 80 %
   and drain efficiency 29 %. Three stages with a taper near 2.4 and pfets 2.5 times the nfets replaced
   it.

Benches and measurements
------------------------

Parameters in the control block
   ``{vdd}`` is not substituted inside ``.control``. Supply power is taken from the measured supply, and
   values the control block needs are passed with ``.csparam``.

``pi`` in a parameter expression
   Under the ``hsa`` behaviour that the sign-off tool sets, ``pi`` is not defined in ``.param``
   expressions and the transformer failed to load. The constant is written out.

LO sources starting at one rail
   A pulse source sits at its first level at the operating point, so the coupling capacitors began charged
   to -0.4 V on one side and +0.4 V on the other. The self-bias took hundreds of nanoseconds to recover.
   In the first whole `signoff run` the two buffer inputs sat 0.25 V apart, the powerdown bench read held
   levels 140 to 290 mV off at the four corners, and the chain bench's drain efficiency at ss_cold fell to
   25 % from the duty error. Each LO source now has a start source in series that cancels the first level
   at the operating point, so the capacitors start at the LO's mean.

Sequencer edge lost in the wake bench
   With wake_seq in Icarus through ngspice's ivlng shim, SW_EN never rose in 2 of about 20 wake bench runs
   (both at ss_hot and 1.98 V, one in a whole `signoff run`, one in `signoff sim`), each time while
   several simulations ran at once. The same deck rerun alone passed, and its record had a different
   number of time points, so the co-simulation was not repeatable. The shim runs VVP in a second thread
   handed over through condition variables, and the fault inside it was not isolated. The wake bench now
   runs the same RTL verilated (vlnggen), whose shim runs in the simulator's own thread.

Latch written with a non-blocking assignment
   Verilator stops on a non-blocking assignment inside the behavioural clock gate's always_latch, which
   Icarus had accepted. The latch model uses a blocking assignment. Synthesis takes the kit's clock-gate
   cell in its place and is unchanged.

Sweep gain set against the whole drive
   The first equation sweep of make x2-sweep set one side's drain capacitance against the drive power of
   both sides, which halved the gain of equation 2.58. The drive power is now split between the sides; the
   recorded sweep was made after the fix.
