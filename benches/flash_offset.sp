Flash comparator offset by bisection, outer (k = 6) and middle (k = 3)
* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 20u
xbias iref ibr vbp vbc vbn ibl vdd 0 bias


* CLOCK
* The first edge decides the outer comparator, the second the middle one.
* The high phase is shortened to keep each bisection step short.
vclk clks 0 pulse(0 {vdd} 0.1n 50p 50p 1.4n 4.6n)
rclk clks clk 50

* INPUT
* The flash is driven by its own buffers, because the comparators kick their
* inputs and the threshold depends on how hard. The search steps the buffer
* input, and the threshold is read at the flash input.
.param vouter=0.23 vmiddle=0
vdiff diff 0 pwl(0 {vouter} 1.8n {vouter} 1.85n {vmiddle})
einp inps 0 vol='vdd/2 + v(diff)/2'
einn inns 0 vol='vdd/2 - v(diff)/2'
rinp inps bip 50
rinn inns bin 50
xbufp bip inp vdd 0 buffer
xbufn bin inn vdd 0 buffer

* FLASH
xladder ibl ref6 ref5 ref4 ref3 ref2 ref1 ref0 vdd 0 ladder
xrcp inp ref3 0 rppd w=0.5u l=38u b=0
xrcn inn ref3 0 rppd w=0.5u l=38u b=0
xcmp0 inp inn ref0 ref6 clk d0 db0 vdd 0 strongarm
xcmp1 inp inn ref1 ref5 clk d1 db1 vdd 0 strongarm
xcmp2 inp inn ref2 ref4 clk d2 db2 vdd 0 strongarm
xcmp3 inp inn ref3 ref3 clk d3 db3 vdd 0 strongarm
xcmp4 inp inn ref4 ref2 clk d4 db4 vdd 0 strongarm
xcmp5 inp inn ref5 ref1 clk d5 db5 vdd 0 strongarm
xcmp6 inp inn ref6 ref0 clk d6 db6 vdd 0 strongarm
cw_inp inp 0 8f  ; wire
cw_inn inn 0 8f  ; wire
cw_clk clk 0 10f ; wire

* DAC SWITCH DRIVER LOADS
cl_d6 d6 0 12f
cl_db6 db6 0 12f
cl_d3 d3 0 12f
cl_db3 db3 0 12f
cl_d5 d5 0 12f
cl_db5 db5 0 12f
cl_d4 d4 0 12f
cl_db4 db4 0 12f
cl_d2 d2 0 12f
cl_db2 db2 0 12f
cl_d1 d1 0 12f
cl_db1 db1 0 12f
cl_d0 d0 0 12f
cl_db0 db0 0 12f

.control
set num_threads=1
save d6 d3 inp inn vdd
let outer_low = 0.12
let outer_high = 0.48
let middle_low = -0.05
let middle_high = 0.05
let step = 0
while step < 11
  let outer_try = (outer_low + outer_high)/2
  let middle_try = (middle_low + middle_high)/2
  alterparam vouter = $&outer_try
  alterparam vmiddle = $&middle_try
  reset
  tran 50p 6n
  meas tran q6 find v(d6) at=1.75n
  meas tran q3 find v(d3) at=5.95n
  meas tran supply find v(vdd) at=1n
  if q6 > supply/2
    let outer_high = outer_try
  else
    let outer_low = outer_try
  end
  if q3 > supply/2
    let middle_high = middle_try
  else
    let middle_low = middle_try
  end
  let step = step + 1
end

* THRESHOLDS AT THE FLASH INPUT
* The last step ran within 0.2 mV of the final midpoints, so the flash input
* just before each edge gives the threshold. The outer range is wide because
* kickback expands the outer threshold at slow_cold, and a search that ends on
* a bound reports the bound.
meas tran outer_p find v(inp) at=0.09n
meas tran outer_n find v(inn) at=0.09n
meas tran middle_p find v(inp) at=4.69n
meas tran middle_n find v(inn) at=4.69n
let offset_mv = (outer_p - outer_n - 0.24)*1000
let offset_mid_mv = (middle_p - middle_n)*1000
echo "offset_mv = $&offset_mv"
echo "offset_mid_mv = $&offset_mid_mv"
.endc
.end
