* moccii window sweep of Y around its operating centre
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
iinj 0 x dc 0

* Y and the Z outputs at their levels in the filter, reset at the centre below
vy y 0 dc {vdd*k-0.26}
vzp1 zp1 0 dc {vdd*k-0.26}
vzp2 zp2 0 dc {vdd*k-0.26}
vzn zn 0 dc {vdd*k}

xdut y x zp1 zp2 zn ibias avdd avss moccii

.control
save v(x) v(y) v(analog_ground) i(vix) i(vy) i(vzp1)

* OPERATING CENTRE
* Y is moved until X sits at agnd. The loaded slope is near 0.9, so three steps
* bring X within a few microvolts.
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
let offset = v(x) - v(y)
set offset = "$&offset"
let offset_mv = offset * 1e3
echo "offset_v_mv = $&offset_mv"
let xstart = v(x)
set xstart = "$&xstart"
let istart = i(vix)
set istart = "$&istart"

* X RESISTANCE AT THE CENTRE
* The X drop R_x*I_X is added back below, so that the tracking error and beta show
* the conveyor alone and not its divider with the 50 kohm load.
alter iinj dc = 0.5u
op
let ipin = i(vix) - 0.5u - $istart
let rx = -(v(x) - $xstart) / ipin
set rx = "$&rx"
echo "window_rx_ohm = $&rx"
alter iinj dc = 0

* SWEEP
let ylow = $ycentre - 0.2
let yhigh = $ycentre + 0.2
set ylow = "$&ylow"
set yhigh = "$&yhigh"
dc vy $ylow $yhigh 5m

let xopen = v(x) + $rx * i(vix)
let error = abs(xopen - v(y) - $offset)
let error_mv = vecmax(error) * 1e3
echo "window_x_error_mv = $&error_mv"

let slope = deriv(xopen)
let beta_min = vecmin(slope)
let beta_max = vecmax(slope)
echo "window_beta_min = $&beta_min"
echo "window_beta_max = $&beta_max"

* alpha is judged only where |I_X| exceeds 0.5 uA
let used = abs(i(vix)) gt 0.5u
let ratio_error = used * abs(i(vzp1) - i(vix)) / (abs(i(vix)) + 1p)
let alpha_error_pct = vecmax(ratio_error) * 100
echo "window_alpha_error_pct = $&alpha_error_pct"

let iy_na = vecmax(abs(i(vy))) * 1e9
echo "window_iy_na = $&iy_na"
.endc
.end
