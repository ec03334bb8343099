# Design failures

Each entry is a failure seen in simulation, with its cause and the fix that went in. The first build's entries come first in each section, then those of the rebuild that followed its review.

## Resonator

- **CM loop phase margin near 45 degrees.** The 4.5 pF nMOS coupling capacitor and a 40 kohm shift resistor put a pole near 750 kHz, inside the CM loop's bandwidth. The shift resistor was lowered to 20 kohm and the dominant-pole capacitor was set to about 0.87 pF, which gave 54.7 degrees at tt (cm_loop bench). That loop and its error amplifier were later replaced by the self-biasing devices.
- **Input pMOS current 20% off its mirror ratio.** The pMOS diode sat at another source-drain voltage and finger width than the input pMOS. The diode was cascoded to the input device's drain voltage and drawn with the same 10 um finger width.
- **Node A at 13 fF against a 10 fF budget.** The 1 um wide RQ and RT resistors carried most of it. Both were narrowed to 0.5 um and RQ was retuned.

- **Input current cut by the self-biasing devices.** With the triode devices above and below the shared source nodes, the mirror diodes saw the full rail while the input pairs saw the triode drop, so the inputs carried well under their mirror ratio. Each diode now sits on a small, always-on copy of its triode device.
- **Start-up peak of 37.6 mV at fast_cold.** The nMOS gates settled through 20 kohm and the pMOS gates through 100 kohm, so for a while only one side of each inverter was biased. The nMOS gate-bias resistor was raised to match the pMOS time constant, which cut the peak to 11.1 mV (startup bench).
- **Damping over-cancelled with the AC-coupled buffers.** RQ was set against the first buffers' input. The new buffers load the outputs with 36 fF and their own phase, and at tt the resonator's Q is now +510 to +1800 at codes 0 to 2 and negative from code 3 (trim bench). The loop still runs, but RQ must be set again against the final buffer. Not fixed yet.

- **Trim range 30.5 to 43.4 MHz and |Q| of 21.5 on the first drawn resonator.** The drawn wiring put 347 fF on X, 138 fF on node A and 23 fF on each trim middle node. Each unit's switch and diodes now sit under its own plates, each column of plates is strapped on TopMetal2, and trunks keep 3 um from each other and stay out from under other nets' plates, which cut X to about 315 fF, A to about 107 fF and the middle nodes to 18.8 fF. The unit plates were made 6.69 um times 2^bit plus 0.91 um, because the small extracted units came out up to 13% weaker than binary, and RQ was retuned to balance the damping of codes 0 and 15. The range at tt is back to 31.90 to 48.10 MHz with steps of at most 3.44%, but the smallest |Q| is 39.5 at tt and 20.2 at slow_hot (trim bench on the extracted resonator). The middle-node capacitance sets most of the loss, so the wiring is not finished.
- **Benches lost their nets on the extracted resonator.** LVS cannot tell the two C1 units of a bit apart, so their middle nodes came out unnamed and startup failed on a missing vector, and cm_loop opened the sense link by its device name, which extraction renumbers. The middle nodes are labelled in the layout, and cm_loop puts its probe across the link instead of opening it, which gives the same loop gain because the probe's source carries the link's current.
- **Output tone 1.1 dB above the input on the extracted resonator.** With the retuned RQ, a -6 dBFS input gave -4.91 dBFS at tt and -4.09 dBFS at fast_cold (loop bench on the extracted resonator). Rin was set against the schematic's ratio of input path to DAC path and must be set again. Not fixed yet.
- **Shorter middle nodes did not raise Q.** Trim switches turned so that both middle nodes leave towards the plates cut the average middle node from 18.8 to 15.6 fF, and the smallest |Q| went from 39.5 to 37.4 at tt after the banks were retuned (trim bench, branch not merged). The damping falls by 0.052 from code 0 to code 15, and RQ cancels only its constant part. Scratch AC runs that removed groups of wiring capacitors left a slope of 0.043 without the middle nodes' capacitance to ground and 0.029 with no wiring at all, so most of it is not wiring.

## Flash

- **Outer comparator offset sigma 14.3 mV against 10 mV, middle one 7.4 mV.** REF3 was held by a small replica inverter that shares nothing with the buffers, and the difference between the two common modes had a sigma near 10 mV. The outer comparators, with two of their four gates near cut-off, turn that difference into offset. The replica was removed, REF3 now follows the input midpoint through 20 kohm from each input, the ladder mirrors were made about four times larger, and the input devices grew to 3 um2. The outer sigma fell to 8.1 mV at tt (30 samples, flash_offset).
- **Offset search ended on its bound.** The outer search ran from 0.18 to 0.28 V, and at slow_cold kickback moves the outer threshold near 335 mV, so every sample reported the bound and the first slow_cold figures were not measurements. The range is now 0.12 to 0.48 V.
- **Comparator memory of 16 mV.** An SR latch driven straight from the StrongARM outputs loaded them by a charge that depended on the held state. Isolating inverters and an nMOS-set latch removed it.
- **Outer thresholds too far out at tt.** In a ramp through the buffers at tt with the final flash (a scratch run), k = 2 to 4 switch within 20 mV of their nominal thresholds, but k = 5 switches near 195 mV against 160 mV and k = 6 has not switched at 276 mV against 240 mV. The outer code bins are about 1.4 times wide, which fits the loop's codes piling up on 1 and 6 and its folded third harmonic. The input and reference pairs of an outer comparator sit at different gate voltages and so have different transconductance. Not fixed yet.
- **Threshold collapse from kickback.** Without tap capacitors every evaluation pulled the taps down 300 mV. 60 fF per tap balances the sag of taps and inputs at tt, but the thresholds still grow at slow_cold, where the buffer is weak. This stays open.

- **Running thresholds 100 mV apart after the centre-tap change.** In the whole loop at tt with the first flash and the new resonator, the thresholds sat at -202, -92, 4, 95 and 202 mV (loop bench), so the loop coefficient was 0.38. Centre taps of 3 kohm brought the steps to 76 mV at tt (flash_thresholds).
- **Offset sigma of about 20 mV in the running state.** Holding the input for six clocks through the buffer's output impedance, the outer comparator's threshold has a sigma near 20 mV at tt and one of 30 seeds ends beyond the search window (flash_offset). The first-edge figure of the first build did not see the kickback that moves each threshold. The ladder and centre-tap changes brought it to 11.0 to 12.1 mV over the corners, and with the gate-to-opposite-drain neutralization and the latch at L 0.25 it is 8.6 to 9.8 mV (flash_offset, 30 seeds, clean-clone CI run).

- **Four comparators on one threshold at fast_slow_rc.** The crossed corner at ff, 1.32 V, -40 C with slow passives showed comparators 3 to 6 at 4.9 mV. The transient had stopped with a time step too small on the ladder's sink line, and a failed measurement kept its old value, so the bench printed stale numbers. The ladder mirror gates now carry 0.3 pF, and flash_thresholds prints nothing after a stopped transient.
- **Ladder step 10% short at slow_hot.** The ladder sink's cascode needs about 0.3 V of drain and the old ladder diode left it 0.19 V. The pMOS mirror at W/L 8 leaves it room, and the step now follows rppd at every corner (80.4 mV at tt, 86.5 at slow_hot, flash_thresholds).
- **Gate isolation cost 70 ps of loop delay.** 1.8 kohm in series with each comparator gate cut the tt threshold error to 12.7 mV, but the gate RC and slower integration added about 70 ps at tt and at both slow corners, so it was taken out again.
- **A faster comparator spread the thresholds.** Input pairs at L 0.315 with the same gate area, a 16u tail and 1 kohm centre taps took the loop delay to 0.379, 0.597, 0.604 and 0.199 ns and the offset sigma at tt to 7.88 mV, but the comparator now decides inside the kickback transient, and the largest running threshold error grew to 66.9, 60.6 and 66.5 mV at slow_hot, slow_cold and fast_cold (10.9 mV at tt). With it the whole loop at tt stopped at 1.29 us with a time step too small at the IREF pin. It was not merged (flash_thresholds, loop_delay and loop benches, scratch runs on a branch).

- **A lighter flash for the offset search read the wrong threshold.** Comparator 6 with its ladder and taps alone ran 4.6 times faster but read its threshold 30 mV low at tt, because the kickback of the other six comparators sets its running state. Keeping the other six up to their latches read it 23.1 mV low at slow_cold (6 seeds paired with the whole flash), and keeping only their input stages read 5.9 mV high at tt. The offset bench keeps the whole flash (scratch runs of reduced decks).
- **Thresholds moved when the search ran in one transient.** Changing the levels by alter within one transient moved every running threshold by 7 to 31 mV in flash_thresholds, and the same change moved loop_delay's mean delay from 0.451 to 0.428 ns. The buffers are AC-coupled with a time constant near 80 ns, so each step carried the history of the one before. Both benches keep a transient per step (scratch runs at tt).

## DAC and bias

- **Ladder current 14% high and DAC sinks 14% low.** Plain long-channel nMOS mirrors still moved strongly with drain voltage at L = 2 um. Every nMOS mirror was cascoded from one resistor-biased reference stack, and the DAC holds a local copy of that stack for its sinks.
- **34 fF at node A.** A separate pMOS cascode with full-swing switches drove the switch into triode, so node A saw the cascode node. The conducting switch was made the cascode, with its gate pulled down to VBC rather than to VSS, and VBC was decoupled inside the DAC.
- **255 ps from D to DAC current at tt.** The NAND pull-downs that end on VBC had too little drive. They were widened to 2 um, which gave 135 ps at tt and 151 ps at slow_cold.

- **DAC error of -55 dBFS per bin from the bias lines.** The switch drivers pulled down to VBC, so every switching cell kicked VBC and VBP. The drivers now have their own rail, VBP is held by 5.4 pF, and the DAC alone reads -76.9 dBFS per bin at tt (dac_error).
- **Node A at 11 to 13 fF from the DAC alone.** The conducting cells' source drains reach node A through the short switches, about 1.3 fF each. Not fixed yet.

## Whole IP

- **Every whole-IP run took twice its time.** The decks had a .tran card and a run command in their control block, and ngspice in batch mode ran the transient again after the control block. The analysis now runs from the control block alone.
- **Output tone about 3 dB above the input level** (loop bench, -3.0 dBFS at tt for -6 dBFS in). An AC run of the resonator with its loads at code 6 and tt needs 80.8 uA of differential DAC current per volt of differential input at the centre, against sqrt(2)/Rin = 70.7 uA/V for the ideal network, because RQ across R1 changes the high-pass branch. With the 0.9 dB of the NRZ hold this predicts -4.0 dBFS, and the loop shows about 1 dB more. Not fixed yet. Raising Rin by about 1.35 times against the stated full scale is the likely fix, with its noise cost checked.
- **Time step too small at the IREF pin.** With the new resonator and DAC together, the whole-IP transient stopped at 1.22 us, at a rising clock edge, with gear and with trapezoidal integration alike, and one flash offset sample stopped the same way. IREF is also the gate of every nMOS cascode, and the ladder sink's cascode carried the comparators' kickback into it at high impedance. A 0.6 pF MIM on IREF inside the bias block fixed both.
- **Loop coefficient 0.38.** With the thresholds 100 mV apart, the A-to-OUT scale at 0.80 R2 and a buffer gain of 0.97, the loop ran far below k = 0.6 and gave 38.6 dB (loop bench, tt). The buffer's first-stage load was cut to 0.6 of its driver for a gain of 1.23, and the loop now runs at k = 0.62.
- **SNDR 42.4 to 42.8 dB at tt with the rebuilt blocks.** The tone lands at -6.0 dBFS, but the bin at 39.4 MHz, where the third harmonic of 40.2 MHz folds, sits at -52.9 dBFS and costs about 3 dB. The tone's envelope is steady over the record, so no slow settling explains it. A scratch estimate from the loop's own bit edges puts the comparators' decision-time spread at -74.6 dBFS in that bin, and the DAC alone put -68 dBFS there with the first build's codes. Most of it came from the trapezoidal integration of the whole-IP deck, and with gear the bin sits at -63.4 dBFS (below).
- **SNDR 42.4 dB at tt against 44 dB.** The in-band noise is only 5 to 10 dB below the noise outside the band, and the third harmonic of the tone folds into the band at 39.4 MHz. The 0.64 ns loop delay, the threshold growth from kickback and the inverter's swing of 0.3 V per side were the suspects. With gear integration the same build gives 50.5 dB (below).

- **Time step too small at the IREF pin again, at three corners.** With trapezoidal integration, the loop at slow_hot, slow_cold and fast_cold stopped at 3.28, 4.14 and 1.06 us (clean-clone CI run). The fast_cold stop falls exactly on a rising clock edge, and it came back with rshunt off and with ten Newton iterations raised to forty (scratch runs to 1.3 us; a run without KLU was stopped before it reached that time). Gear integration, a damped trapezoidal rule (xmu 0.4) and a tighter trtol each ran through it, so the ringing of the trapezoidal rule at the clock edge is the likely cause, and the node named in the message is only where Newton gave up. The whole-IP decks now use gear, which costs about a quarter more time per simulated microsecond (fast_cold, scratch runs). With gear the loop ran to the end at all four corners (scratch runs with `signoff sim`).
- **A spur at 39.4 MHz that was the integrator's.** The same tt record with gear instead of trapezoidal integration gave 50.5 dB against 44.1 dB, and the bin at 39.4 MHz, which had been taken for the folded third harmonic of the tone, fell from -54.6 to -63.4 dBFS (loop bench at tt, same build and trim code). The trapezoidal rule does not damp the ringing that each DAC and clock edge starts, and that error folded into the band.
- **Time step too small on the extracted resonator at slow_cold.** With gear integration the loop on the extracted resonator stopped at 4.35 us at slow_cold, again reported at the IREF pin, while tt, slow_hot and fast_cold ran through (scratch runs with the previous flash). In CI it stopped at 1.50 us, exactly on a rising clock edge. The same deck cut to 1.7 us stopped there again with a Newton limit of 100, and ran through without KLU or with 10 pF at the bench's IREF pin (scratch runs), so the solver and the impedance at the IREF node both play a part. With each transistor's fingers merged into one device (215 transistors against 577, the same circuit with a smaller matrix) the full loop and test-mode runs at slow_cold ran through with KLU (scratch runs with `signoff sim`), so the solver stayed as it was. Why the larger matrix stopped is still not known. A clock from a smooth tanh source with the same 50 ps edges, which sets no breakpoints, stops the same deck at tt within 13 to 101 ns, always as the step crosses a rising clock edge: with gear or trapezoidal integration, with or without KLU, at reltol 1e-4, with 10 pF at the pin, with an ideal resistor for R_REF, and on the unmerged netlist too. With IREF held by a voltage source the trouble moves to the clock node (scratch runs of the loop deck cut to 1.2 us). A sine clock stops it as well (at 153 ns). It stops with ideal resistors for every rppd and ideal capacitors for every MIM, and without the DAC, but runs through with the flash taken out and the codes held (scratch runs), so it lies in the flash as it switches at the clock edge, not in the IREF pin. One comparator alone on a sine clock, with a 40 mV input through 300 ohm, stops the same way within 9 ns, and with the pulse clock it runs through 1.2 us. It needs the latch nMOS together with the tail and input pairs (without the latch pMOS it still stops, without the latch nMOS or without the input stage it runs), and it moves or goes away when the latch nMOS change fingers or length (ng=1 or L 0.13 ran through, 2u ng=1 stopped at 1.0 us). All of these are scratch runs at tt. The breakpoints of the pulse clock hide it most of the time. Not fixed yet.
- **Tone 1 dB high after the resonator was drawn.** RQ was retuned against the extracted wiring after Rin had been set, which lowered the damping that Rin sees, and a -6 dBFS input gave -4.93 dBFS at tt and -4.11 dBFS at fast_cold (clean-clone CI run). Rin was set again from the trim bench's tone prediction on the extracted resonator, 113 um of rppd against 99 um, and the loop now gives -5.95 dBFS at tt and -6.99 dBFS at slow_cold (loop bench, scratch runs).
- **SNDR at tt moved 5 dB with the simulator's tolerance.** After Rin was set again and the fingers merged, the loop at tt gave 46.52 dB at reltol 1e-3 (CI) against 51.71 dB before, with the bins below the tone about 10 dB higher. The same build at reltol 5e-4 gives 51.88 dB with the same tone level (-5.95 dBFS), and a larger trtol at reltol 1e-3 gives 47.15 dB (scratch runs with signoff sim). So the drop was the integration error at reltol 1e-3, not the new Rin. On an earlier build, reltol 1e-3 had given 50.51 dB against 50.56 dB at reltol 1e-4, which is why it was chosen. At reltol 2e-3 the loop stops with a time step too small. At reltol 1e-4 the same record gives 53.29 dB, so even 5e-4 is 1.4 dB short. Not fixed yet: the whole-IP tolerance must be chosen again.

- **An SNDR of 81 dB at slow_cold.** With the tone 0.2 MHz above the trimmed centre at 40.8 MHz, the full loop record at slow_cold (reltol 5e-4, default solver) gave 81.18 dB, because its codes repeated every 200 samples with 19 exceptions in 800: 40.8 MHz is 51/200 of fs, and a transistor loop without noise locks to such a tone, so the quantization error fell on lines 0.8 MHz apart and left the other in-band bins empty. The tone now takes the nearest bin whose index shares no factor with the 800 samples (scratch run with signoff sim).
- **reltol 1e-4 stopped at slow_cold.** The full loop record at slow_cold, run at reltol 1e-4 with KLU for the comparison with the model, stopped at 1.376 us, on a rising clock edge, with a time step too small at the IREF pin. This is the stop recorded above under the extracted resonator at slow_cold, but unlike that stop the run without KLU stopped at the same instant (scratch runs with make converged's settings). At tt, reltol 5e-4, 1e-4 and 5e-5 gave 51.88, 53.29 and 52.10 dB, within the scatter of one 800-sample record, so the converged records are run at reltol 5e-4, which runs through at slow_cold (a scratch run of the previous session's tone at 40.2 MHz gave 44.01 dB there). With the tone moved to 40.6 MHz the reltol 5e-4 record stopped as well, at 1.38 us with KLU and at 1.28 us without it (scratch runs), so no converged slow_cold record of this round exists. Not fixed.

## Test mode and edge counter

- **COUNT of 66 where the oscillation gave about 128 edges.** The ngspice bridge into the counter had two thresholds, so a clock edge that spanned two time steps passed through an unknown state, and Icarus took each 1-x-0 fall as two falling edges. The counter ran at twice the clock rate and closed its window after 128 clocks. The bridge now has a single threshold at VDD/2, and a standalone check with a synchronous 40 MHz MSB counts 128.
- **An inverted clock inside the d_cosim wrapper lost events** (119 counted against 134 for the same input through a plain wrapper). The counter now samples on the falling clock edge itself and the wrapper passes every port straight through.
- **The model's test-mode frequency 2.4% high.** The AC resonance of the resonator in test mode at code 6 and tt lies at 41.28 MHz, while the whole IP's COUNT of 129 gives 40.31 MHz (scratch runs). The AC run is small-signal, and the oscillation swings about 1.4 V peak to peak differentially, where the inverters' gain and with it the damping and the centre move. The model now scales every AC resonance by the ratio of a large-signal oscillation run of the resonator with its loads to its AC resonance at code 8 (0.9763 at slow_cold, tester run), and the oscillation run alone gives 40.40 MHz at code 6 and tt.

## Model

- **Weak tones lost in an idle pattern.** At small inputs the loop settles into codes 3, 4, 3, 4 at fs/2, with the flash input swinging about the middle threshold by the response to half a DAC step. A tone whose own swing at the flash input stays inside that margin changes no decision, and the resonator's damping and the tone's distance from f0 bound that swing. On transistors at slow_hot a -40 dBFS tone 0.46 MHz above the trimmed centre came out at -53.0 dBFS with an SNDR of -2.1 dB (make weaktone, scratch run). The dynamic range had been extrapolated 1:1 from the levels above the dead zone, so the figure showed 54 to 57 dB. Ended where SNDR first falls to 0 dB going down the sweep, it gave 46.5, 41.7, 39.6 and 59.8 dB at tt, slow_hot, slow_cold and fast_cold (model bench at tt, the model on the other corners' parameters of this round). A higher Q alone does not close it, because a tone off f0 meets a finite resonator gain. The fix is a pseudo-random dither at the flash input (Dither, below).

- **A loop coefficient from an unresolved peak.** The trim bench gives the A-to-OUT scale as its peak transimpedance over |Q|, and at code 6 and tt, where |Q| is near 3400, the peak is narrower than the 20 kHz sweep step, so the scale came out at 4.83 kohm and the loop's k at 0.86. A fit of the admittance over the sweep gives 3.46 kohm, as the trim bench gives at every other code (3.40 to 3.53 kohm), and k = 0.57 (model bench). The model takes the fitted scale. The loop bench still prints the trim bench's, which is listed as open.
- **Threshold searches ran off with mismatch.** In the model bench's one-transient threshold search, the AC-coupled buffers pulled the mean of the flash input to their own offset, and with a mismatch sample's offset every search moved one way and ran out of its window (tt, sample 1). A balance clock after each round now holds the mean level of a step at zero, each search keeps its bracket at the flash input, and a search steps out by a fixed width until it has decisions on both sides, which a comparator near 300 mV at slow_cold needed.

## Dither

- **Injection into the first stage's load gate.** Capacitors into GL1, the only gate where a rising tap raises the buffer output, also load MID through the load's coupling capacitor. They added 2.4 degrees of lag at 40 MHz (about 170 ps at tt), and a tap step first swung the flash input four to five times the wrong way and was still 5% short at the next decision at slow_cold (scratch runs of the first cut). The capacitors go into GL2, the second stage's load gate, which follows OUT, so a step settles to 0.55% at slow_cold and costs 15 ps. The price is the sign, since a high tap now lowers QP - QN, and the model takes the signed weights.
- **Injection into the second stage's input gates.** GN2 and GP2 invert like GL2, but the capacitors load MID through the input coupling capacitors, which gave 2.2 degrees of lag and 4.8% less gain (AC scratch runs). Not used.
- **A 50 mV dither cost fast_cold its top levels.** With the first cut's capacitors the dither was 50 mV with all taps alike at tt but 58 mV at fast_cold (1.32 V against a running threshold step near 55 mV), so more than 1% of the samples at -7 dBFS sat beyond the outer thresholds, and the dynamic range there fell from 59.8 to 51.8 dB. slow_hot gave 52.2 dB with it (model bench at the four corners, scratch runs). In the model, with the measured weights scaled by 0.8, slow_hot gave 52.8 to 53.9 dB over six noise seeds (53.3 dB on average) and fast_cold 55.0 dB or more, while 0.85 cost fast_cold about 1.2 dB and 0.6 cost slow_hot about 1 dB. The coupling capacitors were cut to four fifths of their area, which gave 40.6 mV at tt and 46.6 mV at fast_cold.
- **The weak-tone record stopped at a clock edge at slow_hot.** At ngspice's own Newton tolerances the -40 dBFS record stopped at 0.98 us with a time step too small at the IREF pin, with KLU or without, with 10 pF at the pin, and at 1.02 us at reltol 5e-4 and trtol 7. vntol 1e-5 with abstol 1e-10 ran through with the same codes up to the stop (scratch runs of the loop deck cut to 2 us). With the dither the short loop record at slow_cold stopped the same way at 0.29 us in a clean-clone CI run and ran through at those tolerances, but in the next CI run, with every whole-IP deck at them, the test-mode run at fast_cold stopped at 1.29 us. Scratch runs of the two stopped decks found no single setting for both: abstol 1e-10 alone or with vntol 3e-6 and gmin 1e-11 each stopped the test-mode deck, and ngspice's own tolerances stopped the loop deck, while vntol 1e-5 alone ran both and the loop and test-mode decks of the other corners through, but stopped the weak-tone record at slow_hot. The whole-IP decks now run at vntol 1e-5, and a deck that stops runs once more with abstol 1e-10 as well, which the bench's log says.
- **The loop bench stopped on a weak tone.** With only the middle comparator deciding both ways, the loop coefficient had no threshold step to divide by and the bench failed after the transient. It now prints that k was not measured and goes on to the power and tone figures.
