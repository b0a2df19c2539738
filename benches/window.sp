CFOA window: DC sweeps of Y (Z clamped) and of Z at 3.0 V, ss_cold
* X drives R1 to VREF as in the generator. The window edges are where dX/dY falls
* to 90 % of its value at VREF; they must clear VREF +- (VZ + 0.1 V). In the second sweep Z is forced through
* 1 kohm, which overrides the clamps, to show how far O follows Z.

Vdd VDD 0 {vdd}
Vrefs VREFS 0 1.3
Rref VREFS VREF 100
Iiref VDD IREF 10u
Riref VDD IREF 50Meg
xbias IREF IB1 IB2 IB3 VDD 0 bias
Vib2 IB2 0 0.8
Vib3 IB3 0 0.8

Vy YS 0 1.3
Ry YS Y 100
xdut Y X Z O IB1 VREF VDD 0 DU DU DL DL cfoa
xr1 X VREF 0 rppd w=0.5e-6 l=167e-6 b=0 m=1
Vzf ZF 0 1.3
Rzf ZF Z 1e12

.control
set noaskquit
* first sweep: Y over the whole window, Z follows through the clamps
dc vy 0.1 2.9 0.005
let gain_x = deriv(v(x)) / deriv(v(y))
meas dc zhigh find v(z) at=1.9
meas dc zlow find v(z) at=0.7
let vz_high = zhigh - 1.3
let vz_low = 1.3 - zlow
let vz_match = 100 * (vz_high - vz_low) / (vz_high + vz_low) * 2
let window_high = 1.3 + vz_high + 0.1
let window_low = 1.3 - vz_low - 0.1
meas dc gmid find gain_x at=1.3
let gain_edge = 0.9 * gmid
meas dc wlow when gain_x=$&gain_edge rise=1
meas dc whigh when gain_x=$&gain_edge fall=1 from=1.3
meas dc xmid find v(x) at=1.3
let x_offset = (xmid - 1.3) * 1000
let margin_low = (window_low - wlow) * 1000
let margin_high = (whigh - window_high) * 1000
echo "vz_high_v = $&vz_high"
echo "vz_low_v = $&vz_low"
echo "vz_match_pct = $&vz_match"
echo "window_low_v = $&wlow"
echo "window_high_v = $&whigh"
echo "margin_low_mv = $&margin_low"
echo "margin_high_mv = $&margin_high"
echo "x_offset_mv = $&x_offset"
set edge_high = "$&window_high"
set edge_low = "$&window_low"
wrdata window_x.txt gain_x v(z)

* second sweep: Z forced over the window, O must follow
alter rzf 1k
dc vzf 0.5 2.9 0.005
let gain_o = deriv(v(o)) / deriv(v(z))
meas dc gohigh find gain_o at=$edge_high
meas dc golow find gain_o at=$edge_low
echo "o_gain_high = $&gohigh"
echo "o_gain_low = $&golow"
wrdata window_o.txt gain_o
.endc
.end
