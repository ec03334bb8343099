.subckt flash INP INN CLK D6 D5 D4 D3 D2 D1 D0 DB6 DB5 DB4 DB3 DB2 DB1 DB0 IBL VDD VSS

* REFERENCES
xladder IBL REF6 REF5 REF4 REF3 REF2 REF1 REF0 VDD VSS ladder

* COMMON-MODE TAPS
* The reference centre follows the input midpoint through 3 kohm from each
* side. Every evaluation kicks the whole ladder, and its common mode must
* settle within the reset phase. Through 20 kohm it sat 80 mV above the
* inputs at the next decision (flash_thresholds, tt), which spread the outer
* thresholds. The 6 kohm across the buffer outputs costs them about 6% of gain.
xrcp INP REF3 VSS rppd w=0.5u l=5.7u b=0 m=1   ; 3 kohm
xrcn INN REF3 VSS rppd w=0.5u l=5.7u b=0 m=1

* COMPARATORS
* Comparator k compares INP - INN with REF[k] - REF[6-k].
xcmp0 INP INN REF0 REF6 CLK D0 DB0 VDD VSS strongarm
xcmp1 INP INN REF1 REF5 CLK D1 DB1 VDD VSS strongarm
xcmp2 INP INN REF2 REF4 CLK D2 DB2 VDD VSS strongarm
xcmp3 INP INN REF3 REF3 CLK D3 DB3 VDD VSS strongarm
xcmp4 INP INN REF4 REF2 CLK D4 DB4 VDD VSS strongarm
xcmp5 INP INN REF5 REF1 CLK D5 DB5 VDD VSS strongarm
xcmp6 INP INN REF6 REF0 CLK D6 DB6 VDD VSS strongarm

* WIRE ESTIMATES
cw_inp INP VSS 8f     ; wire along seven comparators
cw_inn INN VSS 8f     ; wire along seven comparators
cw_clk CLK VSS 10f    ; wire along seven comparators
.ends flash
