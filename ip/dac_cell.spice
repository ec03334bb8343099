.subckt dac_cell D DB TEST VBP VBC AP AN DUMMY VDD VSS

* CURRENT SOURCE
XMS SRC VBP VDD VDD sg13_lv_pmos w=10u l=2.5u ng=2    ; 25 um2 of gate for sigma(Iu)/Iu below 1%, ng=2 halves the SRC junction

* SWITCHES
* The conducting switch is also the cascode. Its gate is pulled down to VBC,
* not to VSS, so it stays saturated and node A sees only its drain.
XSP AP GAP SRC SRC sg13_lv_pmos w=0.6u l=0.2u         ; small drain for node A, L for cascode gain
XSN AN GAN SRC SRC sg13_lv_pmos w=0.6u l=0.2u         ; same as XSP
XSD DUMMY TESTB SRC SRC sg13_lv_pmos w=0.6u l=0.2u    ; same as XSP, keeps SRC loading alike

* DRIVER
* Each switch gate is a NAND of its data and TESTB. The pull-down ends on
* VBC with its source well above VSS, so its nMOS are wide to keep the turn-on
* edge close to the turn-off edge.
XTI_P TESTB TEST VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; static, minimum
XTI_N TESTB TEST VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; static, minimum

XGP_PD GAP D VDD VDD sg13_lv_pmos w=0.5u l=0.13u      ; turn-off edge near 40 ps
XGP_PT GAP TESTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; holds GAP high in TEST
XGP_ND GAP D GPM VSS sg13_lv_nmos w=2u l=0.13u ng=2   ; weak drive above VBC, see above
XGP_NT GPM TESTB VBC VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; in series, same size

XGN_PD GAN DB VDD VDD sg13_lv_pmos w=0.5u l=0.13u     ; as XGP_PD
XGN_PT GAN TESTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; as XGP_PT
XGN_ND GAN DB GNM VSS sg13_lv_nmos w=2u l=0.13u ng=2  ; as XGP_ND
XGN_NT GNM TESTB VBC VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; as XGP_NT
.ends dac_cell
