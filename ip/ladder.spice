.subckt ladder IBIAS REF6 REF5 REF4 REF3 REF2 REF1 REF0 VDD VSS

* CURRENT MIRRORS
xmpd IBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1   ; 20 uA diode, long for matching
xmpt REF6 IBIAS VDD VDD sg13_lv_pmos w=8u l=2u ng=2 m=1    ; 40 uA into the top, 2x
xmpb NBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1   ; 20 uA for the sink diode
xmnd NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1   ; sink reference
xmnb REF0 NBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=2 m=1    ; 40 uA out of the bottom, 2x

* RESISTOR STRING
* 1 kohm per tap at 40 uA gives the 40 mV step.
xr65 REF6 REF5 VSS rppd w=1u l=3.6u b=0 m=1
xr54 REF5 REF4 VSS rppd w=1u l=3.6u b=0 m=1
xr43 REF4 REF3 VSS rppd w=1u l=3.6u b=0 m=1
xr32 REF3 REF2 VSS rppd w=1u l=3.6u b=0 m=1
xr21 REF2 REF1 VSS rppd w=1u l=3.6u b=0 m=1
xr10 REF1 REF0 VSS rppd w=1u l=3.6u b=0 m=1

* CENTRE REPLICA
* Diode inverter with the p/n ratio of the buffer loads, so REF3 sits at their
* trip point. It only absorbs the difference between top and bottom currents.
xmrn REF3 REF3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmrp REF3 REF3 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1

* TAP CAPACITORS
* Every evaluation pulls the comparator gates down by their channel charge.
* The taps must sag by the same fraction as the buffer-driven inputs, or the
* outer thresholds move. With no caps the taps sag most and the thresholds
* collapse toward zero, and with 600 fF the inputs sag most and they expand by
* half. 60 fF matches the buffer output at tt.
xcd6 REF6 VSS cap_cmim w=6.3u l=6.3u
xcd5 REF5 VSS cap_cmim w=6.3u l=6.3u
xcd4 REF4 VSS cap_cmim w=6.3u l=6.3u
xcd3 REF3 VSS cap_cmim w=6.3u l=6.3u
xcd2 REF2 VSS cap_cmim w=6.3u l=6.3u
xcd1 REF1 VSS cap_cmim w=6.3u l=6.3u
xcd0 REF0 VSS cap_cmim w=6.3u l=6.3u
.ends ladder
