* moccii output offsets under mismatch, each conveyor variant of the loop at its centre
.param k=0.545

vdd avdd 0 {vdd}
vss avss 0 0

* stand-ins for the bias block and agnd
ibias_fb ibias_fb avss dc 5u
ibias_in ibias_in avss dc 5u
vagnd analog_ground 0 {vdd*k}

* FEEDBACK VARIANT (integrators and low-pass tap)
vix_fb x_fb xload_fb dc 0
xrx_fb xload_fb analog_ground avss res_50k
vy_fb y_fb 0 dc {vdd*k-0.24}
vzp1_fb zp1_fb 0 dc {vdd*k-0.24}
vzp2_fb zp2_fb 0 dc {vdd*k}
vzn_fb zn_fb 0 dc {vdd*k}
xfeedback y_fb x_fb zp1_fb zp2_fb zn_fb ibias_fb avdd avss moccii_feedback

* INPUT VARIANT
vix_in x_in xload_in dc 0
xrx_in xload_in analog_ground avss res_50k
vy_in y_in 0 dc {vdd*k-0.24}
vzp1_in zp1_in 0 dc {vdd*k-0.24}
vzp2_in zp2_in 0 dc {vdd*k}
vzp3_in zp3_in 0 dc {vdd*k}
vzn_in zn_in 0 dc {vdd*k}
xinput y_in x_in zp1_in zp2_in zp3_in zn_in ibias_in avdd avss moccii_input

.control

* CENTRE
* Each Y is moved until its X sits at agnd, so no current flows in X and every output
* current left is that output's own offset.
op
repeat 4
  let yfb = v(y_fb) + (v(analog_ground) - v(x_fb)) / 0.9
  let yin = v(y_in) + (v(analog_ground) - v(x_in)) / 0.9
  set yfb = "$&yfb"
  set yin = "$&yin"
  alter vy_fb dc = $yfb
  alter vy_in dc = $yin
  alter vzp1_fb dc = $yfb
  alter vzp1_in dc = $yin
  op
end

* OFFSETS
* An output current is taken positive out of the conveyor, so a source current is negated.
let fb_x_na = i(vix_fb) * 1e9
let in_x_na = i(vix_in) * 1e9
let fb_zp1_na = i(vzp1_fb) * 1e9
let fb_zp2_na = i(vzp2_fb) * 1e9
let fb_zn_na = i(vzn_fb) * 1e9
let in_zp1_na = i(vzp1_in) * 1e9
let in_zp2_na = i(vzp2_in) * 1e9
let fb_x_offset_mv = (v(x_fb) - v(y_fb)) * 1e3
let in_x_offset_mv = (v(x_in) - v(y_in)) * 1e3
echo "fb_x_na = $&fb_x_na"
echo "in_x_na = $&in_x_na"
echo "fb_zp1_na = $&fb_zp1_na"
echo "fb_zp2_na = $&fb_zp2_na"
echo "fb_zn_na = $&fb_zn_na"
echo "in_zp1_na = $&in_zp1_na"
echo "in_zp2_na = $&in_zp2_na"
echo "fb_x_offset_mv = $&fb_x_offset_mv"
echo "in_x_offset_mv = $&in_x_offset_mv"
.endc
.end
