.subckt strongarm INP INN REFP REFN CLK Q QB VDD VSS

* TAIL
xmt TAIL CLK VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1   ; scaled with the input pairs

* INPUT PAIRS
* Side A (INP, REFN) falls first when (INP - INN) - (REFP - REFN) > 0.
* The outer comparators see one device of each pair near cut-off, which
* raises their offset about 1.5 times over the middle one.
xmia XA INP TAIL VSS sg13_lv_nmos w=4.8u l=0.63u ng=2 m=1
xmra XA REFN TAIL VSS sg13_lv_nmos w=4.8u l=0.63u ng=2 m=1
xmib XB INN TAIL VSS sg13_lv_nmos w=4.8u l=0.63u ng=2 m=1
xmrb XB REFP TAIL VSS sg13_lv_nmos w=4.8u l=0.63u ng=2 m=1

* NEUTRALIZATION
* A capacitor from each gate to the opposite drain node balances the drain
* overlap, so the drain that falls on a decision kicks both gates of its side
* alike. Without them the outer thresholds sat 12 to 14 mV further out
* (flash_thresholds, tt).
xnia INP XB cap_cmim w=1u l=1u   ; about 1.7 fF
xnra REFN XB cap_cmim w=1u l=1u
xnib INN XA cap_cmim w=1u l=1u
xnrb REFP XA cap_cmim w=1u l=1u

* LATCH
xmna OA OB XA VSS sg13_lv_nmos w=8u l=0.25u ng=4 m=1     ; 2 um2 as before, at L 0.25 for faster regeneration
xmnb OB OA XB VSS sg13_lv_nmos w=8u l=0.25u ng=4 m=1
xmpa OA OB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmpb OB OA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* RESET
xmsa OA CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmsb OB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmxa XA CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmxb XB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* OUTPUT INVERTERS
* OA and OB see only these inverters, whose load does not depend on the held
* state. Latches driven from OA and OB directly loaded them by a channel that
* depended on Q and gave 3 to 16 mV of hysteresis.
xian IA OA VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xiap IA OA VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
xibn IB OB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xibp IB OB VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1

* SR LATCH
xsqb QB IA VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1     ; set, overpowers the latch pMOS
xsq Q IB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1       ; reset
xlqn Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xlqp Q QB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1    ; drives the DAC switch load
xlbn QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xlbp QB Q VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
.ends strongarm
