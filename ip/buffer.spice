.subckt buffer IN OUT VDD VSS

* FIRST STAGE
xm1n MID IN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1     ; small, sets the 15 fF input load
xm1p MID IN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1     ; p/n 1.5 puts the trip point near VDD/2
xl1n MID MID VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1  ; load 0.45 of driver, stage gain about 1.8
xl1p MID MID VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 m=1  ; same ratio as driver, keeps the output CM

* SECOND STAGE
* The load is larger than the driver because the flash gates dominate this
* node and the load conductance sets the delay. The gain lost here is
* recovered in the first stage.
xm2n OUT MID VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1    ; stage gain about 0.6
xm2p OUT MID VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 m=1    ; p/n 1.5
xl2n OUT OUT VSS VSS sg13_lv_nmos w=7u l=0.13u ng=4 m=1    ; conductance for the flash load
xl2p OUT OUT VDD VDD sg13_lv_pmos w=10.5u l=0.13u ng=4 m=1 ; p/n 1.5
.ends buffer
