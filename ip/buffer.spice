.subckt buffer IN OUT DA DB DC DD VBN VDD VSS

* BIAS FROM IREF
* Every signal gate is AC-coupled and takes its DC level from a diode that
* carries a copy of IREF, so each device current is held at every corner. A
* rail-to-rail inverter cannot do that at slow_cold, where an lv inverter
* across 1.08 V conducts about 1 uA per um.
xmbn VPB VBN VSS VSS sg13_lv_nmos w=10u l=2u ng=5         ; 5 units of the bias sink, 12.5 uA
xmbp VPB VPB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1       ; pMOS diode, one finger of the signal pMOS
xmbc VNB VPB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1       ; 12.5 uA into the nMOS diode
xmbd VNB VNB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1       ; nMOS diode, one finger of the signal nMOS

* FIRST STAGE
* The drivers carry 25 uA each. The load nMOS is the only diode at DC, so it
* sets MID and takes up any mismatch of the mirrored currents. The load sets
* the buffer gain, and with it the loop coefficient k = G R2 2 Iu / Dq: with
* the A-to-OUT scale at 0.8 R2, G must be about 1.25 for k near 0.6.
xm1n MID GN1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2       ; small for the input load
xm1p MID GP1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2       ; twice the nMOS for equal gm
xl1n MID MID VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2     ; 0.6 of the driver, buffer gain 1.23 for a loop coefficient near 0.6
xl1p MID GL1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2     ; diode at signal frequencies only
xc1n IN GN1 cap_cmim w=33u l=33u                          ; about 1.6 pF, corner near 2 MHz
xc1p IN GP1 cap_cmim w=33u l=33u
xc1l MID GL1 cap_cmim w=23u l=23u                         ; about 0.8 pF
xr1n VNB GN1 VSS rppd w=0.5u l=97u b=0                    ; 50 kohm, short for less capacitance on the input
xr1p VPB GP1 VSS rppd w=0.5u l=97u b=0
xr1l VPB GL1 VSS rppd w=0.5u l=194u b=0                   ; 100 kohm

* SECOND STAGE
* Four times the first stage for the flash input load. The load is one
* finger short of the driver, which makes up the loss in the coupling
* capacitors and the flash centre taps.
xm2n OUT GN2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8       ; 100 uA
xm2p OUT GP2 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
xl2n OUT OUT VSS VSS sg13_lv_nmos w=7u l=0.13u ng=7       ; sets the flash input common mode
xl2p OUT GL2 VDD VDD sg13_lv_pmos w=14u l=0.13u ng=7
xc2n MID GN2 cap_cmim w=23u l=23u
xc2p MID GP2 cap_cmim w=23u l=23u
xc2l OUT GL2 cap_cmim w=23u l=23u
xr2n VNB GN2 VSS rppd w=0.5u l=194u b=0
xr2p VPB GP2 VSS rppd w=0.5u l=194u b=0
xr2l VPB GL2 VSS rppd w=0.5u l=194u b=0

* DITHER
* The taps couple into the second stage's load gate, so a rising tap lowers
* OUT. GL2 follows OUT, and a tap step settles with OUT. Into GL1, which
* follows MID, the same step first swung the flash input about five times
* the wrong way and was still 5% short at the next decision at slow_cold.
* The bottom plates face the tap lines, whose drivers take their parasitics.
xcda GL2 DA cap_cmim w=4u l=4u                            ; about 25 fF, weight 2, 40 mV in all at tt
xcdb GL2 DB cap_cmim w=4u l=4u
xcdc GL2 DC cap_cmim w=4u l=2u                            ; weight 1
xcdd GL2 DD cap_cmim w=4u l=2u

* WIRE ESTIMATES
* The bottom plate of each coupling capacitor faces the gate.
cw_gn1 GN1 VSS 5f    ; bottom plate and wire
cw_gp1 GP1 VSS 5f
cw_gl1 GL1 VSS 4f
cw_gn2 GN2 VSS 4f
cw_gp2 GP2 VSS 4f
cw_gl2 GL2 VSS 4f
cw_mid MID VSS 3f    ; between the stages
.ends buffer
