Outer flash comparator (k = 6) threshold and offset, running for six clocks at each step
* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 20u
xbias iref ibr vbp vbc vbn ibl vdd 0 bias

* CLOCK, RISING EVERY 6.25 NS FROM 2 NS
vclk clk_src 0 pulse(0 {vdd} 1.975n 50p 50p 3.075n 6.25n)
rclk clk_src clk 50

* FLASH INPUTS
* The level steps from zero at 0.5 ns and is held over six clocks, and the
* sixth decision counts. It is driven at the flash input through 300 ohm and
* 50 fF, about the buffer's output impedance at 40 MHz and its output node,
* so the kickback moves the inputs as in the loop. The buffers are AC-coupled, so their own mismatch
* only shifts the loop's common offset and stays out of this figure.
.param level=0.24
vop op_src 0 pwl(0 {vdd/2} 0.5n {vdd/2} 0.55n {vdd/2+level/2})
von on_src 0 pwl(0 {vdd/2} 0.5n {vdd/2} 0.55n {vdd/2-level/2})
rop op_src qp 300
ron on_src qn 300

* SIMULATOR
* At reltol 1e-3 the flash inputs at the decision edges moved by less than
* 10 uV against 1e-4 (a scratch run of the threshold search, tt), and the
* run takes half the time.
.options reltol=1e-3

* FLASH
.include ../ip/flash.spice
xflash qp qn clk d6 d5 d4 d3 d2 d1 d0 db6 db5 db4 db3 db2 db1 db0 ibl vdd 0 flash
cw_qp qp 0 50f  ; buffer output node and wire
cw_qn qn 0 50f

* DAC SWITCH DRIVERS AND THEIR WIRES
cl_d6 d6 0 15f
cl_db6 db6 0 15f
cl_d5 d5 0 15f
cl_db5 db5 0 15f
cl_d4 d4 0 15f
cl_db4 db4 0 15f
cl_d3 d3 0 15f
cl_db3 db3 0 15f
cl_d2 d2 0 15f
cl_db2 db2 0 15f
cl_d1 d1 0 15f
cl_db1 db1 0 15f
cl_d0 d0 0 15f
cl_db0 db0 0 15f

.control
set num_threads=1
save qp qn d6 vdd

* BISECTION
* Six steps over 160 to 400 mV at the source leave a 3.75 mV interval, read
* at its midpoint. The window holds 4 sigma of 12 mV either side of any
* systematic threshold from 208 to 352 mV. A search whose final interval
* touches either end of the window may have its threshold outside, so it
* prints no figure.
let window_low = 0.16
let window_high = 0.40
let low = window_low
let high = window_high
let trial = 0
let at_trial = 0
let stopped = 0
let step = 0
while step < 6
  let trial = (low + high)/2
  alterparam level = $&trial
  reset
  tran 20p 35.5n 0 250p
  let last = length(time) - 1
  if time[last] < 35.4e-9
    let stopped = stopped + 1
  end
  meas tran supply find v(vdd) at=1n
  meas tran decision find v(d6) at=35.4n
  meas tran flash_p find v(qp) at=33.22n
  meas tran flash_n find v(qn) at=33.22n
  let at_trial = flash_p - flash_n
  if decision > supply/2
    let high = trial
  else
    let low = trial
  end
  let step = step + 1
end

* THRESHOLD
* The flash input is the source level less the sag through 300 ohm, so the
* midpoint of the final interval is scaled by their ratio at the last step.
let threshold_mv = at_trial/trial*(low + high)/2*1000
let offset_mv = threshold_mv - 240
echo "threshold_mv = $&threshold_mv"
if stopped > 0
  echo "transients stopped early: $&stopped"
else
  if low > window_low
    if high < window_high
      echo "offset_mv = $&offset_mv"
    end
  end
end
.endc
.end
