Design review
=============

The plan was reviewed before any circuit was drawn, against the requirements and the plan alone. Concrete
cases were worked through it by hand and with short numerical checks, and the plan was then revised. No
requirement was eased. A second reading of the revised plan raised four more cases
(R1 to R4), which were checked against the first transistor-level build.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - F1
     - Finite inverter gain damps the resonator, 1/Q = (4 + R2/Rin)/A. At A = 30 the Q is 7 to 10 and
       SQNR at -6 dBFS drops to 42 to 45 dB. Intrinsic gain near 20 at L = 0.13 um also caps A.
     - serious
     - Inverter current from IREF, longer channels, a fixed rppd RQ across R1 that cancels the nominal damping,
       A of at least 50 at tt and \|Q\| of at least 50 everywhere.
     - trim bench prints Q at every code and the gain at 40 MHz, at every corner
   * - F2
     - A self-biased inverter starves at slow_cold. The diode-connected inverter drops from 27 uA at tt to
       2.2 uA at ss, -40 C, 1.08 V, so gm falls 5 to 15 times.
     - serious
     - One stacked pair mirror-biased from IREF, the other setting the common mode; gain budget stated at
       slow_hot.
     - trim (gain at every corner), resonator_cm, startup and cm_loop at every corner
   * - F3
     - Mid-rail switches at slow_cold. A 10 um/0.13 um nMOS at VDD/2 is 5.9 kohm (620 ohm at tt). A
       transmission gate with low enough loss would be 150 um wide and its off-capacitance would collapse the
       trim span.
     - serious
     - Trim unit of two series capacitors with an nMOS switch between them and the middle nodes near ground;
       input and RT switches sized to 5% of their resistor at slow_cold.
     - trim at slow_cold (Q at code 15, trim_step), loop at slow_cold
   * - F4
     - In test mode RT = 10 R1 alone oscillates only for A above about 43, and a noiseless symmetric bench has
       no differential seed, so COUNT collapses and the search runs to an end code.
     - serious
     - RT sized against the net damping at the lowest-gain corner. TEST asserted with the loop running, after
       at least 32 clocks. The counter waits 64 clocks before counting.
     - testmode at every corner prints COUNT
   * - F5
     - The first power table implied Iu near 36 uA and R2 near 670 ohm, where A = 30 needs 126 mS per
       inverter and 4.7 mW for the resonator alone.
     - serious
     - Impedance level fixed at Iu = 5 uA, R2 = 4.8 kohm, Rin = 20 kohm, C1 = 1.66 pF; resonator 2.6 mW.
     - loop at tt prints power_mw
   * - F6
     - SQNR was quoted with 4 Dq as full scale, while the DAC full scale is 7 Iu, which is 3.5 Dq. Ideal SQNR
       at -6 dBFS is 54.1 dB, not 55.3 dB.
     - moderate
     - Full scale is 7 Iu everywhere. k between 0.6 and 0.7 is set with the model.
     - spectrum tests on synthetic tones; the model rows once the model is built
   * - F7
     - The trim window is narrow. With steps taken against the lower frequency and the MOS off-capacitance
       not following the capacitor corner, Cu/C0 must lie in 0.0333 to 0.0348, and the trimmed centre at
       slow_hot can sit 2% low.
     - moderate
     - Window and step definition stated. trim_low and trim_high stay unmet at the RC corners, with the span
       analysis, after three recorded attempts.
     - trim at every corner
   * - F8
     - Simulation cost. 150 s per simulated us assumes about 100 points a clock, 120 offset runs need
       bisections of 30 s or less, a fault on the loop bench adds about 54 core-minutes, and a rectangular
       window on 800 samples reads SNDR about 6 dB low.
     - moderate
     - Whole-IP speed measured and recorded. Offset by bisection. Faults aimed at short benches. Hann window on
       coherent records.
     - CI wall time and bench run times in the README; loop at tt
   * - R1
     - The trim units' floating middle nodes rise with the supply to about VDD/2 and only junction leakage
       discharges them, so an on switch at slow_cold has little overdrive and Q at code 15 drops to about 21.
       AC runs start from a DC solution with those nodes at ground and hide it.
     - serious
     - Each middle node is pulled towards the inverted trim bit by a diode-connected nMOS and pMOS. The nodes
       now reach 165 mV at tt and 321 mV at slow_cold 3 us after the ramp, so the case is relieved but not
       closed. Q at code 15 after a ramp is still to be run.
     - startup bench prints trim_mid_mv at every corner; open item trim_middle_nodes
   * - R2
     - The stacked inverter has no headroom at slow_cold. With the gates at VDD/2 = 0.54 V a mirror-biased
       stack needs millimetres of width for 15 mS per device, and its mirror leaves saturation.
     - serious
     - The nMOS and pMOS gates are coupled to X through separate cap_cmim capacitors and biased apart, the nMOS
       gate from X through 20 kohm with a common-mode shift current, the pMOS gate from the IREF mirror.
       Each input device keeps 0.21 to 0.23 V of drain-source voltage at slow_cold against 0.11 V of
       saturation voltage.
     - trim bench prints the gain at every corner (43 at slow_cold); resonator_cm and cm_loop at every corner
   * - R3
     - The buffer's lag is inside the loop but counted nowhere, and it grows about ten times at slow_cold, so
       the model could pass with the real loop near instability.
     - serious
     - The loop_delay bench measures the buffer lag at 40 MHz with the flash as load and the clock edge to DAC
       current, and its sum is held to the 0.6 ns budget at every corner. The first build misses it (0.64 ns
       at tt), and the model must use the sum when it is built.
     - loop_delay row at every corner; open items loop_delay and model
   * - R4
     - The offset bench printed one comparator. The outer comparators see two of their four gates near cut-off
       and have about 1.4 times the middle one's offset, so the row could pass while they exceed 10 mV.
     - moderate
     - flash_offset now measures the outermost comparator (k = 6) about its +240 mV threshold, through the real
       buffers and ladder, and prints the middle one beside it.
     - offset row with 30 fixed seeds at every corner

Review of the first transistor build
------------------------------------

The first build was taken apart at tt by swapping one block at a time for an ideal one in scratch copies: the
resonator held the notch (57.6 dB with an ideal quantizer and DAC), the DAC alone filled the band (41.0 dB with
a linear resonator and an ideal quantizer) and the flash cost the rest (45.3 dB behind an ideal DAC). The
findings below are the ones that changed the design. The figures in the fix column are from block benches at tt
unless a corner is named. X1 and X2 come from the crossed corners, where each block's shortest bench ran once
outside CI.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - L1
     - The DAC switch drivers pulled down to VBC, which also sets VBP through the bias replica. Each switching
       cell dumped about 3.4 fC there, so every cell current followed the recent codes, and the DAC alone put
       -55 dBFS per bin in band.
     - serious
     - The drivers pull down to their own rail VDRV (a pMOS diode of ten switch units at about 47 uA, held by
       3 pF), VBP is held to VDD by a 5.4 pF MIM. The DAC alone reads -76.9 dBFS per bin at tt.
     - dac_error bench (row dac_error) driven by the recorded code stream tests/cases/loop_codes_tt.txt
   * - L2
     - The realised loop coefficient was about 0.39, not 0.6: running thresholds 61 to 110 mV apart, the
       A-to-OUT scale 0.81 R2 because of RQ, 4.6 uA per DAC cell.
     - serious
     - Flash centre taps at 3 kohm, DAC cells at 5.0 uA, buffer gain raised to 1.23 to make up the A-to-OUT
       scale. The loop bench measures each factor and prints k. The ladder mirror now holds its step at
       slow_hot, and gate-to-opposite-drain capacitors balance the kickback of each side, but the running
       thresholds still miss by 21 to 58 mV over the corners.
     - loop bench prints loop_k, the thresholds it saw, buffer_gain, scale_kohm and cell_ua; flash_thresholds
       at every corner
   * - L3
     - The SR latches hand their decision time to the DAC, 32 ps rms of edge spread at node A.
     - serious
     - Not fixed. The loop_delay bench now sweeps the overdrive from 2 to 80 mV of both signs with the
       resonator as load and prints the spread. A latch at L 0.25 with larger output inverters and SR
       pull-downs left it at 41 ps rms at tt and 120 at slow_cold (loop_delay, scratch runs).
     - loop_delay prints edge_spread_ps at every corner; open item edge_spread
   * - L4
     - The output common mode was set by an error amplifier against a VDD/4 divider, not by the self-biased
       pair with stacked devices that the specification names.
     - serious
     - One triode pMOS above the shared source node of both input pMOS and one triode nMOS below that of both
       input nMOS set the common mode from a 50 kohm sense of the outputs through IREF-derived level shifts.
       Both input pairs keep their mirror bias, and the mirror diodes sit on small copies of the triode devices.
     - resonator_cm, cm_loop and startup at every corner; planted fault cm_shift_crossed
   * - L5
     - The offset bench took the first clock edge after an operating point.
     - serious
     - Each bisection step holds its level for six clocks and takes the sixth decision, at the flash input
       through the buffer's output impedance, and the five steps run in one transient. With the neutralized
       latch at L 0.25 the running comparator shows a sigma of 8.1 to 9.3 mV over the corners (30 seeds,
       clean-clone CI run), so the offset row is met; it was 11.0 to 12.1 mV before.
     - flash_offset, 30 seeds at every corner; flash_thresholds prints the systematic error of all seven
   * - L6
     - The RT switch was 2.9 kohm at slow_cold.
     - moderate
     - One 40 um nMOS, 1.1 kohm at slow_cold. The pMOS half went, because its junction loaded node A.
     - trim bench test-mode columns; testmode at every corner
   * - L7
     - The DAC cell source sat at or below saturation.
     - moderate
     - Source 24 um/2 um, 66 to 112 mV above VDSAT at every corner with node A at VDD/2 - 0.15 V.
     - dac_mismatch (row dac_match) with 30 seeds at every corner
   * - L8
     - The buffers were unreferenced inverters.
     - moderate
     - Both stages AC-coupled and biased from mirrors of VBN: 252 to 397 uA per side over the corners.
     - loop_delay and loop power at every corner
   * - L9
     - Start-up was measured against its own final value.
     - moderate
     - Measured against VDD/2, with the final and the peak error printed.
     - startup at every corner
   * - L10
     - The middle nodes of newly closed trim units sat at 0.32 V 3 us after a code change at slow_cold.
     - moderate
     - A pulse after each rising trim bit pulls them to VSS (7 mV 3 us after a change from code 0 to 15 at
       slow_cold). At power-up they still sit at 150 to 323 mV, because the pulse needs a trim edge.
     - testmode changes the trim code from its complement before TEST; open item trim_middle_nodes
   * - L11
     - Measurement edges: no sign check on the CM loop, abs() in the trim step, 20 mV of overdrive only in
       loop_delay.
     - moderate
     - cm_loop fails a loop of the wrong sign, the trim step is signed and a reversed pair raises, loop_delay
       sweeps the overdrive with the resonator as load.
     - tests of trim_post; cm_loop and loop_delay at every corner
   * - L12
     - A new user's first runs failed.
     - moderate
     - make setup builds the venv; make typical and make testmode judge their run by what it printed and keep
       their results; a bad CODE or CORNER is refused before any run.
     - make targets run by hand; Makefile
   * - L13
     - CI took 52 minutes on 8 cores and the whole-IP transient was capped at 100 ps steps.
     - serious
     - Whole-IP runs with a 1 ns step ceiling, KLU and gear integration at reltol 1e-3, with 10 Gohm from
       every node to ground, which let a test-mode run past a singular ladder-resistor node. On the full
       800-sample record at tt this gave 50.51 dB against 50.56 dB with gear at reltol 1e-4 and a 100 ps
       ceiling (same build, scratch runs with signoff sim). Trapezoidal integration, tried first, gave 44.06 dB
       there with a spur at 39.4 MHz and stopped at the three other corners. The trim search sweeps fewer
       points, and the DAC error row is held at tt. The extracted resonator's fingers are merged, the trim
       bench alters its sources instead of resetting the netlist for each code, the edge counter runs in
       Icarus on the recorded MSB after the transient, and the offset search runs in one transient: CI took
       45 minutes on 8 cores and its runs summed to about 352 minutes (clean-clone run), so half the sum is
       still about 176 minutes against 100. On this build the tt record gives 46.52 dB at reltol 1e-3 and
       51.88 dB at reltol 5e-4 (scratch run), so the tolerance must be chosen again.
     - CI wall time and the summed simulation time in the README
   * - L14
     - The output tone sat about 3 dB above a -6 dBFS input.
     - moderate
     - Rin set from the trim bench's ratio of input path to DAC path at the centre with the NRZ hold, and set
       again for the drawn resonator, whose retuned RQ had lifted the tone to -4.93 dBFS: 113 um of rppd, about
       29 kohm. The loop now gives -5.95 dBFS at tt and -6.86 to -5.13 dBFS over the corners (loop bench,
       scratch runs with signoff sim).
     - trim prints tone_pred_dbfs; function_corners at every corner
   * - X1
     - Crossed corners (ss, 1.32 V, -40 C with slow passives; ff, 1.08 V, 85 C with fast passives; ss,
       1.08 V, -40 C with fast passives; ff, 1.32 V, -40 C with slow passives): at the last the flash
       seemed broken, four comparators reading the same threshold.
     - serious
     - The transient had stopped on the ladder mirror gate and the bench printed stale measurements. The
       mirror gates are decoupled, and flash_thresholds prints nothing after a stop.
     - make crossed (benches/crossed.toml), once by hand on this build
   * - X2
     - Running thresholds at the crossed corners.
     - moderate
     - Not fixed: 31 to 44 mV off at all four crossings, 18 to 33 mV of it kickback. CM, phase margin,
       start-up, loop delay and DAC current hold at all four.
     - rows thresholds and thresholds_kickback of benches/crossed.toml

Review of the drawn build
-------------------------

The drawn build (resonator extracted, every other block on its schematic) was read block by block, run from a
clean clone as CI runs it, and set against an independent loop model with the build's measured loop
coefficient, \|Q\| at the trimmed code, loop delay and a decision-time law fitted to the DAC edge spread. M8 to M10
came from a second reading of the revised plan. The project's own model (model/) now carries these cases. Its
parameters come from the model bench's block runs at each corner and sample, and the figures quoted here name
their run.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - M1
     - SNDR at the slow corners falls 4 to 6 dB under 50 dB: DAC edges that follow each comparator's decision
       time (120 ps rms at slow_cold), a low loop coefficient and a low \|Q\| add up.
     - serious
     - Not fixed yet. The model measures it: see the sndr row in the README. The repair (DAC drivers latched on a
       fixed delay of the clock, k and \|Q\| over corners) is the next piece of work.
     - model rows sndr, dr and im3 at every corner; loop prints SNDR at every corner on full records (make
       corners)
   * - M2
     - The loop coefficient was quoted as 0.87 at tt and 0.52 at the slow corners.
     - serious
     - The 0.87 came from an A-to-OUT scale of 4.83 kohm that the trim bench read from a peak narrower than its
       20 kHz step (\|Q\| near 3400 at code 6). The model bench fits the admittance of the whole sweep and gives
       3.46 kohm, so k is 0.57 at tt and 0.48 to 0.49 at the slow corners (model bench). k is derived from the
       measured parts and not set. The k row comes with its repair.
     - model bench prints loop_k and its parts at every corner; loop prints loop_k
   * - M3
     - An inverter gain of 50 cannot be had at this impedance level and power, so \|Q\| at the trimmed code
       stays near 20 to 100 at the slow corners.
     - moderate
     - Not fixed. The model carries the fitted Q at the trimmed code of each corner, so its cost shows in the
       sndr row.
     - trim prints gain and Q per code; the model bench prints q at the trimmed code
   * - M4
     - The whole-IP SNDR moved with the solver tolerance: 46.5, 51.9 and 53.3 dB at tt for reltol 1e-3, 5e-4
       and 1e-4.
     - serious
     - The full tt record was run at reltol 1e-4 and 5e-5 (make converged). The model is compared with the
       converged records at tt and slow_cold (make compare). CI keeps reltol 1e-3 for function_typical, whose
       SNDR the README states as a lower bound.
     - make converged, make compare; README, Results
   * - M5
     - CI did not fit a 2-core machine (about 352 core-minutes of simulation).
     - serious
     - The loop away from tt runs 32 + 128 clocks for its tone level, the tester's search runs on AC, and the
       model bench is one set of short decks a run. The summed time of a clean-clone run is in the README.
     - README, Simulation speed and CI time
   * - M6
     - The loop printed no SNDR at slow_hot, where 40.2 MHz lies outside the band around the trimmed centre.
     - moderate
     - Away from tt the tone takes the bin of the 800-sample record nearest 0.2 MHz above the trimmed centre
       whose index shares no factor with 800, since a tone at 40.8 MHz (51/200 of fs) locked the noiseless
       transistor loop into a 200-sample orbit.
     - tests of loop.tone_frequency; make corners and make compare print SNDR at every corner
   * - M7
     - trim_low and trim_high cannot be met at the RC corners, and the three attempts were recorded only in the
       pending list.
     - moderate
     - Three attempt records in doc/attempts, each with its range at every corner and its run, and the span
       analysis.
     - signoff prints trim_low and trim_high as unmet and out of reach
   * - M8
     - The 200 core-minute CI budget cannot close on the benches as they were.
     - serious
     - Per-bench budget in the plan. The model bench replaces no deck yet, because its stimuli differ from those
       of flash_thresholds and loop_delay.
     - README, Simulation speed and CI time
   * - M9
     - A DAC driver that samples on the edge of a delayed clock holds the previous bit for a whole period when a
       decision comes late.
     - serious
     - To be built with the latched drivers: a level-sensitive latch, transparent while the delayed clock is
       high.
     - loop_delay at slow_cold with 0.5 mV of overdrive, with the latched drivers
   * - M10
     - No single choice of Iu, buffer gain or ladder current puts k within 0.7 to 0.85 at every corner, because
       the spread was 1.67:1.
     - serious
     - With the fitted A-to-OUT scale the spread is 0.57 to 0.48, about 1.2:1 (model bench at tt, slow_hot and
       slow_cold), so the premise moves. k must still rise at every corner.
     - model bench prints loop_k at every corner
   * - M11
     - Weak tones are lost: the loop idles in codes 3 and 4, and a tone under about -45 dBFS changes no
       decision.
     - serious
     - Shaped pseudo-random dither at the flash input.
     - model dr at every corner; make weaktone
