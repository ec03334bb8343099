Resonator output common mode at idle
* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 20u
xbias iref ibr vbp vbc vbn ibl vdd 0 bias

* QUIET INPUT, CODE 6, NORMAL MODE
vcm cm 0 {vdd/2}
rsp cm inp 50
rsn cm inn 50
vt3 t3 0 0
vt2 t2 0 {vdd}
vt1 t1 0 {vdd}
vt0 t0 0 0
vts ts 0 0

* LOADS: DAC AT CODE 4, BUFFERS, FLASH WITH ITS CLOCK LOW
.include ../ip/dac.spice
.include ../ip/flash.spice
vdhi dhi 0 {vdd}
vclk clk 0 0
xdac 0 0 0 dhi dhi dhi dhi dhi dhi dhi 0 0 0 0 ts vbp vbc vbn ap an vdd 0 dac
xbufp outp bop 0 0 0 0 vbn vdd 0 buffer
xbufn outn bon 0 0 0 0 vbn vdd 0 buffer
xflash bop bon clk q6 q5 q4 q3 q2 q1 q0 qb6 qb5 qb4 qb3 qb2 qb1 qb0 ibl vdd 0 flash

* The resonator has a supply of its own, so that its power can be read.
vddr vddr 0 {vdd}
xdut inp inn ap an outp outn t3 t2 t1 t0 ts ibr vddr 0 resonator

.control
set num_threads=1
save v(outp) v(outn) v(vdd) i(vdd) i(vddr)
tran 1n 2u
let cmo = (v(outp) + v(outn))/2
meas tran cm_avg avg cmo from=1.5u to=2u
meas tran vdd_avg avg v(vdd) from=1.5u to=2u
meas tran idd_avg avg i(vdd) from=1.5u to=2u
meas tran idr_avg avg i(vddr) from=1.5u to=2u
let cm_error_mv = abs(cm_avg - vdd_avg/2)*1000
let cm_mv = cm_avg*1000
let supply_ma = -(idd_avg + idr_avg)*1000
let resonator_mw = -idr_avg*vdd_avg*1000
echo "cm_error_mv = $&cm_error_mv"
echo "cm_mv = $&cm_mv"
echo "supply_ma = $&supply_ma"
echo "resonator_mw = $&resonator_mw"
.endc
.end
