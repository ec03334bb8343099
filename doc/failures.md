# Design failures

Each entry is a failure seen in simulation while the first transistor-level build was designed, with its cause and the fix that went in.

## Resonator

- **CM loop phase margin near 45 degrees.** The 4.5 pF nMOS coupling capacitor and a 40 kohm shift resistor put a pole near 750 kHz, inside the CM loop's bandwidth. The shift resistor was lowered to 20 kohm and the dominant-pole capacitor was set to about 0.87 pF, which gave 54.7 degrees at tt (cm_loop bench).
- **Input pMOS current 20% off its mirror ratio.** The pMOS diode sat at another source-drain voltage and finger width than the input pMOS. The diode was cascoded to the input device's drain voltage and drawn with the same 10 um finger width.
- **Node A at 13 fF against a 10 fF budget.** The 1 um wide RQ and RT resistors carried most of it. Both were narrowed to 0.5 um and RQ was retuned.

## DAC and bias

- **Ladder current 14% high and DAC sinks 14% low.** Plain long-channel nMOS mirrors still moved strongly with drain voltage at L = 2 um. Every nMOS mirror was cascoded from one resistor-biased reference stack, and the DAC holds a local copy of that stack for its sinks.
- **34 fF at node A.** A separate pMOS cascode with full-swing switches drove the switch into triode, so node A saw the cascode node. The conducting switch was made the cascode, with its gate pulled down to VBC rather than to VSS, and VBC was decoupled inside the DAC.
- **255 ps from D to DAC current at tt.** The NAND pull-downs that end on VBC had too little drive. They were widened to 2 um, which gave 135 ps at tt and 151 ps at slow_cold.

## Test mode and edge counter

- **COUNT of 66 where the oscillation gave about 128 edges.** The ngspice bridge into the counter had two thresholds, so a clock edge that spanned two time steps passed through an unknown state, and Icarus took each 1-x-0 fall as two falling edges. The counter ran at twice the clock rate and closed its window after 128 clocks. The bridge now has a single threshold at VDD/2, and a standalone check with a synchronous 40 MHz MSB counts 128.
- **An inverted clock inside the d_cosim wrapper lost events** (119 counted against 134 for the same input through a plain wrapper). The counter now samples on the falling clock edge itself and the wrapper passes every port straight through.
