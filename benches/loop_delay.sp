Excess loop delay: buffer lag at 40 MHz and clock edge to DAC current
* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 20u
xbias iref ibr vbp vbc vbn ibl vdd 0 bias

* RESONATOR OUTPUTS
* 20 mV differential below zero, then above it before the second clock edge, so that only the MSB flips there.
vop op_src 0 dc {vdd/2} pwl(0 {vdd/2-0.01} 5n {vdd/2-0.01} 5.05n {vdd/2+0.01}) ac 0.5
von on_src 0 dc {vdd/2} pwl(0 {vdd/2+0.01} 5n {vdd/2+0.01} 5.05n {vdd/2-0.01}) ac -0.5
rop op_src outp 1k
ron on_src outn 1k

* CLOCK, RISING AT 2 NS AND 8.25 NS
vclk clk_src 0 pulse(0 {vdd} 1.975n 50p 50p 3.075n 6.25n)
rclk clk_src clk 50

* QUANTIZER AND DAC
.include ../ip/flash.spice
.include ../ip/dac.spice
xbufp outp qp vdd 0 buffer
xbufn outn qn vdd 0 buffer
xflash qp qn clk d6 d5 d4 d3 d2 d1 d0 db6 db5 db4 db3 db2 db1 db0 ibl vdd 0 flash
xdac d6 d5 d4 d3 d2 d1 d0 db6 db5 db4 db3 db2 db1 db0 0 vbp vbc vbn ap an vdd 0 dac

* NODE A HELD AT VDD/2 THROUGH THE AMMETERS
vap ap 0 {vdd/2}
van an 0 {vdd/2}

.control
save v(vdd) v(clk) v(d3) i(vap) v(qp) v(qn) v(outp) v(outn)
ac lin 3 39.9meg 40.1meg
let lag = -cph((v(qp) - v(qn))/(v(outp) - v(outn)))
meas ac buffer_lag find lag at=40meg
let buffer_ns = buffer_lag/(2*pi*40e6)*1e9
echo "buffer_ns = $&buffer_ns"
tran 5p 14n
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran t_edge when v(clk)=half rise=2
meas tran i_before avg i(vap) from=7n to=8.2n
meas tran i_after avg i(vap) from=12n to=14n
let i_mid = (i_before + i_after)/2
meas tran t_dac when i(vap)=i_mid td=8.2n cross=last
let clock_to_dac_ns = (t_dac - t_edge)*1e9
let eld_ns = clock_to_dac_ns + ac1.buffer_ns
let step_ua = abs(i_after - i_before)*1e6
echo "clock_to_dac_ns = $&clock_to_dac_ns"
echo "eld_ns = $&eld_ns"
echo "dac_step_ua = $&step_ua"
.endc
.end
