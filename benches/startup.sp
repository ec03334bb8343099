Resonator start-up on a 1 us supply ramp
* SUPPLY RAMP AND BIAS
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 20u)
xbias iref ibr vbp vbc vbn ibl vdd 0 bias

* QUIET INPUT, CODE 15, NORMAL MODE
* The trim bits follow the supply, so every middle node starts where the ramp leaves it.
ecm cm 0 vdd 0 0.5
rsp cm inp 50
rsn cm inn 50
et3 t3 0 vdd 0 1
et2 t2 0 vdd 0 1
et1 t1 0 vdd 0 1
et0 t0 0 vdd 0 1
vts ts 0 0

* LOADS: DAC AT CODE 4, BUFFERS, FLASH WITH ITS CLOCK LOW
.include ../ip/dac.spice
.include ../ip/flash.spice
vclk clk 0 0
xdac 0 0 0 vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 ts vbp vbc vbn ap an vdd 0 dac
xbufp outp bop 0 0 0 0 vbn vdd 0 buffer
xbufn outn bon 0 0 0 0 vbn vdd 0 buffer
xflash bop bon clk q6 q5 q4 q3 q2 q1 q0 qb6 qb5 qb4 qb3 qb2 qb1 qb0 ibl vdd 0 flash

xdut inp inn ap an outp outn t3 t2 t1 t0 ts ibr vdd 0 resonator

.control
set num_threads=1
save v(outp) v(outn) v(vdd) v(xdut.mc2_0p) v(xdut.mc2_0px) v(xdut.mc2_3p) v(xdut.mc2_3px) v(xdut.mc1_0ap) v(xdut.mc1_0apx) v(xdut.mc1_3bp) v(xdut.mc1_3bpx) v(xdut.mc2_0n) v(xdut.mc1_3an)
tran 2n 4u uic

* SETTLING AGAINST VDD/2
* The last sample outside 40 mV gives the settling time, so a start that ends
* away from VDD/2 runs to the end of the record and fails.
let cm_error = abs((v(outp) + v(outn))/2 - v(vdd)/2)
let outside = cm_error gt 0.04
let t_last = maximum(time*outside)
let settle_ns = (t_last - 0.9u)*1e9
if settle_ns < 0
  let settle_ns = 0
end
meas tran cm_final_error avg cm_error from=3.8u to=4u
meas tran cm_peak_error max cm_error from=0.9u to=4u
let cm_final_error_mv = cm_final_error*1000
let cm_peak_error_mv = cm_peak_error*1000

* TRIM MIDDLE NODES AT THE END
meas tran mid_a find v(xdut.mc2_0p) at=4u
meas tran mid_b find v(xdut.mc2_0px) at=4u
meas tran mid_c find v(xdut.mc2_3p) at=4u
meas tran mid_d find v(xdut.mc2_3px) at=4u
meas tran mid_e find v(xdut.mc1_0ap) at=4u
meas tran mid_f find v(xdut.mc1_0apx) at=4u
meas tran mid_g find v(xdut.mc1_3bp) at=4u
meas tran mid_h find v(xdut.mc1_3bpx) at=4u
meas tran mid_i find v(xdut.mc2_0n) at=4u
meas tran mid_j find v(xdut.mc1_3an) at=4u
let mids = vector(10)
let mids[0] = mid_a
let mids[1] = mid_b
let mids[2] = mid_c
let mids[3] = mid_d
let mids[4] = mid_e
let mids[5] = mid_f
let mids[6] = mid_g
let mids[7] = mid_h
let mids[8] = mid_i
let mids[9] = mid_j
let trim_mid_mv = maximum(mids)*1000
echo "settle_ns = $&settle_ns"
echo "cm_final_error_mv = $&cm_final_error_mv"
echo "cm_peak_error_mv = $&cm_peak_error_mv"
echo "trim_mid_mv = $&trim_mid_mv"
.endc
.end
