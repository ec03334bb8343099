.subckt ladder IBIAS REF6 REF5 REF4 REF3 REF2 REF1 REF0 VDD VSS

* CURRENT MIRRORS
* REF3 has no replica of its own. The flash ties it to the midpoint of its
* inputs, because an outer comparator turns any difference between the input
* and reference common modes into about the same offset. The top and bottom
* currents must still match, as their difference flows out through those taps.
* At W/L 2 the diode left the bias block's cascoded ladder sink 0.19 V at
* slow_hot, and the step came out 10% short there.
xmpd IBIAS IBIAS VDD VDD sg13_lv_pmos w=16u l=2u ng=4 m=1  ; 20 uA diode, W/L 8
xmpt REF6 IBIAS VDD VDD sg13_lv_pmos w=32u l=2u ng=8 m=1   ; 40 uA into the top
xmpb NBIAS IBIAS VDD VDD sg13_lv_pmos w=16u l=2u ng=4 m=1  ; 20 uA for the sink diode
xmnd NBIAS NBIAS VSS VSS sg13_lv_nmos w=6u l=6u ng=2 m=1   ; sink reference, 36 um2
xmnb REF0 NBIAS VSS VSS sg13_lv_nmos w=12u l=6u ng=4 m=1   ; 40 uA out of the bottom

* MIRROR GATE DECOUPLING
* The kicked top and bottom taps reach the mirror gates through the drain
* overlap. Undecoupled, IBIAS stopped a crossed-corner transient (ff, 1.32 V,
* -40 C, slow passives) with a time step too small.
xcgp IBIAS VDD cap_cmim w=14u l=14u   ; about 0.3 pF
xcgn NBIAS VSS cap_cmim w=14u l=14u

* RESISTOR STRING
xr65 REF6 REF5 VSS rppd w=1u l=3.6u b=0 m=1   ; 1 kohm at 40 uA gives the 40 mV step
xr54 REF5 REF4 VSS rppd w=1u l=3.6u b=0 m=1
xr43 REF4 REF3 VSS rppd w=1u l=3.6u b=0 m=1
xr32 REF3 REF2 VSS rppd w=1u l=3.6u b=0 m=1
xr21 REF2 REF1 VSS rppd w=1u l=3.6u b=0 m=1
xr10 REF1 REF0 VSS rppd w=1u l=3.6u b=0 m=1

* TAP CAPACITORS
* Every evaluation pulls the comparator gates down by their channel charge.
* The taps must sag by the same fraction as the buffer-driven inputs, or the
* outer thresholds move.
xcd6 REF6 VSS cap_cmim w=6.3u l=6.3u
xcd5 REF5 VSS cap_cmim w=6.3u l=6.3u
xcd4 REF4 VSS cap_cmim w=6.3u l=6.3u
xcd3 REF3 VSS cap_cmim w=6.3u l=6.3u
xcd2 REF2 VSS cap_cmim w=6.3u l=6.3u
xcd1 REF1 VSS cap_cmim w=6.3u l=6.3u
xcd0 REF0 VSS cap_cmim w=6.3u l=6.3u
.ends ladder
