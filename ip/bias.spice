.subckt bias IREF IBR VBP VBC VBN IBL VDD VSS
* No start-up circuit is needed. IREF is forced through the reference stack
* and every other branch mirrors it, so no zero-current state exists.

* REFERENCE
* IREF drops 0.37 V across R_REF above the diode gate. The cascode gate sits
* at the top of R_REF. The short cascodes need about 0.2 V more gate drive
* than the long mirror devices, which leaves every nMOS mirror at a VDS near
* 0.15 V. The DAC sinks copy this stack.
XR_REF IREF GN VSS rppd w=0.5u l=35.5u                   ; about 18.5 kohm
XMN_REFC GN IREF XN VSS sg13_lv_nmos w=2u l=0.15u ng=2   ; 8 cascode units, same density as the DAC sinks
XMN_REF XN GN VSS VSS sg13_lv_nmos w=16u l=2u ng=8       ; 8 units of 2u/2u at 2.5 uA, same unit as the DAC sinks
XR_VBN GN VBN VSS rppd w=0.5u l=10u                      ; about 5 kohm, isolates the diode from sink kickback

* LADDER SINK
XMN_IBL IBLX GN VSS VSS sg13_lv_nmos w=16u l=2u ng=8     ; 1:1 copy of XMN_REF, 20 uA
XMN_IBLC IBL IREF IBLX VSS sg13_lv_nmos w=2u l=0.15u ng=2 ; 1:1 copy of XMN_REFC

* PMOS REPLICA
* The replica is two cell sources, each cascoded by a copy of the conducting
* switch. R_VBC drops 0.34 V between the gates, which sets the VDS of the
* replica sources near 0.18 V, close to the cell sources on their driver
* rail.
XMN_REP REPX GN VSS VSS sg13_lv_nmos w=8u l=2u ng=4      ; 4 units, 10 uA
XMN_REPC VBC IREF REPX VSS sg13_lv_nmos w=1u l=0.15u     ; 4 cascode units
XMP_REPS REPS VBP VDD VDD sg13_lv_pmos w=48u l=2u ng=8   ; two cell sources
XMP_REPC VBP VBC REPS REPS sg13_lv_pmos w=1.2u l=0.13u ng=2 ; two cell switches
XR_VBC VBP VBC VSS rppd w=0.5u l=65u                     ; about 34 kohm, 0.34 V at 10 uA

* RESONATOR SOURCE
XMP_IBRS IBRS VBP VDD VDD sg13_lv_pmos w=192u l=2u ng=32 ; eight cell sources, 40 uA
XMP_IBRC IBR VBC IBRS IBRS sg13_lv_pmos w=4.8u l=0.13u ng=8 ; eight cell switches as cascode

* REFERENCE DECOUPLING
* IREF is also the gate of every nMOS cascode, and the ladder sink's cascode
* carries the comparators' kickback into it. Left to the pin alone the node
* takes the kick at high impedance.
XC_IREF IREF VSS cap_cmim w=20u l=20u                    ; about 0.6 pF
.ends bias
