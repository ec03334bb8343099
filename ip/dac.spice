.subckt dac D6 D5 D4 D3 D2 D1 D0 DB6 DB5 DB4 DB3 DB2 DB1 DB0 TEST VBP VBC VBN AP AN VDD VSS

* CELLS
XC6 D6 DB6 TEST VBP VBC VDRV AP AN DUMMY VDD VSS dac_cell
XC5 D5 DB5 TEST VBP VBC VDRV AP AN DUMMY VDD VSS dac_cell
XC4 D4 DB4 TEST VBP VBC VDRV AP AN DUMMY VDD VSS dac_cell
XC3 D3 DB3 TEST VBP VBC VDRV AP AN DUMMY VDD VSS dac_cell
XC2 D2 DB2 TEST VBP VBC VDRV AP AN DUMMY VDD VSS dac_cell
XC1 D1 DB1 TEST VBP VBC VDRV AP AN DUMMY VDD VSS dac_cell
XC0 D0 DB0 TEST VBP VBC VDRV AP AN DUMMY VDD VSS dac_cell

* DUMMY LOAD
XMDUM DUMMY DUMMY VSS VSS sg13_lv_nmos w=2u l=1u         ; 35 uA in TEST, sits near 0.6 V like node A

* DRIVER RAIL
* XMRD is a diode whose gate sits 5 uA x R_K above its drain, so VDRV is one
* switch VSG below VDD - 5 uA x R_K and the conducting switch holds every
* cell source at that VDS. R_K tracks the bias resistors and VSG tracks the
* switches. The rail takes every driver's gate charge, so VBP, VBC and VBNC
* see none of it.
XMRD VDRV RK VDD VDD sg13_lv_pmos w=6u l=0.13u ng=10     ; ten switch units at 5 uA each
XMRK RK VBP VDD VDD sg13_lv_pmos w=24u l=2u ng=4         ; one cell source, 5 uA
XR_K RK VDRV VSS rppd w=0.5u l=90u                       ; about 47 kohm, 0.23 V at 5 uA
XMRN VDRV RNG VSS VSS sg13_lv_nmos w=32u l=2u ng=8       ; 16 units of 2u/2u, near 50 uA at the rail VDS
XR_RNG VBN RNG VSS rppd w=0.5u l=40u                     ; about 20 kohm, keeps rail ripple off VBN
XMDECRN VSS RNG VSS VSS sg13_lv_nmos w=5u l=5u           ; about 0.2 pF across the sink gate
XMDECR VDD VDRV VDD VDD sg13_lv_pmos w=80u l=5u ng=8     ; about 3 pF, seven turn-ons lift the rail by under 10 mV

* SINK CASCODE BIAS
* A copy of the bias reference stack at half its current sets the sink
* cascode gates. TEST pulls the cascode gates low, so both sinks turn off
* while every cell is in the dummy load.
XMBS BS VBP VDD VDD sg13_lv_pmos w=48u l=2u ng=8         ; two cell sources, 10 uA
XMBC VBNC VBC BS BS sg13_lv_pmos w=1.2u l=0.13u ng=2     ; two cell switches
XRB VBNC BG VSS rppd w=0.5u l=79u                        ; about 41 kohm, above twice R_REF for the narrow sink cascodes
XMBNC BG VBNC BX VSS sg13_lv_nmos w=0.6u l=0.15u         ; sink cascode density
XMBN BX BG VSS VSS sg13_lv_nmos w=8u l=2u ng=4           ; 4 units of 2u/2u
XMOFF VBNC TEST VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; sinks the 10 uA copy in TEST near 20 mV

* DECOUPLING
* Node A moves the source drains of the conducting cells through the switch,
* and those drains reach VBP through the source overlap. VBP recovers in
* about 20 ns, so every cell would follow the recent codes. A MIM capacitor
* to VDD holds VBP, because a pMOS capacitor sits near threshold there.
* The sink cascode gates see AP and AN through the cascode overlaps, and
* their stack is about 50 kohm, so they are held hard to VSS as well.
XCVBP VDD VBP cap_cmim w=60u l=60u                       ; about 5.4 pF over the cells
XMDECC VDD VBC VDD VDD sg13_lv_pmos w=10u l=10u          ; about 0.7 pF
XMDECN VSS VBNC VSS VSS sg13_lv_nmos w=20u l=10u ng=2    ; about 2 pF

* SINKS
XMKP KP VBN VSS VSS sg13_lv_nmos w=14u l=2u ng=7         ; 7 units, 3.5*Iu
XMKCP AP VBNC KP VSS sg13_lv_nmos w=1u l=0.15u           ; narrow for node A
XMKN KN VBN VSS VSS sg13_lv_nmos w=14u l=2u ng=7         ; as XMKP
XMKCN AN VBNC KN VSS sg13_lv_nmos w=1u l=0.15u           ; as XMKCP
.ends dac
