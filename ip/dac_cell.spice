.subckt dac_cell D DB TEST VBP VBC VDRV AP AN DUMMY VDD VSS
* VBC is not used inside the cell. The port is kept so that the cell's port
* list does not change.

* CURRENT SOURCE
XMS SRC VBP VDD VDD sg13_lv_pmos w=24u l=2u ng=4      ; 48 um2 for sigma(Iu)/Iu near 0.5%, W/L of 12 keeps VDSAT near 0.14 V

* SWITCHES
* The conducting switch is also the cascode. Its gate is pulled down to the
* driver rail VDRV, which sits one switch VSG below the source drain target.
XSP AP GAP SRC SRC sg13_lv_pmos w=0.6u l=0.13u        ; narrow for node A, about 0.5 fF of drain
XSN AN GAN SRC SRC sg13_lv_pmos w=0.6u l=0.13u        ; same as XSP
XSD DUMMY TESTB SRC SRC sg13_lv_pmos w=0.6u l=0.13u    ; same as XSP, keeps SRC loading alike

* DRIVER
* Each switch gate is a NAND of its data and TESTB. The pull-down ends on
* VDRV, so its switching charge stays off VBP and VBC.
XTI_P TESTB TEST VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; static, minimum
XTI_N TESTB TEST VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; static, minimum

XGP_PD GAP D VDD VDD sg13_lv_pmos w=1u l=0.13u        ; turn-off edge, 2.3 dB less in-band error than 0.5 um (dac_error, tt)
XGP_PT GAP TESTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; holds GAP high in TEST
XGP_ND GAP D GPM VSS sg13_lv_nmos w=2u l=0.13u ng=2   ; turn-on edge, source well above VSS
XGP_NT GPM TESTB VDRV VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; in series, same size

XGN_PD GAN DB VDD VDD sg13_lv_pmos w=1u l=0.13u       ; as XGP_PD
XGN_PT GAN TESTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; as XGP_PT
XGN_ND GAN DB GNM VSS sg13_lv_nmos w=2u l=0.13u ng=2  ; as XGP_ND
XGN_NT GNM TESTB VDRV VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; as XGP_NT
.ends dac_cell
