.subckt resonator INP INN AP AN OUTP OUTN TRIM3 TRIM2 TRIM1 TRIM0 TEST IBIAS VDD VSS

* BIAS MIRRORS
* The input devices sit on the shared source nodes SP and SN, about 90 mV from
* the rails. Each diode sits on a small copy of the self-biasing device, fully
* on, whose drop follows process and temperature, so the weak-inversion mirrors
* roughly hold their ratio and the self-biasing devices only trim them.
xmb0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2             ; holds the 40 uA diode
xmb1 VBP IBIAS VSS VSS sg13_lv_nmos w=2.6u l=1u ng=1             ; 26 uA into the pMOS diode
xmrp PSD VSS VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1           ; 1/80 of the xmtp current, sized for its drop with the gate at VSS
xmpd PCD VBP PSD VDD sg13_lv_pmos w=20u l=0.13u ng=2             ; 1/40 of the input pMOS, same finger width
xmpdc VBP VCP PCD VDD sg13_lv_pmos w=7.5u l=0.3u ng=1            ; keeps the diode at the input pMOS drain voltage
xmb2 VCP IBIAS VSS VSS sg13_lv_nmos w=1u l=1u                    ; 10 uA for the pMOS cascode bias
xmcpd VCP VCP VCPR VDD sg13_lv_pmos w=3u l=0.3u ng=1             ; 1/100 replica of the pMOS cascode
xrcp SP VCPR VSS rppd w=0.5u l=48u                               ; 25 kohm below SP, sets the input pMOS drain margin
xmb4 VBL IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1               ; 20 uA into the long pMOS diode
xmpl VBL VBL VDD VDD sg13_lv_pmos w=8u l=1u ng=2                 ; long diode for the small pMOS sources
xmb3 VCN VBL VDD VDD sg13_lv_pmos w=4u l=1u ng=1                 ; 10 uA for the nMOS cascode bias
xmcnd VCN VCN VCNR VSS sg13_lv_nmos w=1u l=0.3u ng=1             ; 1/100 replica of the nMOS cascode
xrcn VCNR SN VSS rppd w=0.5u l=29u                               ; 15 kohm above SN, sets the input nMOS drain margin
xmb5 VBN VBL VDD VDD sg13_lv_pmos w=10.4u l=1u ng=2              ; 26 uA into the nMOS diode
xmndc VBN VCN NCD VSS sg13_lv_nmos w=2.5u l=0.3u ng=1            ; keeps the diode at the input nMOS drain voltage
xmnd NCD VBN NSD VSS sg13_lv_nmos w=8u l=0.15u ng=1              ; 1/40 of the input nMOS
xmrn NSD VDD VSS VSS sg13_lv_nmos w=0.46u l=0.26u ng=1           ; 1/80 of the xmtn current, sized for its drop with the gate at VDD

* HALF P
xmpp PCP GPP SP VDD sg13_lv_pmos w=800u l=0.13u ng=80            ; input pMOS, weak inversion for gm/Id near 19
xmpcp OUTP VCP PCP VDD sg13_lv_pmos w=300u l=0.3u ng=30          ; cascode, the short input devices have little gain of their own
xmncp OUTP VCN NCP VSS sg13_lv_nmos w=100u l=0.3u ng=10          ; cascode, lv nMOS gm/gds is about 20 at any length
xmnp NCP GNP SN VSS sg13_lv_nmos w=320u l=0.15u ng=32            ; input nMOS, weak inversion for gm/Id near 19
xccpp GPP XP cap_cmim w=75u l=75u                                ; about 8.4 pF, keeps 85% of X on the pMOS gate
xrbpp VBP GPP VSS rppd w=0.5u l=194u                             ; 100 kohm, about 0.9 us with the coupling capacitor
xccnp GNP XP cap_cmim w=55u l=55u                                ; about 4.5 pF, keeps 85% of X on the nMOS gate
xrbnp VBN GNP VSS rppd w=0.5u l=362u                             ; about 190 kohm, the time constant of the pMOS gate, so both gates settle together after power-up
xrinp INP RIP VSS rppd w=1u l=113u                               ; Rin, from the input-to-DAC ratio of the trim bench on the extracted resonator at tt
xtgnp RIP TESTB XP VSS sg13_lv_nmos w=80u l=0.13u ng=8           ; input switch, about 0.9 kohm at slow_cold
xtgpp RIP TEST XP VDD sg13_lv_pmos w=40u l=0.13u ng=4            ; input switch, pMOS half
xr2ap OUTP R2P VSS rppd w=2u l=18.5u                             ; R2 is two R1 units in series
xr2bp R2P XP VSS rppd w=2u l=18.5u                               ; R2 is two R1 units in series
xc2p OUTP XP cap_cmim w=20u l=20.38u                             ; fixed part of C2, shortened for the wiring on OUT and A (extracted trim, tt)
xc1ap AP XP cap_cmim w=20u l=20.38u                              ; C1 is two C2 plates
xc1bp AP XP cap_cmim w=20u l=20.38u                              ; C1 is two C2 plates
xr1p AP OUTN VSS rppd w=2u l=18.5u                               ; R1, 2.4 kohm
xrqp AP OUTN VSS rppd w=0.5u l=11.5u                             ; RQ, about 5.9 kohm, balances the damping of codes 0 and 15 (extracted trim, tt)
xrtp AP RTP VSS rppd w=0.5u l=52.3u                              ; RT, about 27 kohm, negative damping in TEST
xtsp RTP TEST OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=4           ; RT switch, about 1.1 kohm at slow_cold; no pMOS half, whose junction would load node A through RT
xuc20p_1 OUTP MC2_0P cap_cmim w=5.6u l=7.6u                      ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc20p MC2_0P T0 MC2_0PX VSS sg13_lv_nmos w=5u l=0.13u ng=1      ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc20p_2 MC2_0PX XP cap_cmim w=5.6u l=7.6u                       ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc2_0p MC2_0P MC2_0P TB0 VSS sg13_lv_nmos w=0.15u l=0.5u      ; middle node to TB when on, turns itself off near VSS
xdpmc2_0p MC2_0P MC2_0P TB0 VDD sg13_lv_pmos w=0.15u l=0.5u      ; middle node to TB when off
xdnmc2_0px MC2_0PX MC2_0PX TB0 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc2_0px MC2_0PX MC2_0PX TB0 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xpdmc2_0px MC2_0PX P0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u        ; empties both middle nodes through the closed switch
xuc10ap_1 AP MC1_0AP cap_cmim w=5.6u l=7.6u                      ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc10ap MC1_0AP T0 MC1_0APX VSS sg13_lv_nmos w=5u l=0.13u ng=1   ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc10ap_2 MC1_0APX XP cap_cmim w=5.6u l=7.6u                     ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc1_0ap MC1_0AP MC1_0AP TB0 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc1_0ap MC1_0AP MC1_0AP TB0 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xdnmc1_0apx MC1_0APX MC1_0APX TB0 VSS sg13_lv_nmos w=0.15u l=0.5u ; middle node to TB when on, turns itself off near VSS
xdpmc1_0apx MC1_0APX MC1_0APX TB0 VDD sg13_lv_pmos w=0.15u l=0.5u ; middle node to TB when off
xpdmc1_0apx MC1_0APX P0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; empties both middle nodes through the closed switch
xuc10bp_1 AP MC1_0BP cap_cmim w=5.6u l=7.6u                      ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc10bp MC1_0BP T0 MC1_0BPX VSS sg13_lv_nmos w=5u l=0.13u ng=1   ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc10bp_2 MC1_0BPX XP cap_cmim w=5.6u l=7.6u                     ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc1_0bp MC1_0BP MC1_0BP TB0 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc1_0bp MC1_0BP MC1_0BP TB0 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xdnmc1_0bpx MC1_0BPX MC1_0BPX TB0 VSS sg13_lv_nmos w=0.15u l=0.5u ; middle node to TB when on, turns itself off near VSS
xdpmc1_0bpx MC1_0BPX MC1_0BPX TB0 VDD sg13_lv_pmos w=0.15u l=0.5u ; middle node to TB when off
xpdmc1_0bpx MC1_0BPX P0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; empties both middle nodes through the closed switch
xuc21p_1 OUTP MC2_1P cap_cmim w=5.6u l=14.29u                    ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc21p MC2_1P T1 MC2_1PX VSS sg13_lv_nmos w=10u l=0.13u ng=1     ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc21p_2 MC2_1PX XP cap_cmim w=5.6u l=14.29u                     ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc2_1p MC2_1P MC2_1P TB1 VSS sg13_lv_nmos w=0.15u l=0.5u      ; middle node to TB when on, turns itself off near VSS
xdpmc2_1p MC2_1P MC2_1P TB1 VDD sg13_lv_pmos w=0.15u l=0.5u      ; middle node to TB when off
xdnmc2_1px MC2_1PX MC2_1PX TB1 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc2_1px MC2_1PX MC2_1PX TB1 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xpdmc2_1px MC2_1PX P1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u        ; empties both middle nodes through the closed switch
xuc11ap_1 AP MC1_1AP cap_cmim w=5.6u l=14.29u                    ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc11ap MC1_1AP T1 MC1_1APX VSS sg13_lv_nmos w=10u l=0.13u ng=1  ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc11ap_2 MC1_1APX XP cap_cmim w=5.6u l=14.29u                   ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc1_1ap MC1_1AP MC1_1AP TB1 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc1_1ap MC1_1AP MC1_1AP TB1 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xdnmc1_1apx MC1_1APX MC1_1APX TB1 VSS sg13_lv_nmos w=0.15u l=0.5u ; middle node to TB when on, turns itself off near VSS
xdpmc1_1apx MC1_1APX MC1_1APX TB1 VDD sg13_lv_pmos w=0.15u l=0.5u ; middle node to TB when off
xpdmc1_1apx MC1_1APX P1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; empties both middle nodes through the closed switch
xuc11bp_1 AP MC1_1BP cap_cmim w=5.6u l=14.29u                    ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc11bp MC1_1BP T1 MC1_1BPX VSS sg13_lv_nmos w=10u l=0.13u ng=1  ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc11bp_2 MC1_1BPX XP cap_cmim w=5.6u l=14.29u                   ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc1_1bp MC1_1BP MC1_1BP TB1 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc1_1bp MC1_1BP MC1_1BP TB1 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xdnmc1_1bpx MC1_1BPX MC1_1BPX TB1 VSS sg13_lv_nmos w=0.15u l=0.5u ; middle node to TB when on, turns itself off near VSS
xdpmc1_1bpx MC1_1BPX MC1_1BPX TB1 VDD sg13_lv_pmos w=0.15u l=0.5u ; middle node to TB when off
xpdmc1_1bpx MC1_1BPX P1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; empties both middle nodes through the closed switch
xuc22p_1 OUTP MC2_2P cap_cmim w=5.6u l=27.67u                    ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc22p MC2_2P T2 MC2_2PX VSS sg13_lv_nmos w=20u l=0.13u ng=2     ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc22p_2 MC2_2PX XP cap_cmim w=5.6u l=27.67u                     ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc2_2p MC2_2P MC2_2P TB2 VSS sg13_lv_nmos w=0.15u l=0.5u      ; middle node to TB when on, turns itself off near VSS
xdpmc2_2p MC2_2P MC2_2P TB2 VDD sg13_lv_pmos w=0.15u l=0.5u      ; middle node to TB when off
xdnmc2_2px MC2_2PX MC2_2PX TB2 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc2_2px MC2_2PX MC2_2PX TB2 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xpdmc2_2px MC2_2PX P2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; empties both middle nodes through the closed switch
xuc12ap_1 AP MC1_2AP cap_cmim w=5.6u l=27.67u                    ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc12ap MC1_2AP T2 MC1_2APX VSS sg13_lv_nmos w=20u l=0.13u ng=2  ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc12ap_2 MC1_2APX XP cap_cmim w=5.6u l=27.67u                   ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc1_2ap MC1_2AP MC1_2AP TB2 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc1_2ap MC1_2AP MC1_2AP TB2 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xdnmc1_2apx MC1_2APX MC1_2APX TB2 VSS sg13_lv_nmos w=0.15u l=0.5u ; middle node to TB when on, turns itself off near VSS
xdpmc1_2apx MC1_2APX MC1_2APX TB2 VDD sg13_lv_pmos w=0.15u l=0.5u ; middle node to TB when off
xpdmc1_2apx MC1_2APX P2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; empties both middle nodes through the closed switch
xuc12bp_1 AP MC1_2BP cap_cmim w=5.6u l=27.67u                    ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc12bp MC1_2BP T2 MC1_2BPX VSS sg13_lv_nmos w=20u l=0.13u ng=2  ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc12bp_2 MC1_2BPX XP cap_cmim w=5.6u l=27.67u                   ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc1_2bp MC1_2BP MC1_2BP TB2 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc1_2bp MC1_2BP MC1_2BP TB2 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xdnmc1_2bpx MC1_2BPX MC1_2BPX TB2 VSS sg13_lv_nmos w=0.15u l=0.5u ; middle node to TB when on, turns itself off near VSS
xdpmc1_2bpx MC1_2BPX MC1_2BPX TB2 VDD sg13_lv_pmos w=0.15u l=0.5u ; middle node to TB when off
xpdmc1_2bpx MC1_2BPX P2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; empties both middle nodes through the closed switch
xuc23p_1 OUTP MC2_3P cap_cmim w=5.6u l=54.43u                    ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc23p MC2_3P T3 MC2_3PX VSS sg13_lv_nmos w=40u l=0.13u ng=4     ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc23p_2 MC2_3PX XP cap_cmim w=5.6u l=54.43u                     ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc2_3p MC2_3P MC2_3P TB3 VSS sg13_lv_nmos w=0.15u l=0.5u      ; middle node to TB when on, turns itself off near VSS
xdpmc2_3p MC2_3P MC2_3P TB3 VDD sg13_lv_pmos w=0.15u l=0.5u      ; middle node to TB when off
xdnmc2_3px MC2_3PX MC2_3PX TB3 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc2_3px MC2_3PX MC2_3PX TB3 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xpdmc2_3px MC2_3PX P3 VSS VSS sg13_lv_nmos w=1u l=0.13u          ; empties both middle nodes through the closed switch
xuc13ap_1 AP MC1_3AP cap_cmim w=5.6u l=54.43u                    ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc13ap MC1_3AP T3 MC1_3APX VSS sg13_lv_nmos w=40u l=0.13u ng=4  ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc13ap_2 MC1_3APX XP cap_cmim w=5.6u l=54.43u                   ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc1_3ap MC1_3AP MC1_3AP TB3 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc1_3ap MC1_3AP MC1_3AP TB3 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xdnmc1_3apx MC1_3APX MC1_3APX TB3 VSS sg13_lv_nmos w=0.15u l=0.5u ; middle node to TB when on, turns itself off near VSS
xdpmc1_3apx MC1_3APX MC1_3APX TB3 VDD sg13_lv_pmos w=0.15u l=0.5u ; middle node to TB when off
xpdmc1_3apx MC1_3APX P3 VSS VSS sg13_lv_nmos w=1u l=0.13u        ; empties both middle nodes through the closed switch
xuc13bp_1 AP MC1_3BP cap_cmim w=5.6u l=54.43u                    ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc13bp MC1_3BP T3 MC1_3BPX VSS sg13_lv_nmos w=40u l=0.13u ng=4  ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc13bp_2 MC1_3BPX XP cap_cmim w=5.6u l=54.43u                   ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc1_3bp MC1_3BP MC1_3BP TB3 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc1_3bp MC1_3BP MC1_3BP TB3 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xdnmc1_3bpx MC1_3BPX MC1_3BPX TB3 VSS sg13_lv_nmos w=0.15u l=0.5u ; middle node to TB when on, turns itself off near VSS
xdpmc1_3bpx MC1_3BPX MC1_3BPX TB3 VDD sg13_lv_pmos w=0.15u l=0.5u ; middle node to TB when off
xpdmc1_3bpx MC1_3BPX P3 VSS VSS sg13_lv_nmos w=1u l=0.13u        ; empties both middle nodes through the closed switch

* HALF N
xmpn PCN GPN SP VDD sg13_lv_pmos w=800u l=0.13u ng=80            ; input pMOS, weak inversion for gm/Id near 19
xmpcn OUTN VCP PCN VDD sg13_lv_pmos w=300u l=0.3u ng=30          ; cascode, the short input devices have little gain of their own
xmncn OUTN VCN NCN VSS sg13_lv_nmos w=100u l=0.3u ng=10          ; cascode, lv nMOS gm/gds is about 20 at any length
xmnn NCN GNN SN VSS sg13_lv_nmos w=320u l=0.15u ng=32            ; input nMOS, weak inversion for gm/Id near 19
xccpn GPN XN cap_cmim w=75u l=75u                                ; about 8.4 pF, keeps 85% of X on the pMOS gate
xrbpn VBP GPN VSS rppd w=0.5u l=194u                             ; 100 kohm, about 0.9 us with the coupling capacitor
xccnn GNN XN cap_cmim w=55u l=55u                                ; about 4.5 pF, keeps 85% of X on the nMOS gate
xrbnn VBN GNN VSS rppd w=0.5u l=362u                             ; about 190 kohm, the time constant of the pMOS gate, so both gates settle together after power-up
xrinn INN RIN VSS rppd w=1u l=113u                               ; Rin, from the input-to-DAC ratio of the trim bench on the extracted resonator at tt
xtgnn RIN TESTB XN VSS sg13_lv_nmos w=80u l=0.13u ng=8           ; input switch, about 0.9 kohm at slow_cold
xtgpn RIN TEST XN VDD sg13_lv_pmos w=40u l=0.13u ng=4            ; input switch, pMOS half
xr2an OUTN R2N VSS rppd w=2u l=18.5u                             ; R2 is two R1 units in series
xr2bn R2N XN VSS rppd w=2u l=18.5u                               ; R2 is two R1 units in series
xc2n OUTN XN cap_cmim w=20u l=20.38u                             ; fixed part of C2, shortened for the wiring on OUT and A (extracted trim, tt)
xc1an AN XN cap_cmim w=20u l=20.38u                              ; C1 is two C2 plates
xc1bn AN XN cap_cmim w=20u l=20.38u                              ; C1 is two C2 plates
xr1n AN OUTP VSS rppd w=2u l=18.5u                               ; R1, 2.4 kohm
xrqn AN OUTP VSS rppd w=0.5u l=11.5u                             ; RQ, about 5.9 kohm, balances the damping of codes 0 and 15 (extracted trim, tt)
xrtn AN RTN VSS rppd w=0.5u l=52.3u                              ; RT, about 27 kohm, negative damping in TEST
xtsn RTN TEST OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=4           ; RT switch, about 1.1 kohm at slow_cold; no pMOS half, whose junction would load node A through RT
xuc20n_1 OUTN MC2_0N cap_cmim w=5.6u l=7.6u                      ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc20n MC2_0N T0 MC2_0NX VSS sg13_lv_nmos w=5u l=0.13u ng=1      ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc20n_2 MC2_0NX XN cap_cmim w=5.6u l=7.6u                       ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc2_0n MC2_0N MC2_0N TB0 VSS sg13_lv_nmos w=0.15u l=0.5u      ; middle node to TB when on, turns itself off near VSS
xdpmc2_0n MC2_0N MC2_0N TB0 VDD sg13_lv_pmos w=0.15u l=0.5u      ; middle node to TB when off
xdnmc2_0nx MC2_0NX MC2_0NX TB0 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc2_0nx MC2_0NX MC2_0NX TB0 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xpdmc2_0nx MC2_0NX P0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u        ; empties both middle nodes through the closed switch
xuc10an_1 AN MC1_0AN cap_cmim w=5.6u l=7.6u                      ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc10an MC1_0AN T0 MC1_0ANX VSS sg13_lv_nmos w=5u l=0.13u ng=1   ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc10an_2 MC1_0ANX XN cap_cmim w=5.6u l=7.6u                     ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc1_0an MC1_0AN MC1_0AN TB0 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc1_0an MC1_0AN MC1_0AN TB0 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xdnmc1_0anx MC1_0ANX MC1_0ANX TB0 VSS sg13_lv_nmos w=0.15u l=0.5u ; middle node to TB when on, turns itself off near VSS
xdpmc1_0anx MC1_0ANX MC1_0ANX TB0 VDD sg13_lv_pmos w=0.15u l=0.5u ; middle node to TB when off
xpdmc1_0anx MC1_0ANX P0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; empties both middle nodes through the closed switch
xuc10bn_1 AN MC1_0BN cap_cmim w=5.6u l=7.6u                      ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc10bn MC1_0BN T0 MC1_0BNX VSS sg13_lv_nmos w=5u l=0.13u ng=1   ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc10bn_2 MC1_0BNX XN cap_cmim w=5.6u l=7.6u                     ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc1_0bn MC1_0BN MC1_0BN TB0 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc1_0bn MC1_0BN MC1_0BN TB0 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xdnmc1_0bnx MC1_0BNX MC1_0BNX TB0 VSS sg13_lv_nmos w=0.15u l=0.5u ; middle node to TB when on, turns itself off near VSS
xdpmc1_0bnx MC1_0BNX MC1_0BNX TB0 VDD sg13_lv_pmos w=0.15u l=0.5u ; middle node to TB when off
xpdmc1_0bnx MC1_0BNX P0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; empties both middle nodes through the closed switch
xuc21n_1 OUTN MC2_1N cap_cmim w=5.6u l=14.29u                    ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc21n MC2_1N T1 MC2_1NX VSS sg13_lv_nmos w=10u l=0.13u ng=1     ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc21n_2 MC2_1NX XN cap_cmim w=5.6u l=14.29u                     ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc2_1n MC2_1N MC2_1N TB1 VSS sg13_lv_nmos w=0.15u l=0.5u      ; middle node to TB when on, turns itself off near VSS
xdpmc2_1n MC2_1N MC2_1N TB1 VDD sg13_lv_pmos w=0.15u l=0.5u      ; middle node to TB when off
xdnmc2_1nx MC2_1NX MC2_1NX TB1 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc2_1nx MC2_1NX MC2_1NX TB1 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xpdmc2_1nx MC2_1NX P1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u        ; empties both middle nodes through the closed switch
xuc11an_1 AN MC1_1AN cap_cmim w=5.6u l=14.29u                    ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc11an MC1_1AN T1 MC1_1ANX VSS sg13_lv_nmos w=10u l=0.13u ng=1  ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc11an_2 MC1_1ANX XN cap_cmim w=5.6u l=14.29u                   ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc1_1an MC1_1AN MC1_1AN TB1 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc1_1an MC1_1AN MC1_1AN TB1 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xdnmc1_1anx MC1_1ANX MC1_1ANX TB1 VSS sg13_lv_nmos w=0.15u l=0.5u ; middle node to TB when on, turns itself off near VSS
xdpmc1_1anx MC1_1ANX MC1_1ANX TB1 VDD sg13_lv_pmos w=0.15u l=0.5u ; middle node to TB when off
xpdmc1_1anx MC1_1ANX P1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; empties both middle nodes through the closed switch
xuc11bn_1 AN MC1_1BN cap_cmim w=5.6u l=14.29u                    ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc11bn MC1_1BN T1 MC1_1BNX VSS sg13_lv_nmos w=10u l=0.13u ng=1  ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc11bn_2 MC1_1BNX XN cap_cmim w=5.6u l=14.29u                   ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc1_1bn MC1_1BN MC1_1BN TB1 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc1_1bn MC1_1BN MC1_1BN TB1 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xdnmc1_1bnx MC1_1BNX MC1_1BNX TB1 VSS sg13_lv_nmos w=0.15u l=0.5u ; middle node to TB when on, turns itself off near VSS
xdpmc1_1bnx MC1_1BNX MC1_1BNX TB1 VDD sg13_lv_pmos w=0.15u l=0.5u ; middle node to TB when off
xpdmc1_1bnx MC1_1BNX P1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; empties both middle nodes through the closed switch
xuc22n_1 OUTN MC2_2N cap_cmim w=5.6u l=27.67u                    ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc22n MC2_2N T2 MC2_2NX VSS sg13_lv_nmos w=20u l=0.13u ng=2     ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc22n_2 MC2_2NX XN cap_cmim w=5.6u l=27.67u                     ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc2_2n MC2_2N MC2_2N TB2 VSS sg13_lv_nmos w=0.15u l=0.5u      ; middle node to TB when on, turns itself off near VSS
xdpmc2_2n MC2_2N MC2_2N TB2 VDD sg13_lv_pmos w=0.15u l=0.5u      ; middle node to TB when off
xdnmc2_2nx MC2_2NX MC2_2NX TB2 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc2_2nx MC2_2NX MC2_2NX TB2 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xpdmc2_2nx MC2_2NX P2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; empties both middle nodes through the closed switch
xuc12an_1 AN MC1_2AN cap_cmim w=5.6u l=27.67u                    ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc12an MC1_2AN T2 MC1_2ANX VSS sg13_lv_nmos w=20u l=0.13u ng=2  ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc12an_2 MC1_2ANX XN cap_cmim w=5.6u l=27.67u                   ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc1_2an MC1_2AN MC1_2AN TB2 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc1_2an MC1_2AN MC1_2AN TB2 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xdnmc1_2anx MC1_2ANX MC1_2ANX TB2 VSS sg13_lv_nmos w=0.15u l=0.5u ; middle node to TB when on, turns itself off near VSS
xdpmc1_2anx MC1_2ANX MC1_2ANX TB2 VDD sg13_lv_pmos w=0.15u l=0.5u ; middle node to TB when off
xpdmc1_2anx MC1_2ANX P2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; empties both middle nodes through the closed switch
xuc12bn_1 AN MC1_2BN cap_cmim w=5.6u l=27.67u                    ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc12bn MC1_2BN T2 MC1_2BNX VSS sg13_lv_nmos w=20u l=0.13u ng=2  ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc12bn_2 MC1_2BNX XN cap_cmim w=5.6u l=27.67u                   ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc1_2bn MC1_2BN MC1_2BN TB2 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc1_2bn MC1_2BN MC1_2BN TB2 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xdnmc1_2bnx MC1_2BNX MC1_2BNX TB2 VSS sg13_lv_nmos w=0.15u l=0.5u ; middle node to TB when on, turns itself off near VSS
xdpmc1_2bnx MC1_2BNX MC1_2BNX TB2 VDD sg13_lv_pmos w=0.15u l=0.5u ; middle node to TB when off
xpdmc1_2bnx MC1_2BNX P2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; empties both middle nodes through the closed switch
xuc23n_1 OUTN MC2_3N cap_cmim w=5.6u l=54.43u                    ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc23n MC2_3N T3 MC2_3NX VSS sg13_lv_nmos w=40u l=0.13u ng=4     ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc23n_2 MC2_3NX XN cap_cmim w=5.6u l=54.43u                     ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc2_3n MC2_3N MC2_3N TB3 VSS sg13_lv_nmos w=0.15u l=0.5u      ; middle node to TB when on, turns itself off near VSS
xdpmc2_3n MC2_3N MC2_3N TB3 VDD sg13_lv_pmos w=0.15u l=0.5u      ; middle node to TB when off
xdnmc2_3nx MC2_3NX MC2_3NX TB3 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc2_3nx MC2_3NX MC2_3NX TB3 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xpdmc2_3nx MC2_3NX P3 VSS VSS sg13_lv_nmos w=1u l=0.13u          ; empties both middle nodes through the closed switch
xuc13an_1 AN MC1_3AN cap_cmim w=5.6u l=54.43u                    ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc13an MC1_3AN T3 MC1_3ANX VSS sg13_lv_nmos w=40u l=0.13u ng=4  ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc13an_2 MC1_3ANX XN cap_cmim w=5.6u l=54.43u                   ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc1_3an MC1_3AN MC1_3AN TB3 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc1_3an MC1_3AN MC1_3AN TB3 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xdnmc1_3anx MC1_3ANX MC1_3ANX TB3 VSS sg13_lv_nmos w=0.15u l=0.5u ; middle node to TB when on, turns itself off near VSS
xdpmc1_3anx MC1_3ANX MC1_3ANX TB3 VDD sg13_lv_pmos w=0.15u l=0.5u ; middle node to TB when off
xpdmc1_3anx MC1_3ANX P3 VSS VSS sg13_lv_nmos w=1u l=0.13u        ; empties both middle nodes through the closed switch
xuc13bn_1 AN MC1_3BN cap_cmim w=5.6u l=54.43u                    ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xsc13bn MC1_3BN T3 MC1_3BNX VSS sg13_lv_nmos w=40u l=0.13u ng=4  ; trim switch, 5u per C2 unit for R*C*w0 under 0.005
xuc13bn_2 MC1_3BNX XN cap_cmim w=5.6u l=54.43u                   ; trim plate, 2*Cu per C2 unit, binary plus 0.91 um for its middle-node wiring (extracted trim, tt)
xdnmc1_3bn MC1_3BN MC1_3BN TB3 VSS sg13_lv_nmos w=0.15u l=0.5u   ; middle node to TB when on, turns itself off near VSS
xdpmc1_3bn MC1_3BN MC1_3BN TB3 VDD sg13_lv_pmos w=0.15u l=0.5u   ; middle node to TB when off
xdnmc1_3bnx MC1_3BNX MC1_3BNX TB3 VSS sg13_lv_nmos w=0.15u l=0.5u ; middle node to TB when on, turns itself off near VSS
xdpmc1_3bnx MC1_3BNX MC1_3BNX TB3 VDD sg13_lv_pmos w=0.15u l=0.5u ; middle node to TB when off
xpdmc1_3bnx MC1_3BNX P3 VSS VSS sg13_lv_nmos w=1u l=0.13u        ; empties both middle nodes through the closed switch

* COMMON-MODE SENSE AND LEVEL SHIFTS
* The shift currents meet at CMD, so only their mismatch reaches the sense.
xrs1 OUTP CMS VSS rppd w=0.5u l=97u                              ; sense, 50 kohm per output
xrs2 OUTN CMS VSS rppd w=0.5u l=97u                              ; sense, 50 kohm per output
xrg CMS CMD VSS rppd w=1u l=4u                                   ; link across which cm_loop inserts its probe
xmsu GTN VBL VDD VDD sg13_lv_pmos w=4u l=1u ng=1                 ; 10 uA shift current
xrsn GTN CMD VSS rppd w=0.5u l=45.6u                             ; 235 mV up for the nMOS gate
xrsp CMD GTP VSS rppd w=0.5u l=51.4u                             ; 265 mV down for the pMOS gate
xmsd GTP IBIAS VSS VSS sg13_lv_nmos w=1u l=1u                    ; 10 uA shift current

* SELF-BIASING DEVICES
* One triode device for both halves on each side, so the differential signal
* cancels at SP and SN and only the common mode is degenerated.
xmtp SP GTP VDD VDD sg13_lv_pmos w=100u l=0.13u ng=10            ; about 85 mV at tt, gate near VDD/2 - 0.27 V
xmtn SN GTN VSS VSS sg13_lv_nmos w=32u l=0.13u ng=4              ; about 75 mV at tt, gate near VDD/2 + 0.24 V

* LOGIC
* A newly closed unit keeps its middle nodes near VDD - |Vtp| from the open
* state, and the diodes alone stop near the nMOS threshold. A pulse on P after
* each rising trim bit pulls them to VSS. A pull-down that stays on costs Q,
* since its channel loads the middle node at 40 MHz.
xmti TESTB TEST VSS VSS sg13_lv_nmos w=1u l=0.13u                ; TEST inverter
xmtip TESTB TEST VDD VDD sg13_lv_pmos w=2u l=0.13u               ; TEST inverter
xmb0n TB0 TRIM0 VSS VSS sg13_lv_nmos w=1u l=0.13u                ; TB, the inverted trim bit
xmb0p TB0 TRIM0 VDD VDD sg13_lv_pmos w=2u l=0.13u                ; TB, the inverted trim bit
xmc0n T0 TB0 VSS VSS sg13_lv_nmos w=2u l=0.13u                   ; T, buffered trim bit for the switch gates
xmc0p T0 TB0 VDD VDD sg13_lv_pmos w=4u l=0.13u                   ; T, buffered trim bit for the switch gates
xrd0 T0 D0 VSS rppd w=0.5u l=388u                                ; 200 kohm, delays D behind T
xcd0 VSS D0 VSS VSS sg13_lv_nmos w=5u l=5u                       ; delay capacitor, 25 um2 of gate
xmp0a PN0 TB0 VDD VDD sg13_lv_pmos w=1u l=0.13u                  ; P = NOR(TB, D), high from the rise of T until D follows
xmp0b P0 D0 PN0 VDD sg13_lv_pmos w=1u l=0.13u
xmn0a P0 TB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmn0b P0 D0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb1n TB1 TRIM1 VSS VSS sg13_lv_nmos w=1u l=0.13u                ; TB, the inverted trim bit
xmb1p TB1 TRIM1 VDD VDD sg13_lv_pmos w=2u l=0.13u                ; TB, the inverted trim bit
xmc1n T1 TB1 VSS VSS sg13_lv_nmos w=2u l=0.13u                   ; T, buffered trim bit for the switch gates
xmc1p T1 TB1 VDD VDD sg13_lv_pmos w=4u l=0.13u                   ; T, buffered trim bit for the switch gates
xrd1 T1 D1 VSS rppd w=0.5u l=388u                                ; 200 kohm, delays D behind T
xcd1 VSS D1 VSS VSS sg13_lv_nmos w=5u l=5u                       ; delay capacitor, 25 um2 of gate
xmp1a PN1 TB1 VDD VDD sg13_lv_pmos w=1u l=0.13u                  ; P = NOR(TB, D), high from the rise of T until D follows
xmp1b P1 D1 PN1 VDD sg13_lv_pmos w=1u l=0.13u
xmn1a P1 TB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmn1b P1 D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb2n TB2 TRIM2 VSS VSS sg13_lv_nmos w=1u l=0.13u                ; TB, the inverted trim bit
xmb2p TB2 TRIM2 VDD VDD sg13_lv_pmos w=2u l=0.13u                ; TB, the inverted trim bit
xmc2n T2 TB2 VSS VSS sg13_lv_nmos w=2u l=0.13u                   ; T, buffered trim bit for the switch gates
xmc2p T2 TB2 VDD VDD sg13_lv_pmos w=4u l=0.13u                   ; T, buffered trim bit for the switch gates
xrd2 T2 D2 VSS rppd w=0.5u l=388u                                ; 200 kohm, delays D behind T
xcd2 VSS D2 VSS VSS sg13_lv_nmos w=5u l=5u                       ; delay capacitor, 25 um2 of gate
xmp2a PN2 TB2 VDD VDD sg13_lv_pmos w=1u l=0.13u                  ; P = NOR(TB, D), high from the rise of T until D follows
xmp2b P2 D2 PN2 VDD sg13_lv_pmos w=1u l=0.13u
xmn2a P2 TB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmn2b P2 D2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmb3n TB3 TRIM3 VSS VSS sg13_lv_nmos w=1u l=0.13u                ; TB, the inverted trim bit
xmb3p TB3 TRIM3 VDD VDD sg13_lv_pmos w=2u l=0.13u                ; TB, the inverted trim bit
xmc3n T3 TB3 VSS VSS sg13_lv_nmos w=2u l=0.13u                   ; T, buffered trim bit for the switch gates
xmc3p T3 TB3 VDD VDD sg13_lv_pmos w=4u l=0.13u                   ; T, buffered trim bit for the switch gates
xrd3 T3 D3 VSS rppd w=0.5u l=388u                                ; 200 kohm, delays D behind T
xcd3 VSS D3 VSS VSS sg13_lv_nmos w=5u l=5u                       ; delay capacitor, 25 um2 of gate
xmp3a PN3 TB3 VDD VDD sg13_lv_pmos w=1u l=0.13u                  ; P = NOR(TB, D), high from the rise of T until D follows
xmp3b P3 D3 PN3 VDD sg13_lv_pmos w=1u l=0.13u
xmn3a P3 TB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmn3b P3 D3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends resonator
