Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that was kept.
Each figure is from a schematic simulation unless the entry says it comes from the extracted core. Each entry names its run: a block's own scratch bench (the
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

Resistor segments a head too long
   Each extra segment of a res_high_po adds a contact head, about 221 ohm at w = 1.41 um. Five 3.4 um
   segments of the beta multiplier's resistor would have read 16 % high and set the bias current about
   27 % low (bias_gen scratch bench). The segments are shortened for their heads, which keeps the total
   within 0.4 % at tt, ss_cold and ff_hot.

Start-up slowed by the drawn wiring
   About 85 to 160 fF of wiring on each of pgate, ngate, degen and pbias took the settling after the fast
   ramp from 69 to 124 ns at ss_cold and from 35 to 63 ns at tt (startup bench, bias_gen extracted).
   Wider trunk spacing made it worse (131 ns). It stays inside the 1000 ns row, and VCAS settles before
   SW_EN in the wake bench, so the layout was kept.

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

Self-bias loop gain lost at ss_cold with 8.1 kohm
   With the feedback resistor cut from 40 kohm to 8.1 kohm for a 10 ns self-bias, the lo_loop bench at
   ss_cold stopped with the loop gain below unity at 10 kHz (schematic). The loop gain is about the
   inverter's gm times the feedback resistor, and at ss_cold the inverter sits in weak inversion, so it fell
   with the resistor (10.8 dB at 40 kohm, 5.0 dB at 20 kohm, below 0 dB at 12 kohm in scratch runs). The
   inverter is three times wider (96 and 24 um), which gives 6.6 dB and 115 deg at ss_cold with 8.1 kohm.

Stacked replica off by 100 mV at ss_cold
   After the feedback resistor was cut, the running level no longer sat a sixth of the way towards the
   replica's, and the powerdown bench read the held input 34 to 90 mV above the running level (tt, ss_cold,
   ss_hot, ff_hot, schematic). The stacks of minimum devices read about 100 mV higher at ss_cold than at
   tt against the running level. A scaled copy of the buffer as replica read +66 mV at ss_cold and a
   divider that copies the VDDD drop left triode at ss_cold (DC scratch decks). The replica is now a long,
   weak pfet behind a small thick-oxide header, against the long nfet pair, for 0.22 uA at ff_hot.

Held level 50 mV under the running level at tt
   With the wider buffer header and footer and the replica pfet at l = 3.8 um, the powerdown bench read the
   held input 50.0 mV under its running level at tt (-32.6 mV at ff_hot, -25.2 mV at ss_cold, -18.2 mV at
   ss_hot, extracted core). The replica pfet is 2.4 um long, which gives -27.5 to +8.0 mV (sign-off run).

Buffer header left at its old width
   With the inverter widened three times but its own header and footer not, the header drop doubled (tt
   34 to 65 mV, ss_hot 48 to 95 mV) and the running level at ss_hot still moved 6.3 mV in the last window
   of the powerdown bench, which then gave no figure. Header and footer are twice as wide now.

Running reference of 30 ns not settled
   In the powerdown bench at ss_cold the buffer input still moved 18.6 mV per 24-cycle window at the end of
   the 30 ns running reference, because VDDD drops once the switches run. The reference runs 45 ns and the
   measurement fails when the level moves more than 5 mV in its last window.

Duty cycle of 54 % at ss_cold
   In a lo_buffer scratch transient at ss_cold, with a pfet to nfet ratio of 3 the trip point sat below
   VDDD/2. The ratio is 4.

Switches missed cycles at ss, -40 C, 1.62 V and low passives
   At this crossing of the specification's ranges, which no locked corner covers, the chain bench failed:
   the switch gates stopped for 6 to 8 cycles at a time, and the drive duty swung between 0 and 90 % with
   a period of about 7 ns (extracted core, first run of bin/crossed-corners). The schematic core was
   stable there. The buffer sat on VDDD behind its own header, so each current step of the core moved the
   buffer's rail while its input level followed only through the 10 ns self-bias, and the driver chain
   turned the small duty change into a large one. With the buffer alone on an ideal 1.50 V the chain was
   stable; with the gate driver alone on it, it was not.

   Doubling the VDDD decoupling, a secondary capacitor that undoes the low MIM corner, the buffer's
   feedback resistor and coupling capacitor at their high values, and NAND pull-downs 1.5 times wider all
   still oscillated (scratch copies, chain at that crossing). A first driver stage at the buffer's 4:1
   ratio was stable but left the switch gates high for the whole cycle at ss_cold. The buffer's header
   now takes VDD (35 um, 116 to 271 mV of drop over the corners and supplies in review runs of the
   buffer alone), and the crossing reads 10.67 dBm (bin/crossed-corners, extracted core). The change also
   raised the chain at ss_hot from 10.74 to 11.22 dBm and its gate duty from 45.4 to 48.2 % (sign-off
   runs before and after, extracted core). The crossing is a row of signoff/crossed.toml.

Held level off by 55 mV at ff_hot with the header on VDD
   The header's drop grows with the buffer's current, to 271 mV at ff_hot against 160 mV at tt, so the
   rail no longer sits where it did on VDDD at ff_hot (1.71 V against about 1.80 V, chain with the rail
   probed on a scratch copy of the deck), and the powerdown bench held the input 55.6 mV above its
   running level there (-26.7 mV at tt). A replica header of 4 um gave +40.5 and -32.2 mV, and one of
   5 um +34.5 and -34.4 mV (ss_cold -7.9 mV, ss_hot +7.8 mV). These are signoff sim runs of the powerdown
   bench, extracted core. The replica header is 5 um long.

Buffer outputs kicked to 2.18 V by the header
   With the header on VDD and driven from the fast enable receiver, the wake bench at ss_cold and 1.98 V
   read 2.18 V on the buffer nfet's drain two nanoseconds after DRV_EN (signoff sim, extracted core). The rails float in power-down,
   and the header stepped them up before the footers held the inverter sources. A weak pull-down on the
   header gate alone gave 2.14 V, because the header still conducted with or before the footers. The
   header gates now have their own receiver, whose weak pull-down waits for the footer gate.

Held level past 50 mV at crossings
   The replica draws under 1 uA and cannot follow the buffer header's drop, which comes from the
   buffer's own current. At ff, -40 C, 1.98 V with low passives the powerdown bench held the input
   61.3 mV below its running level, at fs, -40 C, 1.62 V with high passives 54.1 mV below it, and at
   fs, 85 C, 1.98 V 55.8 mV above it (bin/crossed-corners). A buffer-alone deck with its
   driver load, which agrees with the powerdown bench within 1 mV, read -62 to -88 mV at ff, -40 C and
   -71 to -73 mV at sf, -40 C with the buffer still on VDDD, and -52.5 mV at fs, -40 C, 1.62 V with the
   header on VDD. At the locked corners from 1.62 to 1.98 V it reads -38.1 to +34.9 mV, and ten mismatch
   seeds spread it by 4.4 to 5.1 mV (buffer-alone runs of the review). The held level only sets how long
   the input takes to re-settle at wake-up, about 30 ns while VDDD charges (same runs). With the driver's
   slicer AC coupled, the buffer's output carries the coupling MIM instead of the first stage's gates, and
   the crossings read 34.4, 48.3 and 23.1 mV (powerdown bench of signoff/crossed.toml, every block
   extracted), inside 50 mV, the one at fs, 85 C and 1.98 V with 1.7 mV to spare.

Held LO input off after drawing
   The drawn buffer's output carries about 50 fF more than the schematic, most of it the pfet's own
   strips to rail_p, and its header dropped about 88 mV more at tt, so the running input fell 24 to 70 mV
   over the corners and the held level missed by 78 mV at ss_hot (powerdown bench, lo_buffer
   extracted). The replica pfet went from 2.4 to 6 um, and after the header change below to 2.7 um, which
   holds -22.4 to +20.6 mV over the four corners.

Switch gates stopped at ss with the buffer drawn
   At ss the buffer's pfet is weak (1.2 mA from 96 um at 1.15 V of gate drive at ss_cold), the 35 um
   header left its rail 230 to 375 mV under VDD and 0.8 pF let the rail sag about 115 mV in each half
   cycle. The drawn output then slewed as a triangle from 0 to 1.18 V, above the first driver stage's trip
   point for only about 100 ps, and the chain's switch gates never rose at ss_cold or ss_hot (chain bench,
   every block extracted). A 100 um header gave full edges but lifted the running level to 0.70 V, above
   the first stage's trip point, so the gates stayed low. A 50 um header, 1.8 pF across the rails and a
   12/6 um first stage give 12.16 dBm at ss_cold and 11.78 dBm at ss_hot. With a 6/2 um first stage the
   gate duty read 66 % and with 6/3 um 0 % at ss_cold (scratch deck of the extracted buffer and driver
   into the core's input load), so the first stage was made wide enough that one device size no longer
   decides the duty.

Switches missing cycles again at ss, -40 C, 1.62 V and low passives
   With the buffer and the driver drawn, the buffer input at this crossing swings 0.68 V peak to peak
   against 0.79 V at ss_cold, because the low resistor corner lowers the termination and so the LO at the
   pins, and the low capacitor corner lowers the coupling MIM. The buffer's output is then a triangle from
   0.11 to 1.18 V, the first driver stage never reaches VDDD, and the switch gates rise in 9 of 20
   cycles, so the chain gives no output power there (chain bench of signoff/crossed.toml, every block
   extracted). Eleven changes were each run once at this crossing on scratch copies, with the number of
   gate rises in 20 cycles: the buffer header at 60 and 70 um (6 and 12), 2.8 pF across the buffer rails
   (9), the buffer inverter at 120/30 and 144/36 um (0 and 0), a 1.57 pF coupling MIM (11), the first
   stage's pfet at 10, 14 and 16 um (0, 0 and 0), 14 um with an 80/20 um buffer inverter (11), and 14 um
   with a 60 um header (13). Every move loses cycles in one direction or the other, because a driver that
   stops switching draws less from VDDD, which then rises and moves each stage's trip point further. The
   fix was the AC-coupled, self-biased slicer of low-threshold devices below, which gives 11.53 dBm at
   49.2 % here (chain bench of signoff/crossed.toml, every block extracted).

Gate driver and output core
---------------------------

First driver stage too slow for its own wiring
   The drawn driver adds about 11 fF to stage1 and 17 fF to stage2. At ss_cold the 4/2 um first stage
   reached only 1.23 V of 1.57 V, and the output swung 0.47 V (driver bench, gate_driver extracted). At 6/3
   um the extracted driver's duty matches the schematic's within 1.5 points at every corner. 8/4 um pushed
   the chain's gate duty to 54.8 % at tt, and 6/4 um lost the chain at ss_cold.

nfet_01v8 stress over 1.94 V at 1.98 V (open)
   The design target of 1.94 V for the largest nfet_01v8 pair is missed. During the burst VDDD sits at
   1.865 V at ss_cold and 1.98 V, and every driver stage kicks 100 to 110 mV above it through its
   gate-drain capacitance. Three attempts on the macro with every block extracted (wake bench at 1.98 V,
   scratch copies of the deck, an unchanged copy reproducing `signoff sim`) gave at ss_cold and tt:
   every driver pfet 20 % narrower, 1.9670 and 1.9469 V; a 10/4 um first stage with 16 and 30 um pfets
   after it, 1.9681 and 1.9458 V; the 50 um buffer header with a 12/6 um first stage, 1.9675 and 1.9408 V.
   The last is kept (1.9674 V at ss_cold, the worst device gate_driver's xn3_p), inside the
   specification's 1.98 V. Each change only moved which stage was worst, and the buffer's own nfet reads
   1.926 V with the 50 um header and 1.963 V with 70 um. Reaching 1.94 V needs VDDD about 30 mV lower at
   ss_cold and 1.98 V, a change to the run header that trades against VDDD at 1.62 V.

Drain never near zero at turn-on after the load retune
   Tuning L_P, the secondary capacitor and L_CT to the Class-E/F2 load of X2 = 0.6 alone (8.9 nH, 1.14 pF,
   0.75 nH) reproduced the review's 13.52 dBm and 40.1 % at tt and 10.52 dBm and 32.1 % at ss_hot in chain
   runs to 100 ns (schematic), and the drain still sat at 1.45 V when the switch turned on. VCAS was raised
   to about 50 mV under VDD (bias_gen), which gave 41.1 % at tt and 34.7 % at ss_hot, and X2 = 0.5 was
   picked from the retuned sweep.

Load tuned for a larger drain capacitance
   Tuning the load for 1.15 and 1.3 times the small-signal drain capacitance lowered efficiency to 37.4 %
   and 32.2 % at tt and raised the drain at turn-on to 2.19 V (chain, tt and ss_hot, schematic). The load is
   tuned for the small-signal value.

Switch of 400 um
   At ss_cold the switch gates stopped swinging fully on alternate cycles, the duty cycle reached 67 % and
   the drift row failed with 0.057 dB at 60 ns (chain, schematic). The switches stay at 300 um. This run
   also gave the lowest switch-stage loss at tt, 18.4 mW for both sides.

Switch-stage loss over 10 mW at tt
   The plan asked for under 10 mW in the switch stage at tt. Three attempts on the schematic (VCAS raised,
   the 400 um switch, the cascode at 1000 um with a small drain MIM at X2 = 0.6) and the X2 = 0.5 retune
   gave 19.6 mW for both sides at best with the kept switch (13.2 mW in the cascodes, 5.7 mW in the
   switches, chain at tt on a scratch copy with current probes). The drain is still at 1.6 V at turn-on at
   tt. On the extracted core the stage loses 13.1 mW at tt and the drain sits at 2.15 V at turn-on
   (sign-off run and a scratch copy with probes in series with the drains). This target stays unmet.

Switch gates stuck high at ss_cold after extraction
   With the drawn core extracted, the chain at ss_cold read 12.0 dBm and 18 % efficiency: the NAND output
   reached only 1.02 V of a 1.47 V VDDD, and the switch gates swung between 0.89 and 1.55 V, so the
   switches never turned off. The layout adds 141 fF to each switch gate and 61 fF to each NAND output.
   Larger NAND pfets, a larger driver chain and pfets 3.5 times the nfets each moved the failure to an
   earlier stage, which then skipped cycles (chain at ss_cold, extracted). The cause was the 155 mV that the
   700 um run header dropped at 1.62 V and ss_cold. The run header is 1200 um, which puts VDDD at about
   1.48 V there, with the driver's second stage twice and its third stage 1.6 times as wide. The run
   headers tried on the way were 1400 um (VDDD 1.51 V) and 2800 um (1.56 V), which met ss_cold but not the
   stress row at 1.98 V.

VDDD overshoot when the run header turned on
   In the wake bench at ss_cold and 1.98 V, VDDD was still charging through the idle header when SW_EN rose,
   and the run header then lifted it to 1.93 V within 6 ns, 50 mV over its steady level. The LO buffer
   outputs and the NAND outputs reached 2.015 V. The run header's pull-down is four times weaker, so it
   turns on over about 10 ns and VDDD rises from below. The worst pair is then 1.966 V (extracted core).

Duty cycle of 62 % at ss_cold
   The duty cycle at the switch gates was 62.6 % at ss_cold with 51 % at tt (chain, schematic). A
   stronger last-stage nfet was kept. A larger NAND with a larger third driver stage, and larger NAND and
   second-stage pfets, each cost the ss_cold gate edges. The wider run header brought ss_cold to 47.7 %
   (chain, extracted), but the LO buffer's wider header and footer moved ss_hot to 45.4 % and ff_hot to
   45.7 %, outside 50 +/- 3 %. With the buffer's header later moved to VDD the four corners read 48.2,
   49.9, 48.2 and 47.7 % (sign-off run, extracted), inside the target; the 1.62 V crossings still read
   43.6 to 44.3 % (doc/crossed_corners.rst).

Output power under 11 dBm at ss_hot
   The target before drawing was 11 dBm at every corner. The X2 = 0.5 retune gave 11.15 dBm at ss_hot on
   the schematic. On the extracted core a 2800 um run header gave 11.93 dBm but 2.046 V on the first
   driver stage at 1.98 V, and a 1400 um run header with the slow turn-on gave 11.38 dBm but left the LO
   buffer's running level unsettled at ss_hot, so the powerdown bench gave no figure. The kept circuit gives
   10.74 dBm at ss_hot in the chain and 10.70 dBm after wake-up (sign-off run, extracted), which meets the
   specification's 10 dBm but not the 11 dBm target. With the buffer's header later moved to VDD it reads
   11.22 dBm in the chain and 11.20 dBm after wake-up (sign-off run, extracted), and the target is met.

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

Self-biased slicer without gain at ss_cold
   A slicer fed through a 12 by 12 um MIM, self-biased by about 5 kohm of res_high_po, with a 12/6 um
   standard-threshold inverter and 1/0.5 um cross-coupled inverters, stopped the switch-gate load with the
   LO 3 dB under nominal at ss_cold (driver bench, gate_driver schematic, lo_buffer extracted). At ss,
   -40 C and a VDDD of about 1.46 V a standard inverter biased at its trip point is close to weak
   inversion. Loaded by an equal stage it has a gain of 0.27 at 2.44 GHz (AC scratch deck), so each stage
   passed the buffer's 0.9 V triangle on without gain, and its distortion moved the mean by about 0.16 V
   from stage to stage until a later stage stopped switching. The slicer now uses the low-threshold
   devices (pfet_01v8_lvt at 0.35 um, nfet_01v8_lvt), which give a gain of 2.0 in the same deck. The
   stress probes count nfet_01v8_lvt with the nfet_01v8.

Wider slicers, longer chains and more AC-coupled stages
   With standard-threshold devices the following were each run at ss_cold with the LO 3 dB under nominal
   (driver bench, gate_driver schematic) and all lost the switch-gate pulses: a 20 kohm feedback with a
   10 um MIM, a 24/12 um slicer, five stages with a taper of 2, a second AC-coupled self-biased stage, all
   three stages AC coupled, and a 24/10 um slicer into a 16/6 um AC-coupled stage. In the chain at the
   same corner and level four of them raised the switch gates in 11, 0, 7 and 14 of 20 cycles (scratch
   copies, gate_driver schematic). The driver bench first ran for 12 ns and read the level before the
   AC-coupled stages had settled, so it now runs for 20 ns.

Strong cross-coupling latched one side
   Cross-coupled inverters of 6/2.4 um on the slicer outputs, and 12/4.8 um on the second stage, held
   the P and N slicers at unequal means (0.81 and 0.53 V), and the second stage stayed low (driver bench,
   ss_cold, LO 3 dB under nominal, schematic). The forcing stays at 1/0.5 um.

Low-threshold slicer tripping above the second stage
   The low-threshold slicer trips about 90 mV higher than a standard inverter at 1.46 V, so a standard
   20/8 um second stage read its output as high for too long, and the chain's switch-gate duty was 64.1 %
   at ss_cold with the LO 3 dB under nominal (13.32 dBm). A 12/9 um slicer gave 54.5 %. A standard 28/8 um
   second stage gave 49.6 % there, but 45.7 % at tt, 44.1 % at ff_hot and 36.4 % at ss_hot with 8.95 dBm,
   because the two thresholds move apart with process and temperature. The second stage now uses the
   slicer's devices and ratio (24/12 um), which gave 50.7, 53.3, 51.2 and 48.9 % at tt, ss_cold, ss_hot and
   ff_hot, and the third stage's pfet went from 40 to 36 um, which brought ss_cold to 50.4 % and ff_hot to
   48.0 %. All are chain runs on scratch copies with gate_driver as a schematic.

Slicer outputs shorted to VDDD in the first drawing of the slicer
   The cross-coupled pair sits on the centre line beside the slicers, and its metal 2 bars crossed the
   trunks at the same heights as the columns' metal 2 bars, so the extraction merged slice_p and slice_n
   into VDDD (make extract, gate_driver). The pair's bars now rise to metal 4 beside it and cross the
   trunks there.

Feedback resistors left open in the first drawing of the slicer
   The resistors lie inside the trunks, and their bars stopped at the trunks' near edges, short of the
   via rows, so each head came out as a net of its own (make extract, gate_driver). The bars now run to
   the far edge of their trunk.

Switch-gate duty moved at the slow corners by the drawn slicer
   With gate_driver extracted, the chain's switch-gate duty reads 43.8 % at ss_cold and 42.8 % at ss_hot
   against 50.4 and 48.4 % with its schematic, and the output power 10.57 and 10.16 dBm against 11.94 and
   11.17 dBm. At tt and ff_hot the duty moves by less than half a point (chain bench of
   signoff/burstamp.toml, every block extracted). At ss, -40 C, 1.62 V and low passives the chain gives
   3.90 dBm at 29.7 % (chain bench of signoff/crossed.toml). Scratch copies at ss_cold, each the schematic
   with one group of the extracted capacitors, gave 47.1 % with the 21 fF from each slicer output to the
   rails, 49.1 % with the 2.5 fF from each slicer output to its own input, 47.7 % with the IN, OUT and
   slice_in nets and 50.6 % with stage2. About 13 fF of the slicer output's rail capacitance lies in the
   column's devices and their bars, and trunks 1.4 um further apart took only 0.8 fF off the coupling to
   the slicer input (Magic on scratch layouts), so the slicer needs sizing margin for its wiring rather
   than another drawing.
   The slicer is now 18/9 um behind a 15 by 15 um MIM, so its gain no longer hangs on its own wiring,
   which gave 11.91 dBm at 50.4 % at ss_cold and 11.94 dBm at 51.6 % at the crossing, but 57.0 % at
   ss_cold with the LO 3 dB under nominal. A 24/12 um slicer gave 52.3 % at ss_cold and 53.8 % at the
   crossing, and a 32/16 um second stage behind it no better. The output stage's pfet at 32 and 30 um
   brought the low-LO duty to 50.7 and 46.9 % but the nominal one at ss_cold to 45.9 and 43.1 %, so it
   stays at 34 um, between the two (chain bench, gate_driver extracted, each variant drawn and extracted
   on a scratch copy).

Rest state without the LO
-------------------------

Switches on with the LO at DC
   With DRV_EN and SW_EN high and the LO at DC, both driver outputs sat at VDDD, so both switch gates did
   too and VDDPA drew 124.9 mA at tt (nolo bench, lo_offset = 0.01, tt, schematic core as committed
   before the detector). The last stage's enable is now also held low by an LO-activity detector, which
   gives 0.46 nA at tt and 34 nA at ff_hot on the extracted core.

Thick-oxide pull-downs dead at ss_cold
   The detector's first cut coupled each driver output into a node held at VSS by a resistor. The edges
   swung those nodes by about 0.9 V, which left the thick-oxide pull-downs under threshold at ss_cold,
   and en_d never rose (pa_core scratch bench with ideal drive, ss_cold). The edge nodes now sit on a
   diode-connected thick-oxide nfet, so each pull-down idles at a small fixed fraction of the charge
   current and any edge turns it on.

Edge bias pulled by the last edge
   The first biased cut left the bias node with only gate capacitance, so the coupling MIMs moved it by a
   few hundred millivolts on the last unpaired edge, and it took several nanoseconds to recover (pa_core
   scratch bench, ss_cold). A 5 by 5 um MIM holds it.

Slow charge of the idle node
   With a 2 um long charge pfet and a 4 by 4 um MIM on the idle node (quiet), en_d fell 14.3 ns after
   the LO stopped at ss_cold and 7.1 ns at tt (pa_core scratch bench). The charge pfet and its mirror on
   the bias branch were shortened to 1 um and the MIM cut to 2 by 2 um, which gave 1.5 to 5.3 ns from the
   stop to both gates low over the four corners in the same bench.

Late driver edges released the detector
   After the LO stopped at ss_cold and 1.98 V, the self-biased buffer drifted through its trip point and
   the driver switched again 5 to 8 ns later. Each such edge released the detector for a few
   nanoseconds, so the gates were last high 8.0 ns after the stop (lo_stop bench, ss_cold, schematic
   core). Pull-downs of 0.42 um rejected one isolated pulse on each side (scratch bench), but in the
   macro they left quiet at 0.44 V while the LO ran at ff_hot, close to the first inverter's trip point,
   and slowed the stop, so the 1 um pull-downs were kept with the faster idle node below.

Idle node slowed by its wiring
   The first drawn core ran quiet up both sides of the centre column to a MIM at its top, 63 fF of
   wiring, and the gates were last high 10.8 ns after the stop at ss_cold and 1.98 V (lo_stop bench,
   extracted core). The devices on quiet now stand lowest in the centre column, its MIM is gone and the
   charge pfet is 0.84 um wide, which gives 5.0 ns at ss_cold and 4.8 ns at ff_hot (same bench,
   extracted). The late driver edge at ss_cold then pulls quiet down only to 0.85 V and does not release
   the last stage.

nfet_01v8 pair over 1.98 V at fs, -40 C, 1.98 V and high passives (open)
   With the detector's faster bias the wake bench reads 1.9795 V at fs, -40 C, 1.98 V with typical
   passives and 1.9834 V with high resistors and capacitors (make crossed-corners, every block extracted),
   on the driver's second-stage nfet, which kicks about 0.1 V over VDDD while VDDD sits 0.1 to 0.15 V under
   VDD. The row stands open until the regulated driver rail sets VDDD from the bias generator.

Detector released late at wake, VDDD overshot
   With the first drawn detector the wake bench at ss_cold and 1.98 V read 2.037 V on the second driver
   stage's nfet (every block extracted, the same conditions as the crossing ss_cold_high_supply). The edge
   bias charged through its 0.42/1 um pfet into a 5 by 5 um MIM for about 18 ns after VDDD rose, so the
   detector released the last stage only 18 ns after SW_EN, while the run header, already on, lifted the
   unloaded VDDD to 1.933 V and the stage's kick of about 0.10 V came on top. The bias pfet is now
   0.84/1 um and its MIM 3 by 3 um, which releases the last stage earlier and gave 1.966 V (same bench,
   scratch copy). Doubling the idle node's charge pfet with it kept 2.033 V, and a bias pfet of
   1.68/1 um with a 3.36/1 um charge pfet never released the last stage (lo_stop bench, ss_cold). The
   stop now takes 7.6 ns at ss_cold and 1.98 V against 6.5 ns before, inside the 10 ns row.

nfet_01v8 pair over 1.98 V with the LO stopped (open)
   With the LO stopped and the last stage gated, the driver load vanishes and VDDD rises to within a few
   millivolts of VDD. The first driver edges on the LO's return, and the bench's own start, then kick
   gate_driver's xn3_p to 2.088 V at ss_cold and 2.051 V at ff_hot, both at 1.98 V (lo_stop bench,
   extracted core). The row waits for the regulated driver rail, which holds VDDD in its window when the
   load stops.

Supply and decoupling
---------------------

Undamped VDD decoupling rang
   40 pF of MIM straight on VDD kept the die's VDD within 9 mV of the board supply at 1.98 V, but it rang
   with the package's 0.5 nH for about eight cycles at 1.1 GHz after each burst edge, because nothing
   loads VDD in power-down (scratch chain deck with the enables dropped and raised, tt). 60 pF all behind
   3 ohm raised the carrier ripple instead. 20 pF direct and 40 pF behind about 3 ohm settle after one
   overshoot, 7.6 to 9.3 mV above the board supply in the wake bench at 1.98 V.

Run-header turn-on slowed by its gate wiring
   The drawn pa_supply put about 240 fF of wiring on run_off, which slowed the deliberately weak turn-on
   of the run header and lengthened the wake at ss_hot from 124.2 to 133.2 ns (wake bench, pa_supply
   extracted, parasitics removed one net at a time). The pull-down devices went from 2 to 2.4 um, which
   restores 124.2 ns with the stress at 1.98 V unchanged at tt, ss_cold and ff_hot.

VDDPA rings more once VDD is held
   With the VDD decoupling the burst starts more abruptly, and VDDPA's rise above the board supply at tt
   and 1.98 V went from 94.8 to 135.7 mV (wake bench). The cascode stress and the settling are unchanged.
   VDDPA's decoupling sets X2 and was not changed. Its rise is printed by the wake bench.

Layout
------

Gate bars of the small devices floating
   The gate bars of the small devices ran only to the end of their drain and source bars, so their gates
   floated and LVS reported a pa_core input short of one gate. Each bar now runs over its own extent.

Centre-line bars drawn towards the axis
   The bars of the devices on the centre line were drawn towards the axis instead of out to the trunks,
   which left via2 with no met2 below it (928 via2.4a and 32 met3.4 errors in Magic's full rules). They run
   out to the trunks.

Contact arrays rounded cut by cut
   Rounding each cut of an array to the 5 nm grid on its own gave 0.165 um spacings (licon.2, mcon.2). The
   array origin is rounded once.

Poly end caps cut short
   Moving the poly bus to 0.075 um from the diffusion also shortened the free top ends of the small devices
   (155 poly.8 errors). The end caps are drawn in full.

Met4 VSS strap shorting the outer bars
   The met4 bars of the outer column crossed the full-width met4 VSS strap, so en_d and last_in merged with
   VSS in LVS. The strap is 3 um wide there and widens to 8 um only under the switches.

Met3 landing pads under the minimum area
   0.6 by 0.34 um met3 pads failed the met3 area rule. They are 0.75 um.

Resistor length under Magic's minimum
   Magic books 0.08 um at each end of a res_high_po body to its heads, so a body shorter than 0.51 um
   fails its width rule. The 100 ohm termination (w = 5.73 um, l = 0.5 um) is now two halves in parallel,
   w = 5.73 um and l = 2.31 um, laid across the centre line so that both pins see the same heads.

Resistor heads too narrow for via1
   A w = 0.35 um head has a 0.25 um metal 1 pad, too narrow for a via1 and its enclosure. A 0.6 um landing
   is drawn over it.

Hold resistor's last head floating
   The landing of the last hold segment was placed at the feedback resistor's head height and missed its
   own head, which extraction showed as an open. It now uses the segment's own head.

via4 over a MIM's via3 field
   Magic refused a via4 stacked over the via3 field of a MIM ("MiM cap contact width < 0.32um"), because
   the via4 splits its contact areas. The metal 5 spines of pa_supply land their via4 on a strip of top
   plate beyond the capacitor units.

Dense MIM vias slowed the checks
   The kit module's MIM puts via3 at 0.4 um pitch, about 400,000 cuts in pa_supply and 110 s of DRC. The
   decoupling tiles use 1.6 um pitch, with the same extraction and 26 to 38 s of DRC.

bias_gen units left open
   The links to the trunks were keyed by height, so a right-column link on metal 4 replaced the via2 of a
   left-column link at the same height on the same trunk, and LVS found units open. Each link now carries
   its side.

Junction booked twice on a shorted dummy
   On a dummy finger whose drain and source share a net, Magic books the whole net's junction on its
   source, 144 um2 on mid_p. Merged into the cascode it doubled the middle node's junction to 283.5 um2. The
   merge drops the dummy's source junction, which leaves 139.5 um2 against 144 um2 drawn.

Drain strap capacitance
   The first layout put 257 fF on each drain, most of it between neighbouring drain and source strips of
   the cascode and a 72 um met5 strap over a tall column. Two rows of finger slots, a 24 um strap above the
   MIM and three drain and three source bars per cascode brought it to 190 fF at 90 fingers (213 fF at
   100 fingers, extracted).

Single-finger thin devices without a gate contact
   The kit module puts the gate contact across the fingers' poly bus, which is only 0.15 um wide on a
   single-finger 0.15 um device, so the detector's small inverters could not be drawn. They have two
   fingers.

MIM plate jumper under the capacitor
   The via2 row that joins the edge MIM's bottom plate to its IN jumper was placed under the capm layer
   (12 capm.8 errors). The plate reaches 1.5 um below the capm and the jumper lands there.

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

Chain bench read before steady state
   The first circuit's chain bench read 10.87 dBm at ss_hot over the 20 cycles ending at 60 ns, where the
   same deck run to 200 ns read 10.47 dBm, because the LO self-bias settled with 40 kohm and 1.25 pF
   (50 ns). With 8.1 kohm the bench prints the change between its last two 20-cycle windows, and on the
   extracted core a run to 200 ns at ss_hot read 10.713 dBm against 10.739 dBm from the bench's 60 ns,
   with 0.013 dB between the windows (signoff sim on a scratch copy of the bench).

Idle current depends on the time step
   In scratch powerdown decks at ff_hot the clock cycle ending at 56.25 ns read 1.711 uA with 2 ps steps,
   1.763 uA with 5 ps, 1.799 uA with 10 ps, 1.729 uA with 20 ps and 1.573 uA with 40 ps (gear), and 1.617
   and 1.513 uA with the trapezoidal method at 10 and 20 ps. The spread is charge error from the LO and
   clock edges. Gear with a 20 ps limit is kept, 1.1 % from the 2 ps reading.

Power-down current read from sampled supply currents
   The step dependence above was most of the reading. The mean of the sampled board current kept the
   LO's tens of microamps of displacement current through the buffer's pins and the package as a DC error
   of up to a microampere, which changed with the step. On the same cells it read 0.30 uA at ff_hot and
   -0.59 uA at ss_cold, where the charge integrated in the simulation reads 0.84 and 0.39 uA (powerdown
   bench). The bench now integrates each supply's and each block's charge in the simulation, the blocks
   add up to the supply exactly, and halving the step moves the reading by under 0.5 %.

Sweep points that miss a row recorded as failed
   signoff exits 1 when a row is missed, and make x2-sweep took that as a failed simulation. Points that
   only miss a row of the specification are recorded with the rows they miss.

Core bench rails set for the old headers
   The core bench's VDDD source and header resistance were taken from the macro with the 700 um run
   header. After the run header grew to 1200 um they were scaled by width and checked at tt, where the core
   bench's VDDD sits at 1.671 V against the chain's 1.664 V (extracted core).

Stale probe list after the pa_supply split
   The wake post failed on a node of pa_supply because build/gen/wake_probes.inc predated the split.
   make remakes it from every cell file.

Core bench driven at 50 % duty
   The core bench drove IN_P and IN_N at 50 % duty, and the gated last stage stretched that to 68 % at
   both switch gates, so the gates overlapped for a third of the period. The core bench then read 14.45
   dBm at tt and 13.53 dBm at ss_cold (signoff sim, extracted core) where the chain read 13.88 and 11.54
   (sign-off run before the change). With the chain's own recorded
   drive in place of the pulse sources the core matched the chain within 0.03 dB at tt and ss_cold. The
   bench now drives both sides high for 42 % of the period, which matches the chain's gate duty at tt
   (13.885 dBm and 48.3 % against 13.899 dBm and 48.3 %).

Held level of a millivolt read as a missing prefix
   At ss, -40 C, 1.62 V with low passives the powerdown bench held the buffer input 0.65 mV from its
   running level, and signoff took the figure for one printed without its unit's prefix and gave the row
   no value (bin/crossed-corners). The reading is right, so the powerdown bench lists lo_hold_error_mv
   under as_printed in both configurations that run it.

Model lag on VDDD started at DRV_EN
   A first model multiplied in a VDDD lag started at DRV_EN, which misread the tail of the wake envelope
   and put the model 0.19 dB from the chain at ss_cold (model bench, extracted core). The lag was removed;
   the sag and run-header lags after SW_EN follow the tail, and the bench reads 0.081 dB there.

Model file's own values not a fit
   The model bench passes every fitted value on its own .model line, so no row read the values written in
   model/burstamp.va, and they were still those of the first sketch (amp0 = 1.5 V, amp1 = 0.8 V/V, a
   switch delay of 8 ns). Instantiated with them, EN raised at 1.8 V, the model settled at 13.522 dBm
   against the chain's 14.037 dBm, 0.515 dB under (model bench at tt, `signoff sim`, every drawn block
   extracted). The bench now also runs the model with no values passed (row model_defaults, at tt), and
   the file holds the bench's fit at tt to four significant digits, with which that row is met (the
   datasheet gives its figure).

Model stalls under trapezoidal integration
   With ngspice's default trapezoidal rule the model's time step collapses once the carrier is up, because
   the steps ring on the stiff time stamps. With the values written in model/burstamp.va at 1.8 V, EN
   high from 20 to 220 ns, a 0.1 ns print step and no .spiceinit, the model alone reached 120 ns after
   8.2 s (4.6 s under the hsa behaviour) and had not reached 240 ns after 60 s, where Gear finished 300 ns
   in 0.14 s (scratch runs of the compiled model). With a 1 ns print step both rules finished. The
   project's model decks set Gear, and the README and the datasheet tell a user's deck to do the same.

CI over its CPU budget (open)
   A clean-clone ``.ci/run`` of the revision that added the LO input-range, nolo and lo_stop rows, with
   nothing else running on 8 cores, took 2071 s of wall time and 12011 CPU seconds (user and system of its
   children), against 7000 budgeted. Read from the run folders' times, the spec check of
   signoff/burstamp.toml spent about 2900 s in eight wake runs, 1900 s in twenty chain runs, 1800 s in the
   four model runs and 1650 s in four powerdown runs, and signoff/crossed.toml 1130 s in its three
   powerdown runs and 1130 s in its three wake runs. The rows added in that revision (eight chain runs for
   the LO input range, nolo, lo_stop and three wake runs at the cold crossings) take about 2400 s of it.
   The next revision adds one model run of under a second, and the README (Run time) gives its CI time.
   The wake and powerdown runs take about three times the run times from which the CPU budget of
   "Burstamp architecture" (Budgets, Revision 4) was written, so the budget misses on the existing benches
   too. No run was moved to a make target yet.

CI over its 15 minutes (open)
   With the package in every whole-macro bench, every block extracted and eight clock cycles in the
   powerdown bench, clean-clone `.ci/run` runs took 1300 and 1661 s on 8 cores against the 15 minutes planned
   (583 s in the CI of the previous landing). In the sign-off run the chain took 54 to 118 s a run, the
   wake 253 to 290 s and the powerdown 279 to 537 s, against 24 to 44, 125 to 137 and 65 to 92 s before.
   A wake run at tt and 1.98 V took 258 s with the package and 228 s without it, both with only pa_core
   extracted (`signoff sim`, one run each on a shared machine). The rest of the growth, between the
   extracted blocks' extra nodes and the powerdown bench's longer record, was not measured apart, and no
   bench was changed for its run time.
