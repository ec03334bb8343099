.subckt dither CLK TEST P1 P3 P4 P6 N1 N3 N4 N6 VDD VSS

* LOCAL CLOCK
* The register runs on CLKB and takes each bit on its rising edge, the falling
* edge of CLK, so the taps settle through the buffers before the comparators
* decide.
xckn CLKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u       ; the only gate on the comparators' clock
xckp CLKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u

* REGISTER
* Seven true single-phase flip-flops. X follows NOT D while CLKB is low, Y is
* precharged high then and discharged at the rising edge of CLKB if X is high,
* and S is NOT Y while CLKB is high and floats while it is low.
* Each flip-flop takes the one before it in the polarity of S, so odd ones hold
* q on Y and even ones NOT q. The glitch of S at each rising edge of CLKB is
* then a dip, which reaches the next flip-flop only through its clocked pull-up.
* The operating point has CLK low, so every Y is evaluating. A Y whose X is low
* floats and leaks low, because its precharge pMOS is narrower than the nMOS
* below it and rshunt pulls the same way. Every Y is then low whatever D is,
* which opens the feedback loop at DC and leaves one valid state.

* Flip-flop 1, q1 = q7 XOR SEL, emptied by TEST
xa1p1 H1A P7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u      ; q7 low and SEL low
xa1p2 H1 SEL H1A VDD sg13_lv_pmos w=0.6u l=0.13u
xa1p3 H1B S7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u      ; q7 high and SEL high
xa1p4 H1 SELB H1B VDD sg13_lv_pmos w=0.6u l=0.13u
xa1pc X1 CLKB H1 VDD sg13_lv_pmos w=0.6u l=0.13u
xa1n1 X1 P7 L1A VSS sg13_lv_nmos w=0.3u l=0.13u
xa1n2 L1A SELB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xa1n3 X1 S7 L1B VSS sg13_lv_nmos w=0.3u l=0.13u
xa1n4 L1B SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xb1p Y1 CLKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xb1n Y1 X1 B1 VSS sg13_lv_nmos w=0.5u l=0.13u
xb1t Y1 TEST B1 VSS sg13_lv_nmos w=0.3u l=0.13u       ; discharges Y1 at every edge in TEST
xb1c B1 CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xc1p S1 Y1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xc1n S1 Y1 C1 VSS sg13_lv_nmos w=0.3u l=0.13u         ; weak pull-down for a shallow glitch
xc1c C1 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Flip-flop 2
xa2p A2 N1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u        ; minimum, X has half a period
xa2c X2 CLKB A2 VDD sg13_lv_pmos w=0.3u l=0.13u
xa2n X2 N1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xb2p Y2 CLKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u      ; narrower than xb2n, so a floating Y leaks low
xb2n Y2 X2 B2 VSS sg13_lv_nmos w=0.5u l=0.13u         ; Y falls before a new D can pull X down
xb2c B2 CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xc2p S2 Y2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u        ; restores S after the glitch
xc2n S2 Y2 C2 VSS sg13_lv_nmos w=0.3u l=0.13u         ; weak, as in flip-flop 1
xc2c C2 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Flip-flop 3
xa3p A3 S2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xa3c X3 CLKB A3 VDD sg13_lv_pmos w=0.3u l=0.13u
xa3n X3 S2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xb3p Y3 CLKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xb3n Y3 X3 B3 VSS sg13_lv_nmos w=0.5u l=0.13u
xb3c B3 CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xc3p S3 Y3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xc3n S3 Y3 C3 VSS sg13_lv_nmos w=0.3u l=0.13u
xc3c C3 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Flip-flop 4
xa4p A4 N3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xa4c X4 CLKB A4 VDD sg13_lv_pmos w=0.3u l=0.13u
xa4n X4 N3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xb4p Y4 CLKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xb4n Y4 X4 B4 VSS sg13_lv_nmos w=0.5u l=0.13u
xb4c B4 CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xc4p S4 Y4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xc4n S4 Y4 C4 VSS sg13_lv_nmos w=0.3u l=0.13u
xc4c C4 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Flip-flop 5
xa5p A5 P4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xa5c X5 CLKB A5 VDD sg13_lv_pmos w=0.3u l=0.13u
xa5n X5 P4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xb5p Y5 CLKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xb5n Y5 X5 B5 VSS sg13_lv_nmos w=0.5u l=0.13u
xb5c B5 CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xc5p S5 Y5 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xc5n S5 Y5 C5 VSS sg13_lv_nmos w=0.3u l=0.13u
xc5c C5 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Flip-flop 6
xa6p A6 S5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xa6c X6 CLKB A6 VDD sg13_lv_pmos w=0.3u l=0.13u
xa6n X6 S5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xb6p Y6 CLKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xb6n Y6 X6 B6 VSS sg13_lv_nmos w=0.5u l=0.13u
xb6c B6 CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xc6p S6 Y6 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xc6n S6 Y6 C6 VSS sg13_lv_nmos w=0.3u l=0.13u
xc6c C6 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Flip-flop 7
xa7p A7 P6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xa7c X7 CLKB A7 VDD sg13_lv_pmos w=0.3u l=0.13u
xa7n X7 P6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xb7p Y7 CLKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xb7n Y7 X7 B7 VSS sg13_lv_nmos w=0.5u l=0.13u
xb7c B7 CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xc7p S7 Y7 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xc7n S7 Y7 C7 VSS sg13_lv_nmos w=0.3u l=0.13u
xc7c C7 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* FEEDBACK
* SEL is q6 OR (q1..q5 all low), which equals q6 XOR (q1..q6 all low), so
* q7 XOR SEL is the recurrence with its all-zero term.
xsn6 SELB P6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsn1 SELB N1 Z1 VSS sg13_lv_nmos w=0.6u l=0.13u       ; five in series, twice the width
xsn2 Z1 N2 Z2 VSS sg13_lv_nmos w=0.6u l=0.13u
xsn3 Z2 N3 Z3 VSS sg13_lv_nmos w=0.6u l=0.13u
xsn4 Z3 N4 Z4 VSS sg13_lv_nmos w=0.6u l=0.13u
xsn5 Z4 S5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xsp6 U P6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xsp1 SELB N1 U VDD sg13_lv_pmos w=0.6u l=0.13u
xsp2 SELB N2 U VDD sg13_lv_pmos w=0.6u l=0.13u
xsp3 SELB N3 U VDD sg13_lv_pmos w=0.6u l=0.13u
xsp4 SELB N4 U VDD sg13_lv_pmos w=0.6u l=0.13u
xsp5 SELB S5 U VDD sg13_lv_pmos w=0.6u l=0.13u
xin2n N2 S2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xin2p N2 S2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xin7n P7 S7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xin7p P7 S7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xinsn SEL SELB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xinsp SEL SELB VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* TAP DRIVERS
* Each line carries its coupling capacitors and about 40 um of wire.
xo1n P1 S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; about 40 fF within 1.3 ns at slow_cold
xo1p P1 S1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xm1n N1 P1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xm1p N1 P1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xo3n P3 S3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xo3p P3 S3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xm3n N3 P3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xm3p N3 P3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xo4n N4 S4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xo4p N4 S4 VDD VDD sg13_lv_pmos w=1u l=0.13u
xm4n P4 N4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xm4p P4 N4 VDD VDD sg13_lv_pmos w=1u l=0.13u
xo6n N6 S6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xo6p N6 S6 VDD VDD sg13_lv_pmos w=1u l=0.13u
xm6n P6 N6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xm6p P6 N6 VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends dither
