DAC cell mismatch: the current of each of the seven cells with node A at VDD/2
.param s0=0 s1=0 s2=0 s3=0 s4=0 s5=0 s6=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 20u
xbias iref ibr vbp vbc vbn ibl vdd 0 bias
xmibr ibr ibr 0 0 sg13_lv_nmos w=4u l=1u ng=2
xladder ibl ref6 ref5 ref4 ref3 ref2 ref1 ref0 vdd 0 ladder

* DATA THROUGH THE LATCH OUTPUT RESISTANCE
vd6 d6s 0 {s6*vdd}
vd5 d5s 0 {s5*vdd}
vd4 d4s 0 {s4*vdd}
vd3 d3s 0 {s3*vdd}
vd2 d2s 0 {s2*vdd}
vd1 d1s 0 {s1*vdd}
vd0 d0s 0 {s0*vdd}
vdb6 db6s 0 {(1-s6)*vdd}
vdb5 db5s 0 {(1-s5)*vdd}
vdb4 db4s 0 {(1-s4)*vdd}
vdb3 db3s 0 {(1-s3)*vdd}
vdb2 db2s 0 {(1-s2)*vdd}
vdb1 db1s 0 {(1-s1)*vdd}
vdb0 db0s 0 {(1-s0)*vdd}
rd6 d6s d6 1k
rd5 d5s d5 1k
rd4 d4s d4 1k
rd3 d3s d3 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rd0 d0s d0 1k
rdb6 db6s db6 1k
rdb5 db5s db5 1k
rdb4 db4s db4 1k
rdb3 db3s db3 1k
rdb2 db2s db2 1k
rdb1 db1s db1 1k
rdb0 db0s db0 1k
rtest test 0 1k

* DAC, NODE A HELD AT VDD/2 THROUGH THE AMMETERS
.include ../ip/dac.spice
xdac d6 d5 d4 d3 d2 d1 d0 db6 db5 db4 db3 db2 db1 db0 test vbp vbc vbn ap an vdd 0 dac
vap ap 0 {vdd/2}
van an 0 {vdd/2}

.control
* Each cell in turn is steered to AP. Its current is the rise of the AP
* current over the state with every cell on AN.
op
let base = vap#branch
set base_value = "$&base"
alterparam s0=1
reset
op
let iu0_ua = abs(vap#branch - $base_value)*1e6
echo "iu0_ua = $&iu0_ua"
set iu0 = "$&iu0_ua"
alterparam s0=0
alterparam s1=1
reset
op
let iu1_ua = abs(vap#branch - $base_value)*1e6
echo "iu1_ua = $&iu1_ua"
set iu1 = "$&iu1_ua"
alterparam s1=0
alterparam s2=1
reset
op
let iu2_ua = abs(vap#branch - $base_value)*1e6
echo "iu2_ua = $&iu2_ua"
set iu2 = "$&iu2_ua"
alterparam s2=0
alterparam s3=1
reset
op
let iu3_ua = abs(vap#branch - $base_value)*1e6
echo "iu3_ua = $&iu3_ua"
set iu3 = "$&iu3_ua"
alterparam s3=0
alterparam s4=1
reset
op
let iu4_ua = abs(vap#branch - $base_value)*1e6
echo "iu4_ua = $&iu4_ua"
set iu4 = "$&iu4_ua"
alterparam s4=0
alterparam s5=1
reset
op
let iu5_ua = abs(vap#branch - $base_value)*1e6
echo "iu5_ua = $&iu5_ua"
set iu5 = "$&iu5_ua"
alterparam s5=0
alterparam s6=1
reset
op
let iu6_ua = abs(vap#branch - $base_value)*1e6
echo "iu6_ua = $&iu6_ua"
set iu6 = "$&iu6_ua"

* SPREAD OVER THE SEVEN CELLS OF THIS SAMPLE
let cells = vector(7)
let cells[0] = $iu0
let cells[1] = $iu1
let cells[2] = $iu2
let cells[3] = $iu3
let cells[4] = $iu4
let cells[5] = $iu5
let cells[6] = $iu6
let iu_mean_ua = mean(cells)
let iu_spread_pct = sqrt(mean((cells - iu_mean_ua)^2)*7/6)/iu_mean_ua*100
echo "iu_mean_ua = $&iu_mean_ua"
echo "iu_spread_pct = $&iu_spread_pct"
.endc
.end
