.subckt dac D6 D5 D4 D3 D2 D1 D0 DB6 DB5 DB4 DB3 DB2 DB1 DB0 TEST VBP VBC VBN AP AN VDD VSS

* CELLS
XC6 D6 DB6 TEST VBP VBC AP AN DUMMY VDD VSS dac_cell
XC5 D5 DB5 TEST VBP VBC AP AN DUMMY VDD VSS dac_cell
XC4 D4 DB4 TEST VBP VBC AP AN DUMMY VDD VSS dac_cell
XC3 D3 DB3 TEST VBP VBC AP AN DUMMY VDD VSS dac_cell
XC2 D2 DB2 TEST VBP VBC AP AN DUMMY VDD VSS dac_cell
XC1 D1 DB1 TEST VBP VBC AP AN DUMMY VDD VSS dac_cell
XC0 D0 DB0 TEST VBP VBC AP AN DUMMY VDD VSS dac_cell

* DUMMY LOAD
XMDUM DUMMY DUMMY VSS VSS sg13_lv_nmos w=2u l=1u         ; 35 uA in TEST, sits near 0.6 V like node A

* SINK CASCODE BIAS
* A copy of the bias reference stack at half its current sets the sink
* cascode gates. TEST pulls the cascode gates low, so both sinks turn off
* while every cell is in the dummy load.
XMBS BS VBP VDD VDD sg13_lv_pmos w=20u l=2.5u ng=4       ; two cell sources, 10 uA
XMBC VBNC VBC BS BS sg13_lv_pmos w=1.2u l=0.2u ng=2      ; two cell switches
XRB VBNC BG VSS rppd w=0.5u l=71u                        ; twice R_REF of the bias at half the current
XMBNC BG VBNC BX VSS sg13_lv_nmos w=1u l=0.15u           ; sink cascode density, 4 units
XMBN BX BG VSS VSS sg13_lv_nmos w=8u l=2u ng=4           ; 4 units of 2u/2u
XMOFF VBNC TEST VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; sinks the 10 uA copy in TEST near 20 mV

* DECOUPLING
* The switch gates are pulled down to VBC, and node A couples into VBC and
* VBNC through the gate overlaps. Both rails are held locally.
XMDECP VDD VBC VDD VDD sg13_lv_pmos w=10u l=10u          ; about 0.8 pF, VBC ripple near 3 mV
XMDECN VSS VBNC VSS VSS sg13_lv_nmos w=5u l=5u           ; about 0.2 pF

* SINKS
XMKP KP VBN VSS VSS sg13_lv_nmos w=14u l=2u ng=7         ; 7 units, 3.5*Iu
XMKCP AP VBNC KP VSS sg13_lv_nmos w=1.75u l=0.15u ng=2   ; shared drain for node A, 7 cascode units
XMKN KN VBN VSS VSS sg13_lv_nmos w=14u l=2u ng=7         ; as XMKP
XMKCN AN VBNC KN VSS sg13_lv_nmos w=1.75u l=0.15u ng=2   ; as XMKCP
.ends dac
