.subckt putlock_band INP INN CLK IREF TRIM3 TRIM2 TRIM1 TRIM0 TEST D6 D5 D4 D3 D2 D1 D0 VDD VSS

* BIAS
xbias IREF IBR VBP VBC VBN IBL VDD VSS bias

* LOOP FILTER
xresonator INP INN AP AN OUTP OUTN TRIM3 TRIM2 TRIM1 TRIM0 TEST IBR VDD VSS resonator

* BUFFERS
xbufferp OUTP QP P1 P3 P4 P6 VBN VDD VSS buffer
xbuffern OUTN QN N1 N3 N4 N6 VBN VDD VSS buffer

* DITHER
* A rising P tap lowers QP and its N tap raises QN, so every tap enters the
* flash input with a negative weight.
xdither CLK TEST P1 P3 P4 P6 N1 N3 N4 N6 VDD VSS dither

* QUANTIZER
xflash QP QN CLK D6 D5 D4 D3 D2 D1 D0 DB6 DB5 DB4 DB3 DB2 DB1 DB0 IBL VDD VSS flash

* FEEDBACK DAC
xdac D6 D5 D4 D3 D2 D1 D0 DB6 DB5 DB4 DB3 DB2 DB1 DB0 TEST VBP VBC VBN AP AN VDD VSS dac

* WIRES BETWEEN BLOCKS
cw_outp OUTP VSS 2f       ; resonator to buffer, abutted
cw_outn OUTN VSS 2f
cw_qp QP VSS 4f           ; buffer to flash input, about 40 um
cw_qn QN VSS 4f
cw_ap AP VSS 1.5f         ; DAC to node A, abutted, counted in the 10 fF budget
cw_an AN VSS 1.5f
cw_d6 D6 VSS 3f           ; flash to DAC switch drivers, about 30 um each
cw_d5 D5 VSS 3f
cw_d4 D4 VSS 3f
cw_d3 D3 VSS 3f
cw_d2 D2 VSS 3f
cw_d1 D1 VSS 3f
cw_d0 D0 VSS 3f
cw_db6 DB6 VSS 3f
cw_db5 DB5 VSS 3f
cw_db4 DB4 VSS 3f
cw_db3 DB3 VSS 3f
cw_db2 DB2 VSS 3f
cw_db1 DB1 VSS 3f
cw_db0 DB0 VSS 3f
cw_p1 P1 VSS 4f           ; dither to buffers, about 40 um each
cw_p3 P3 VSS 4f
cw_p4 P4 VSS 4f
cw_p6 P6 VSS 4f
cw_n1 N1 VSS 4f
cw_n3 N3 VSS 4f
cw_n4 N4 VSS 4f
cw_n6 N6 VSS 4f
cw_clk CLK VSS 3f         ; clock branch to the dither generator
cw_ibr IBR VSS 5f         ; bias lines run across the core
cw_ibl IBL VSS 5f
.ends putlock_band
