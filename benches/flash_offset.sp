Outer flash comparator (k = 6) threshold and offset, running for six clocks at each step
* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 20u
xbias iref ibr vbp vbc vbn ibl vdd 0 bias

* CLOCK, RISING EVERY 6.25 NS FROM 0.5 NS
vclk clk_src 0 pulse(0 {vdd} 0.475n 50p 50p 3.075n 6.25n)
rclk clk_src clk 50

* FLASH INPUTS
* The level is driven at the flash input through 300 ohm and 50 fF, about the
* buffer's output impedance at 40 MHz and its output node, so the kickback
* moves the inputs as in the loop. The buffers are AC-coupled, so their own
* mismatch only shifts the loop's common offset and stays out of this figure.
* The control section replaces both sources at each step.
vop op_src 0 pwl(0 {vdd/2+0.12} 1 {vdd/2+0.12})
von on_src 0 pwl(0 {vdd/2-0.12} 1 {vdd/2-0.12})
rop op_src qp 300
ron on_src qn 300

* SIMULATOR
* The threshold moves with the integration error, so the step ceiling stays
* at 250 ps. Against reltol 1e-4 it read 1.2 mV higher at reltol 1e-3 (tt,
* seeds 1 and 29). At 500 ps it moved by a further 3.1 to 3.9 mV at
* fast_cold (seed 23), and at 1 ns by 6 mV at tt (scratch runs of this
* search in 11 steps).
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
* Five steps over 180 to 300 mV at the flash input leave a 3.75 mV interval,
* read at its midpoint. The window holds 4 sigma of a 10 mV offset on top of
* a 10 mV systematic threshold error (both rows' limits) on either side. A
* search whose final interval touches either end of the window may have its
* threshold outside, so it prints no figure.
let steps = 5
let window_low = 0.18
let window_high = 0.30
let low = window_low
let high = window_high
let trial = (low + high)/2
let stopped = 0

* RUNNING FLASH
* One transient runs all steps. It stops 2.2 ns after the sixth edge of each
* step, where the decision is read, and resumes with the next level. The
* level moves by a 50 ps ramp 3.5 ns after that edge, in the reset phase, so
* the first decision at the new level comes 2.75 ns later. The first stop
* reports 'Too many iterations without convergence' although the operating
* point converged by gmin stepping, and the later stops report a pause.
let clock = 6.25e-9
let edge = 0.475e-9 + 5*clock
let read_time = edge + 2.2e-9
let end_time = edge + (steps - 1)*6*clock + 2.4e-9

* INPUT DIVIDER
* The search runs on the level at the flash input. The sources are set from
* it through the DC divider of 300 ohm against the centre taps, so the window
* stays centred if the taps change. Every vector the transient uses is made
* before this operating point, which would otherwise hold it.
let supply = 0
let divider = 0
let level = 0
let plus = 0
let minus = 0
op
let supply = v(vdd)
let divider = (v(qp) - v(qn))/0.24
let level = trial/divider
let plus = supply/2 + level/2
let minus = supply/2 - level/2
alter @vop[pwl] = [ 0 $&plus 1 $&plus ]
alter @von[pwl] = [ 0 $&minus 1 $&minus ]
stop when time > $&read_time
tran 20p $&end_time 0 250p
let step = 0
while step < steps
  let last = length(time) - 1
  let reached = time[last]
  let ramp_start = edge + 3.5e-9
  if reached < read_time
    let stopped = stopped + 1
  end
  if reached > ramp_start
    let stopped = stopped + 1
  end
  meas tran decision find v(d6) at=$&read_time
  if decision > supply/2
    let high = trial
  else
    let low = trial
  end
  let step = step + 1
  if step < steps
    let trial = (low + high)/2
    let old_level = level
    let level = trial/divider
    let ramp_end = ramp_start + 50e-12
    let plus_old = supply/2 + old_level/2
    let minus_old = supply/2 - old_level/2
    let plus = supply/2 + level/2
    let minus = supply/2 - level/2
    alter @vop[pwl] = [ 0 $&plus_old $&ramp_start $&plus_old $&ramp_end $&plus ]
    alter @von[pwl] = [ 0 $&minus_old $&ramp_start $&minus_old $&ramp_end $&minus ]
    let edge = edge + 6*clock
    let read_time = edge + 2.2e-9
    delete all
    if step < steps - 1
      stop when time > $&read_time
    end
    resume
  end
end

* THRESHOLD
* The flash input is the source level less the sag through 300 ohm, so the
* midpoint of the final interval is scaled by their ratio just before the
* last edge.
let before_edge = edge - 5e-12
meas tran flash_p find v(qp) at=$&before_edge
meas tran flash_n find v(qn) at=$&before_edge
let ratio = (flash_p - flash_n)/level
let threshold_mv = ratio*(low + high)/2/divider*1000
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
