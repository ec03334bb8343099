# Design failures

Each entry is a failure seen in simulation while the first transistor-level build was designed, with its cause and the fix that went in.

## Resonator

- **CM loop phase margin near 45 degrees.** The 4.5 pF nMOS coupling capacitor and a 40 kohm shift resistor put a pole near 750 kHz, inside the CM loop's bandwidth. The shift resistor was lowered to 20 kohm and the dominant-pole capacitor was set to about 0.87 pF, which gave 54.7 degrees at tt (cm_loop bench).
- **Input pMOS current 20% off its mirror ratio.** The pMOS diode sat at another source-drain voltage and finger width than the input pMOS. The diode was cascoded to the input device's drain voltage and drawn with the same 10 um finger width.
- **Node A at 13 fF against a 10 fF budget.** The 1 um wide RQ and RT resistors carried most of it. Both were narrowed to 0.5 um and RQ was retuned.

## Flash

- **Outer comparator offset sigma 14.3 mV against 10 mV, middle one 7.4 mV.** REF3 was held by a small replica inverter that shares nothing with the buffers, and the difference between the two common modes had a sigma near 10 mV. The outer comparators, with two of their four gates near cut-off, turn that difference into offset. The replica was removed, REF3 now follows the input midpoint through 20 kohm from each input, the ladder mirrors were made about four times larger, and the input devices grew to 3 um2. The outer sigma fell to 8.1 mV at tt (30 samples, flash_offset).
- **Offset search ended on its bound.** The outer search ran from 0.18 to 0.28 V, and at slow_cold kickback moves the outer threshold near 335 mV, so every sample reported the bound and the first slow_cold figures were not measurements. The range is now 0.12 to 0.48 V.
- **Comparator memory of 16 mV.** An SR latch driven straight from the StrongARM outputs loaded them by a charge that depended on the held state. Isolating inverters and an nMOS-set latch removed it.
- **Outer thresholds too far out at tt.** In a ramp through the buffers at tt with the final flash (a scratch run), k = 2 to 4 switch within 20 mV of their nominal thresholds, but k = 5 switches near 195 mV against 160 mV and k = 6 has not switched at 276 mV against 240 mV. The outer code bins are about 1.4 times wide, which fits the loop's codes piling up on 1 and 6 and its folded third harmonic. The input and reference pairs of an outer comparator sit at different gate voltages and so have different transconductance. Not fixed yet.
- **Threshold collapse from kickback.** Without tap capacitors every evaluation pulled the taps down 300 mV. 60 fF per tap balances the sag of taps and inputs at tt, but the thresholds still grow at slow_cold, where the buffer is weak. This stays open.

## DAC and bias

- **Ladder current 14% high and DAC sinks 14% low.** Plain long-channel nMOS mirrors still moved strongly with drain voltage at L = 2 um. Every nMOS mirror was cascoded from one resistor-biased reference stack, and the DAC holds a local copy of that stack for its sinks.
- **34 fF at node A.** A separate pMOS cascode with full-swing switches drove the switch into triode, so node A saw the cascode node. The conducting switch was made the cascode, with its gate pulled down to VBC rather than to VSS, and VBC was decoupled inside the DAC.
- **255 ps from D to DAC current at tt.** The NAND pull-downs that end on VBC had too little drive. They were widened to 2 um, which gave 135 ps at tt and 151 ps at slow_cold.

## Whole IP

- **Every whole-IP run took twice its time.** The decks had a .tran card and a run command in their control block, and ngspice in batch mode ran the transient again after the control block. The analysis now runs from the control block alone.
- **Output tone about 3 dB above the input level** (loop bench, -3.0 dBFS at tt for -6 dBFS in). An AC run of the resonator with its loads at code 6 and tt needs 80.8 uA of differential DAC current per volt of differential input at the centre, against sqrt(2)/Rin = 70.7 uA/V for the ideal network, because RQ across R1 changes the high-pass branch. With the 0.9 dB of the NRZ hold this predicts -4.0 dBFS, and the loop shows about 1 dB more. Not fixed yet. Raising Rin by about 1.35 times against the stated full scale is the likely fix, with its noise cost checked.
- **SNDR 42.4 dB at tt against 44 dB.** The in-band noise is only 5 to 10 dB below the noise outside the band, and the third harmonic of the tone folds into the band at 39.4 MHz. The 0.64 ns loop delay, the threshold growth from kickback and the inverter's swing of 0.3 V per side are the suspects. Not fixed yet.

## Test mode and edge counter

- **COUNT of 66 where the oscillation gave about 128 edges.** The ngspice bridge into the counter had two thresholds, so a clock edge that spanned two time steps passed through an unknown state, and Icarus took each 1-x-0 fall as two falling edges. The counter ran at twice the clock rate and closed its window after 128 clocks. The bridge now has a single threshold at VDD/2, and a standalone check with a synchronous 40 MHz MSB counts 128.
- **An inverted clock inside the d_cosim wrapper lost events** (119 counted against 134 for the same input through a plain wrapper). The counter now samples on the falling clock edge itself and the wrapper passes every port straight through.
