Excess loop delay and DAC edge spread over the comparator overdrive
* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 20u
xbias iref ibr vbp vbc vbn ibl vdd 0 bias

* CLOCK, RISING AT 2 NS AND 8.25 NS
vclk clk_src 0 pulse(0 {vdd} 1.975n 50p 50p 3.075n 6.25n)
rclk clk_src clk 50

* FLASH INPUT
* The first edge sets D3 low (high for a falling step) at the level before,
* and the second edge decides the overdrive. The level before is held
* within 40 mV of zero, so that no other comparator sits at its threshold.
.param overdrive=0.02 before=-0.02
vop op_src 0 dc {vdd/2} ac 0.5 pwl(0 {vdd/2} 0.5n {vdd/2} 0.55n {vdd/2+before/2} 5n {vdd/2+before/2} 5.05n {vdd/2+overdrive/2})
von on_src 0 dc {vdd/2} ac -0.5 pwl(0 {vdd/2} 0.5n {vdd/2} 0.55n {vdd/2-before/2} 5n {vdd/2-before/2} 5.05n {vdd/2-overdrive/2})
rop op_src outp 1k
ron on_src outn 1k

* QUANTIZER AND DAC
.include ../ip/flash.spice
.include ../ip/dac.spice
xbufp outp qp 0 0 0 0 vbn vdd 0 buffer
xbufn outn qn 0 0 0 0 vbn vdd 0 buffer
xflash qp qn clk d6 d5 d4 d3 d2 d1 d0 db6 db5 db4 db3 db2 db1 db0 ibl vdd 0 flash
xdac d6 d5 d4 d3 d2 d1 d0 db6 db5 db4 db3 db2 db1 db0 0 vbp vbc vbn dap dan vdd 0 dac
cw_qp qp 0 4f
cw_qn qn 0 4f
cw_d6 d6 0 3f
cw_d5 d5 0 3f
cw_d4 d4 0 3f
cw_d3 d3 0 3f
cw_d2 d2 0 3f
cw_d1 d1 0 3f
cw_d0 d0 0 3f
cw_db6 db6 0 3f
cw_db5 db5 0 3f
cw_db4 db4 0 3f
cw_db3 db3 0 3f
cw_db2 db2 0 3f
cw_db1 db1 0 3f
cw_db0 db0 0 3f

* RESONATOR AT NODE A, CODE 6, QUIET INPUT
* The zero-volt sources only read the DAC current into node A.
vmap dap ap 0
vman dan an 0
vcm cm 0 {vdd/2}
rsp cm rinp 50
rsn cm rinn 50
vt3 t3 0 0
vt2 t2 0 {vdd}
vt1 t1 0 {vdd}
vt0 t0 0 0
xres rinp rinn ap an outp_r outn_r t3 t2 t1 t0 0 ibr vdd 0 resonator

* RESONATOR LOADS: BUFFERS AND A FLASH WITH ITS CLOCK LOW
* They take their bias from a second bias block, because the bias block has
* one ladder line.
iref_load vdd iref_load 20u
xbias_load iref_load ibr_load vbp_load vbc_load vbn_load ibl_load vdd 0 bias
vclk_load clk_load 0 0
xbufp_load outp_r qp_load 0 0 0 0 vbn_load vdd 0 buffer
xbufn_load outn_r qn_load 0 0 0 0 vbn_load vdd 0 buffer
xflash_load qp_load qn_load clk_load l6 l5 l4 l3 l2 l1 l0 lb6 lb5 lb4 lb3 lb2 lb1 lb0 ibl_load vdd 0 flash

.control
set num_threads=1
save v(clk) i(vmap) i(vman) v(qp) v(qn) v(outp) v(outn) v(vdd)

* SWEEP VECTORS
* Vectors made before the first analysis outlive the plots of each run.
compose magnitudes values 0.002 0.01 0.04 0.08
let delays = vector(8)
let overdrives = vector(8)
let buffer_ns = 0
let cell_step = 0
let size = 0
let level = 0
let start = 0
let run = 0
let index = 0

* BUFFER LAG AT 40 MHZ
ac lin 1 40meg 40meg
let buffer_ns = -cph((v(qp) - v(qn))/(v(outp) - v(outn)))/(2*pi*40e6)*1e9
echo "buffer_ns = $&buffer_ns"

* OVERDRIVE SWEEP
* Both signs at 2 to 80 mV. The edge is the 50% point of one cell step in
* the differential current into node A, which holds the turn-on and the
* turn-off of the cell. The step is taken from the 40 mV run of the same
* sign, because at 80 mV a second cell may follow.
foreach sign 1 -1
  let index = 0
  while index < 4
    let size = magnitudes[index]
    let level = $sign*size
    let start = -1*level
    if size > 0.04
      let start = -0.04*level/size
    end
    alterparam overdrive = $&level
    alterparam before = $&start
    reset
    tran 5p 12n 0 20p
    meas tran supply find v(vdd) at=1n
    let half = supply/2
    meas tran t_edge when v(clk)=half rise=2
    let into_a = i(vmap) - i(vman)
    meas tran i_before avg into_a from=7.2n to=8.2n
    meas tran i_after avg into_a from=10n to=11n
    meas tran flash_p find v(qp) at=8.22n
    meas tran flash_n find v(qn) at=8.22n
    if size < 0.05
      let cell_step = i_after - i_before
    end
    let middle = i_before + cell_step/2
    meas tran t_dac when into_a=middle cross=1 td=8.25n
    let delays[run] = t_dac - t_edge
    let overdrives[run] = flash_p - flash_n
    let delay_ps = (t_dac - t_edge)*1e12
    let flash_mv = (flash_p - flash_n)*1000
    echo "overdrive $&level V at the buffer input, $&flash_mv mV at the flash, clock to DAC $&delay_ps ps"
    let run = run + 1
    let index = index + 1
  end
end

* FIGURES
* eld_ns takes the mean delay over the sweep, eld_max_ns the slowest point,
* and edge_spread_ps the rms deviation from the mean.
let mean_delay = mean(delays)
let spread = sqrt(mean((delays - mean_delay)^2))
let edge_spread_ps = spread*1e12
let clock_to_dac_ns = mean_delay*1e9
let clock_to_dac_max_ns = vecmax(delays)*1e9
let eld_ns = clock_to_dac_ns + buffer_ns
let eld_max_ns = clock_to_dac_max_ns + buffer_ns
let step_ua = abs(cell_step)/2*1e6
echo "clock_to_dac_ns = $&clock_to_dac_ns"
echo "clock_to_dac_max_ns = $&clock_to_dac_max_ns"
echo "eld_ns = $&eld_ns"
echo "eld_max_ns = $&eld_max_ns"
echo "edge_spread_ps = $&edge_spread_ps"
echo "dac_step_ua = $&step_ua"
.endc
.end
