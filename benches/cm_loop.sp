Resonator common-mode loop gain, Tian's method
* The loop is broken between the output sense (xdut.cms) and the level shifts
* (xdut.cmd). The probe's voltage source sits across xdut.xrg, the only link
* between them, so that resistor carries no current into either node and needs
* no opening. The extracted netlist renames the resistor but keeps both nets.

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

xdut inp inn ap an outp outn t3 t2 t1 t0 ts ibr vdd 0 resonator

* PROBE
vinj xdut.cmd xdut.cms dc 0 ac 1
iinj 0 xdut.cmd dc 0 ac 0

.control
set num_threads=1
op
ac dec 40 1k 1g
let tv = -v(xdut.cms)/v(xdut.cmd)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 1g
let iy = i(vinj)
let ti = iy/(1 - iy)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let treal = real(t)
meas ac t_dc_db find vdb(t) at=1k
meas ac t_dc_real find treal at=1k
meas ac f_unity when tmag=1 fall=1
meas ac ph_unity find tph at=f_unity
meas ac f_last when tmag=1 fall=last
meas ac ph_last find tph at=f_last

* MARGIN AND SIGN
* Above the gate-bias poles the loop gain flattens near one and can cross it
* more than once, so the margin is the lower of the first and last crossing.
* A loop that returns the probe with the wrong sign has no phase margin, however
* its phase looks at the crossing.
let loop_sign = 1
let pm_deg = 180 + ph_unity
if ph_last < ph_unity
  let pm_deg = 180 + ph_last
end
if t_dc_real < 0
  let loop_sign = -1
  let pm_deg = 0
end
let f_unity_khz = f_unity/1e3
echo "pm_deg = $&pm_deg"
let f_last_khz = f_last/1e3
echo "f_unity_khz = $&f_unity_khz"
echo "f_last_khz = $&f_last_khz"
echo "dc_gain_db = $&t_dc_db"
echo "loop_sign = $&loop_sign"
.endc
.end
