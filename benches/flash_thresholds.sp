Flash thresholds in the running state, through the buffers
* SUPPLY AND BIAS
* The buffers and the flash have their own supply sources, which read their power.
vdd vdd 0 {vdd}
vdd_buffers vdd_buffers 0 {vdd}
vdd_flash vdd_flash 0 {vdd}
iref vdd iref 20u
xbias iref ibr vbp vbc vbn ibl vdd 0 bias

* CLOCK, RISING EVERY 6.25 NS FROM 6.25 NS
vclk clk_src 0 pulse(0 {vdd} 6.225n 50p 50p 3.075n 6.25n)
rclk clk_src clk 50

* RESONATOR OUTPUTS
* Each clock presents the trial level of the next comparator, 5 ns ahead of
* its edge, so every comparator decides once a round while the others keep
* the inputs and the ladder moving. The first round brings the flash into
* its running state. The second round climbs and the third descends, and
* each searches its own level, because a comparator remembers a little of
* the level one clock before. Their mean is the threshold.
.param u0=-0.24 u1=-0.16 u2=-0.08 u3=0 u4=0.08 u5=0.16 u6=0.24
.param d0=-0.24 d1=-0.16 d2=-0.08 d3=0 d4=0.08 d5=0.16 d6=0.24
vop op_src 0 dc {vdd/2} ac 0.5 pwl(
+ 0 {vdd/2} 1.25n {vdd/2} 1.30n {vdd/2+u0/2} 7.50n {vdd/2+u0/2}
+ 7.55n {vdd/2+u1/2} 13.75n {vdd/2+u1/2} 13.80n {vdd/2+u2/2} 20.00n {vdd/2+u2/2}
+ 20.05n {vdd/2+u3/2} 26.25n {vdd/2+u3/2} 26.30n {vdd/2+u4/2} 32.50n {vdd/2+u4/2}
+ 32.55n {vdd/2+u5/2} 38.75n {vdd/2+u5/2} 38.80n {vdd/2+u6/2} 45.00n {vdd/2+u6/2}
+ 45.05n {vdd/2+u0/2} 51.25n {vdd/2+u0/2} 51.30n {vdd/2+u1/2} 57.50n {vdd/2+u1/2}
+ 57.55n {vdd/2+u2/2} 63.75n {vdd/2+u2/2} 63.80n {vdd/2+u3/2} 70.00n {vdd/2+u3/2}
+ 70.05n {vdd/2+u4/2} 76.25n {vdd/2+u4/2} 76.30n {vdd/2+u5/2} 82.50n {vdd/2+u5/2}
+ 82.55n {vdd/2+u6/2} 88.75n {vdd/2+u6/2} 88.80n {vdd/2+d6/2} 95.00n {vdd/2+d6/2}
+ 95.05n {vdd/2+d5/2} 101.25n {vdd/2+d5/2} 101.30n {vdd/2+d4/2} 107.50n {vdd/2+d4/2}
+ 107.55n {vdd/2+d3/2} 113.75n {vdd/2+d3/2} 113.80n {vdd/2+d2/2} 120.00n {vdd/2+d2/2}
+ 120.05n {vdd/2+d1/2} 126.25n {vdd/2+d1/2} 126.30n {vdd/2+d0/2})
von on_src 0 dc {vdd/2} ac -0.5 pwl(
+ 0 {vdd/2} 1.25n {vdd/2} 1.30n {vdd/2-u0/2} 7.50n {vdd/2-u0/2}
+ 7.55n {vdd/2-u1/2} 13.75n {vdd/2-u1/2} 13.80n {vdd/2-u2/2} 20.00n {vdd/2-u2/2}
+ 20.05n {vdd/2-u3/2} 26.25n {vdd/2-u3/2} 26.30n {vdd/2-u4/2} 32.50n {vdd/2-u4/2}
+ 32.55n {vdd/2-u5/2} 38.75n {vdd/2-u5/2} 38.80n {vdd/2-u6/2} 45.00n {vdd/2-u6/2}
+ 45.05n {vdd/2-u0/2} 51.25n {vdd/2-u0/2} 51.30n {vdd/2-u1/2} 57.50n {vdd/2-u1/2}
+ 57.55n {vdd/2-u2/2} 63.75n {vdd/2-u2/2} 63.80n {vdd/2-u3/2} 70.00n {vdd/2-u3/2}
+ 70.05n {vdd/2-u4/2} 76.25n {vdd/2-u4/2} 76.30n {vdd/2-u5/2} 82.50n {vdd/2-u5/2}
+ 82.55n {vdd/2-u6/2} 88.75n {vdd/2-u6/2} 88.80n {vdd/2-d6/2} 95.00n {vdd/2-d6/2}
+ 95.05n {vdd/2-d5/2} 101.25n {vdd/2-d5/2} 101.30n {vdd/2-d4/2} 107.50n {vdd/2-d4/2}
+ 107.55n {vdd/2-d3/2} 113.75n {vdd/2-d3/2} 113.80n {vdd/2-d2/2} 120.00n {vdd/2-d2/2}
+ 120.05n {vdd/2-d1/2} 126.25n {vdd/2-d1/2} 126.30n {vdd/2-d0/2})
rop op_src outp 1k
ron on_src outn 1k

* SIMULATOR
* At reltol 1e-3 the flash inputs at the decision edges moved by less than
* 10 uV against 1e-4 (a scratch run of the threshold search, tt), and the
* run takes half the time.
.options reltol=1e-3

* BUFFERS AND FLASH
.include ../ip/flash.spice
xbufp outp qp 0 0 0 0 vbn vdd_buffers 0 buffer
xbufn outn qn 0 0 0 0 vbn vdd_buffers 0 buffer
xflash qp qn clk d6 d5 d4 d3 d2 d1 d0 db6 db5 db4 db3 db2 db1 db0 ibl vdd_flash 0 flash
cw_qp qp 0 4f   ; buffer to flash
cw_qn qn 0 4f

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
save qp qn d0 d1 d2 d3 d4 d5 d6 i(vdd_buffers) i(vdd_flash) xflash.ref6 xflash.ref0

* BISECTION
* Each search runs on the level at the buffer input, within 100 mV of its
* nominal threshold, and reads the threshold at the flash input.
let nominal = (vector(7) - 3)*0.08
let edge_low = nominal - 0.1
let low_up = edge_low
let high_up = edge_low + 0.2
let low_down = edge_low
let high_down = edge_low + 0.2
let trial_up = vector(7)
let trial_down = vector(7)
let flash_up = vector(7)
let flash_down = vector(7)
let decision_up = vector(7)
let decision_down = vector(7)
let at_flash = vector(7)
let flash_power_mw = 0
let buffer_power_mw = 0
let stopped = 0
let step = 0
let ladder_step = 0

* LADDER AT REST
* The operating point has the clock low and every comparator in reset, so
* the ladder carries its mirrored current alone. Its step moves with the rppd
* corner, as R2 and the DAC current set the loop coefficient.
op
let ladder_step = (v(xflash.ref6) - v(xflash.ref0))/3

* SEARCH
while step < 11
  let trial_up = (low_up + high_up)/2
  let trial_down = (low_down + high_down)/2
  let level = trial_up[0]
  alterparam u0 = $&level
  let level = trial_down[0]
  alterparam d0 = $&level
  let level = trial_up[1]
  alterparam u1 = $&level
  let level = trial_down[1]
  alterparam d1 = $&level
  let level = trial_up[2]
  alterparam u2 = $&level
  let level = trial_down[2]
  alterparam d2 = $&level
  let level = trial_up[3]
  alterparam u3 = $&level
  let level = trial_down[3]
  alterparam d3 = $&level
  let level = trial_up[4]
  alterparam u4 = $&level
  let level = trial_down[4]
  alterparam d4 = $&level
  let level = trial_up[5]
  alterparam u5 = $&level
  let level = trial_down[5]
  alterparam d5 = $&level
  let level = trial_up[6]
  alterparam u6 = $&level
  let level = trial_down[6]
  alterparam d6 = $&level
  reset
  tran 20p 137.50n 0 250p
  let last = length(time) - 1
  if time[last] < 137.4e-9
    let stopped = stopped + 1
  end
  meas tran supply find v(vdd) at=1n
  meas tran flash_current avg i(vdd_flash) from=50n to=137.5n
  meas tran buffer_current avg i(vdd_buffers) from=50n to=137.5n
  let flash_power_mw = -flash_current*supply*1000
  let buffer_power_mw = -buffer_current*supply*1000
  meas tran q find v(d0) at=53.1250n
  meas tran p find v(qp) at=49.97n
  meas tran n find v(qn) at=49.97n
  let decision_up[0] = q
  let flash_up[0] = p - n
  meas tran q find v(d1) at=59.3750n
  meas tran p find v(qp) at=56.22n
  meas tran n find v(qn) at=56.22n
  let decision_up[1] = q
  let flash_up[1] = p - n
  meas tran q find v(d2) at=65.6250n
  meas tran p find v(qp) at=62.47n
  meas tran n find v(qn) at=62.47n
  let decision_up[2] = q
  let flash_up[2] = p - n
  meas tran q find v(d3) at=71.8750n
  meas tran p find v(qp) at=68.72n
  meas tran n find v(qn) at=68.72n
  let decision_up[3] = q
  let flash_up[3] = p - n
  meas tran q find v(d4) at=78.1250n
  meas tran p find v(qp) at=74.97n
  meas tran n find v(qn) at=74.97n
  let decision_up[4] = q
  let flash_up[4] = p - n
  meas tran q find v(d5) at=84.3750n
  meas tran p find v(qp) at=81.22n
  meas tran n find v(qn) at=81.22n
  let decision_up[5] = q
  let flash_up[5] = p - n
  meas tran q find v(d6) at=90.6250n
  meas tran p find v(qp) at=87.47n
  meas tran n find v(qn) at=87.47n
  let decision_up[6] = q
  let flash_up[6] = p - n
  meas tran q find v(d6) at=96.8750n
  meas tran p find v(qp) at=93.72n
  meas tran n find v(qn) at=93.72n
  let decision_down[6] = q
  let flash_down[6] = p - n
  meas tran q find v(d5) at=103.1250n
  meas tran p find v(qp) at=99.97n
  meas tran n find v(qn) at=99.97n
  let decision_down[5] = q
  let flash_down[5] = p - n
  meas tran q find v(d4) at=109.3750n
  meas tran p find v(qp) at=106.22n
  meas tran n find v(qn) at=106.22n
  let decision_down[4] = q
  let flash_down[4] = p - n
  meas tran q find v(d3) at=115.6250n
  meas tran p find v(qp) at=112.47n
  meas tran n find v(qn) at=112.47n
  let decision_down[3] = q
  let flash_down[3] = p - n
  meas tran q find v(d2) at=121.8750n
  meas tran p find v(qp) at=118.72n
  meas tran n find v(qn) at=118.72n
  let decision_down[2] = q
  let flash_down[2] = p - n
  meas tran q find v(d1) at=128.1250n
  meas tran p find v(qp) at=124.97n
  meas tran n find v(qn) at=124.97n
  let decision_down[1] = q
  let flash_down[1] = p - n
  meas tran q find v(d0) at=134.3750n
  meas tran p find v(qp) at=131.22n
  meas tran n find v(qn) at=131.22n
  let decision_down[0] = q
  let flash_down[0] = p - n
  let k = 0
  while k < 7
    if decision_up[k] > supply/2
      let high_up[k] = trial_up[k]
    else
      let low_up[k] = trial_up[k]
    end
    if decision_down[k] > supply/2
      let high_down[k] = trial_down[k]
    else
      let low_down[k] = trial_down[k]
    end
    let k = k + 1
  end
  let step = step + 1
end

* A failed meas keeps its old value, so a transient that stopped early
* prints no thresholds at all.
if stopped > 0
  echo "transients stopped early: $&stopped"
  quit
end

* THRESHOLDS
* A search that ends within 1 mV of its window is counted, because it
* reports the window and not the threshold.
let at_flash = (flash_up + flash_down)/2
echo "flash_power_mw = $&flash_power_mw"
echo "buffer_power_mw = $&buffer_power_mw"
let error_mv = (at_flash - nominal)*1000
let kickback_mv = (at_flash - (vector(7) - 3)*ladder_step)*1000
let memory_mv = abs(flash_up - flash_down)/2*1000
let at_bound = 0
let k = 0
while k < 7
  if trial_up[k] - edge_low[k] < 0.001
    let at_bound = at_bound + 1
  end
  if edge_low[k] + 0.2 - trial_up[k] < 0.001
    let at_bound = at_bound + 1
  end
  if trial_down[k] - edge_low[k] < 0.001
    let at_bound = at_bound + 1
  end
  if edge_low[k] + 0.2 - trial_down[k] < 0.001
    let at_bound = at_bound + 1
  end
  let k = k + 1
end
let value = at_flash[0]*1000
echo "threshold0_mv = $&value"
let value = at_flash[1]*1000
echo "threshold1_mv = $&value"
let value = at_flash[2]*1000
echo "threshold2_mv = $&value"
let value = at_flash[3]*1000
echo "threshold3_mv = $&value"
let value = at_flash[4]*1000
echo "threshold4_mv = $&value"
let value = at_flash[5]*1000
echo "threshold5_mv = $&value"
let value = at_flash[6]*1000
echo "threshold6_mv = $&value"
let worst = vecmax(abs(error_mv))
echo "threshold_error_max_mv = $&worst"
let value = ladder_step*1000
echo "ladder_step_mv = $&value"
let worst = vecmax(abs(kickback_mv))
echo "kickback_error_max_mv = $&worst"
let worst = vecmax(memory_mv)
echo "memory_max_mv = $&worst"
echo "search_at_bound = $&at_bound"

* BUFFER GAIN AT 40 MHZ
* The buffers are AC-coupled, so a held level sags. The thresholds through
* the buffers are taken with their gain at 40 MHz.
ac lin 1 40meg 40meg
let buffer_gain = mag((v(qp) - v(qn))/(v(outp) - v(outn)))
echo "buffer_gain = $&buffer_gain"
let value = at_flash[0]/buffer_gain*1000
echo "through0_mv = $&value"
let value = at_flash[1]/buffer_gain*1000
echo "through1_mv = $&value"
let value = at_flash[2]/buffer_gain*1000
echo "through2_mv = $&value"
let value = at_flash[3]/buffer_gain*1000
echo "through3_mv = $&value"
let value = at_flash[4]/buffer_gain*1000
echo "through4_mv = $&value"
let value = at_flash[5]/buffer_gain*1000
echo "through5_mv = $&value"
let value = at_flash[6]/buffer_gain*1000
echo "through6_mv = $&value"
.endc
.end
