Resonator trim sweep, all 16 codes in normal and test mode

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 20u
xbias iref ibr vbp vbc vbn ibl vdd 0 bias

* INPUT AT MID SUPPLY, 1 V DIFFERENTIAL FOR THE INPUT-PATH RUN
vcm cm 0 {vdd/2}
vsp sp cm dc 0 ac 0
vsn sn cm dc 0 ac 0 180
rsp sp inp 50
rsn sn inn 50

* CONTROLS, SET FROM THE CONTROL SECTION
* Altering the sources needs no reset, which would parse the netlist again
* (about 2.7 s a code on the extracted resonator).
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vts ts 0 0

* DAC CURRENT, AND THE DAC AT CODE 4, BUFFERS AND FLASH AS LOADS
iap 0 ap dc 0 ac 0.5
ian 0 an dc 0 ac -0.5
.include ../ip/dac.spice
.include ../ip/flash.spice
vdhi dhi 0 {vdd}
vclk clk 0 0
xdac 0 0 0 dhi dhi dhi dhi dhi dhi dhi 0 0 0 0 ts vbp vbc vbn ap an vdd 0 dac
xbufp outp bop 0 0 0 0 vbn vdd 0 buffer
xbufn outn bon 0 0 0 0 vbn vdd 0 buffer
xflash bop bon clk q6 q5 q4 q3 q2 q1 q0 qb6 qb5 qb4 qb3 qb2 qb1 qb0 ibl vdd 0 flash

xdut inp inn ap an outp outn t3 t2 t1 t0 ts ibr vdd 0 resonator

.control
set num_threads=1
* Every operating point of this circuit needs a homotopy, because plain
* Newton iterations give up. Source stepping alone finds it in about 100
* iterations against 315 for gmin stepping (tt, code 6).
option noopiter
option gminsteps=0
let supply = @vdd[dc]

* SWEEP SIZES
* The fine sweeps run at 20 kHz. Their windows hold the half-power points down
* to a Q of 20 in the normal mode and of 8 in TEST. The whole-IP benches'
* trim search takes the normal mode alone and no tone prediction.
set modes = ( 0 1 )
set coarse_points = 111
set fine_points = 201
let fine_half_span = 2e6
set test_fine_points = 401
let test_fine_half_span = 4e6
set tone_prediction = 1

let gmin = 1e9
let f_previous = 0
let f_before = 0
let predicted = 0
let half_span = 0
let fstart = 0
let fstop = 0
let points = 0
let nearest = 0
let fnear_mhz = 40
let distance = 1e9
echo "mode code f_mhz q gain_40mhz zpk_ohm" > trim_data.txt
foreach mode $modes
  let level = $mode*supply
  alter @vts[dc] = level
  let code = 0
  while code < 16
    let bit0 = code - 2*floor(code/2)
    let bit1 = floor(code/2) - 2*floor(code/4)
    let bit2 = floor(code/4) - 2*floor(code/8)
    let bit3 = floor(code/8)
    let level = bit0*supply
    alter @vt0[dc] = level
    let level = bit1*supply
    alter @vt1[dc] = level
    let level = bit2*supply
    alter @vt2[dc] = level
    let level = bit3*supply
    alter @vt3[dc] = level

    * WINDOW
    * From code 1 on, one sweep at 20 kHz around the centre predicted from the
    * codes before, stretched to reach 40 MHz, gives f0, Q and the gain, so
    * each code needs one operating point. A peak that lands within half the
    * span of either end is swept again as code 0 is: a coarse sweep finds
    * the peak and the gain at 40 MHz, and a fine one around it gives f0 and Q.
    let half_span = fine_half_span
    set points_text = "$fine_points"
    if $mode = 1
      let half_span = test_fine_half_span
      set points_text = "$test_fine_points"
    end
    let predicted = 0
    if code > 0
      let f_guess = f_previous*0.967
      if code > 1
        let f_guess = f_previous*f_previous/f_before
      end
      let fstart = f_guess - half_span
      if fstart > 40e6
        let fstart = 40e6
      end
      let fstart = 40e6 - 20e3*ceil((40e6 - fstart)/20e3)
      let fstop = f_guess + half_span
      if fstop < 40e6
        let fstop = 40e6
      end
      let points = ceil((fstop - fstart)/20e3) + 1
      let fstop = fstart + (points - 1)*20e3
      ac lin $&points $&fstart $&fstop
      let g = mag(v(outp)/v(xdut.xp))
      meas ac gain_fine find g at=40e6
      set gain_text = "$&gain_fine"
      let zm = mag(v(outp) - v(outn))
      meas ac fpk max_at zm
      if fpk - fstart > half_span/2
        if fstop - fpk > half_span/2
          let predicted = 1
        end
      end
    end
    if predicted = 0
      ac lin $coarse_points 20meg 75meg
      let g = mag(v(outp)/v(xdut.xp))
      meas ac gain_coarse find g at=40e6
      set gain_text = "$&gain_coarse"
      let zm = mag(v(outp) - v(outn))
      meas ac fcoarse max_at zm
      let fstart = fcoarse - half_span
      let fstop = fcoarse + half_span
      ac lin $points_text $&fstart $&fstop
    end
    let g40 = $gain_text
    let zd = v(outp) - v(outn)
    let zm = mag(zd)
    let zr = real(zd)
    meas ac fpk max_at zm
    meas ac zpk max zm
    let lim = zpk/sqrt(2)
    meas ac flo when zm=lim rise=1
    meas ac fhi when zm=lim fall=1
    meas ac zr0 find zr at=fpk
    let q = -zr0/abs(zr0)*fpk/(fhi - flo)
    let fmhz = fpk/1e6
    let f_before = f_previous
    let f_previous = fpk
    echo "$mode $&code $&fmhz $&q $&g40 $&zpk" >> trim_data.txt
    if $mode = 0
      if g40 < gmin
        let gmin = g40
      end
      if abs(fmhz - 40) < distance
        let distance = abs(fmhz - 40)
        let nearest = code
        let fnear_mhz = fmhz
      end
      echo "f_code$&code = $&fmhz"
      echo "q_code$&code = $&q"
      echo "gain_code$&code = $&g40"
    else
      echo "ftest_code$&code = $&fmhz"
      echo "qtest_code$&code = $&q"
    end
    destroy
    let code = code + 1
  end
end
echo "gain_40mhz = $&gmin"
if $tone_prediction = 0
  quit
end

* TONE LEVEL PREDICTED AT THE CODE NEAREST 40 MHZ
* At the centre the loop makes the DAC current cancel the input, so the tone
* is the input times the ratio of the input path to the DAC path, over the
* NRZ hold at fs/4, against the DAC full scale of 7 Iu (5 uA).
alter @vts[dc] = 0
let bit0 = nearest - 2*floor(nearest/2)
let bit1 = floor(nearest/2) - 2*floor(nearest/4)
let bit2 = floor(nearest/4) - 2*floor(nearest/8)
let bit3 = floor(nearest/8)
let level = bit0*supply
alter @vt0[dc] = level
let level = bit1*supply
alter @vt1[dc] = level
let level = bit2*supply
alter @vt2[dc] = level
let level = bit3*supply
alter @vt3[dc] = level
let fnear = fnear_mhz*1e6 - 2e6
let ffar = fnear_mhz*1e6 + 2e6
set window = "$&fnear $&ffar"
ac lin 201 $window
let zm = mag(v(outp) - v(outn))
meas ac fc max_at zm
meas ac z_dac find zm at=fc
set centre = "$&fc"
set dac_path = "$&z_dac"
alter @iap[acmag] = 0
alter @ian[acmag] = 0
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
ac lin 201 $window
let zm = mag(v(outp) - v(outn))
meas ac z_in find zm at=$centre
let hold = sin(pi/4)/(pi/4)
let input_peak = 0.495*10^(-6/20)
let full_scale = 7*5u
let tone_pred_dbfs = 20*log10(input_peak*z_in/$dac_path/hold/full_scale)
let input_to_dac_ua_per_v = z_in/$dac_path*1e6
echo "tone_code = $&nearest"
echo "input_to_dac_ua_per_v = $&input_to_dac_ua_per_v"
echo "tone_pred_dbfs = $&tone_pred_dbfs"
.endc
.end
