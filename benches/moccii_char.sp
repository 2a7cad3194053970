* moccii small-signal figures at the quiescent point
.param k=0.545

vdd avdd 0 {vdd}
vss avss 0 0

* stand-in for the bias block (one nMOS mirror output)
ibias ibias avss dc 5u

* stand-in for the agnd block
vagnd analog_ground 0 {vdd*k}

* X into its 50 kohm integrator resistor, current sensed by vix
vix x xload dc 0
xrx xload analog_ground avss res_50k
iinj 0 x dc 0 ac 0

* Y and the Z outputs at their levels in the filter, reset at the centre below
vy y 0 dc {vdd*k-0.26} ac 0
vzp1 zp1 0 dc {vdd*k-0.26} ac 0
vzp2 zp2 0 dc {vdd*k-0.26}
vzn zn 0 dc {vdd*k}

xdut y x zp1 zp2 zn ibias avdd avss moccii

.control
save v(x) v(y) v(analog_ground) i(vix) i(vzp1) i(vzp2) i(vzn) i(vdd)

* QUIESCENT POINT
op
repeat 3
  let ycentre = v(y) + (v(analog_ground) - v(x)) / 0.9
  set ycentre = "$&ycentre"
  alter vy dc = $ycentre
  op
end
alter vzp1 dc = $ycentre
alter vzp2 dc = $ycentre
op
let idd = -i(vdd) * 1e6
let iq = @m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
echo "idd_ua = $&idd"
echo "iq_ua = $&iq"

* X RESISTANCE
* 1 A of ac current is pushed into x, so the pin delivers i(vix) - 1.
alter iinj acmag = 1
ac dec 5 10 100
let ipin = i(vix) - 1
let rx = -real(v(x)[0]) / real(ipin[0])
set rx = "$&rx"
echo "rx_ohm = $&rx"
alter iinj acmag = 0

* CURRENT GAINS AND BETA
* zn is the inverting copy, so alpha_zn is near -1.
alter vy acmag = 1
ac dec 20 10 1g
let gain_zp1 = i(vzp1) / i(vix)
let gain_zp2 = i(vzp2) / i(vix)
let gain_zn = i(vzn) / i(vix)
let alpha_zp1 = real(gain_zp1[0])
let alpha_zp2 = real(gain_zp2[0])
let alpha_zn = real(gain_zn[0])
let beta = real(v(x)[0] + $rx * i(vix)[0])
echo "alpha_zp1 = $&alpha_zp1"
echo "alpha_zp2 = $&alpha_zp2"
echo "alpha_zn = $&alpha_zn"
echo "beta = $&beta"

* The -3 dB point of I_zp1/I_X is taken against its low-frequency value. The
* peaking above it shows the margin of the level-shifted mirror loop.
let relative = abs(gain_zp1) / abs(alpha_zp1)
meas ac pole_hz when relative = 0.70711 fall = 1
let alpha_pole_mhz = pole_hz / 1e6
echo "alpha_pole_mhz = $&alpha_pole_mhz"
let peaking_db = db(vecmax(relative))
echo "alpha_peaking_db = $&peaking_db"
alter vy acmag = 0

* OUTPUT RESISTANCE
alter vzp1 acmag = 1
ac dec 5 10 100
let rout_zp1_mohm = 1 / abs(i(vzp1)[0]) / 1e6
echo "rout_zp1_mohm = $&rout_zp1_mohm"
.endc
.end
