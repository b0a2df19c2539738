CFOA window on the core alone: DC sweep of Y with Z clamped, IB fed as the bias cell does
* X drives R1 to VREF as in the generator. The window edges are where dX/dY falls to 90 % of
* its value at VREF; they must clear VREF +- (VZ + 0.1 V). IB gets the 5 uA of the bias cell's
* IB1 output from an ideal source, which stands for the bias cell outside this block.

Vdd VDD 0 {vdd}
Vrefs VREFS 0 1.3
Rref VREFS VREF 100
Iib VDD IB 5u

Vy YS 0 1.3
Ry YS Y 100
xdut Y X Z O IB VREF VDD 0 DU DU DL DL cfoa
xr1 X VREF 0 rppd w=0.5e-6 l=167e-6 b=0 m=1
Vzf ZF 0 1.3
Rzf ZF Z 1e12

.control
set noaskquit
dc vy 0.1 2.9 0.005
let gain_x = deriv(v(x)) / deriv(v(y))
meas dc zhigh find v(z) at=1.9
meas dc zlow find v(z) at=0.7
let vz_high = zhigh - 1.3
let vz_low = 1.3 - zlow
let window_high = 1.3 + vz_high + 0.1
let window_low = 1.3 - vz_low - 0.1
meas dc gmid find gain_x at=1.3
let gain_edge = 0.9 * gmid
meas dc wlow when gain_x=$&gain_edge rise=1
meas dc whigh when gain_x=$&gain_edge fall=1 from=1.3
let margin_low = (window_low - wlow) * 1000
let margin_high = (whigh - window_high) * 1000
echo "vz_high_v = $&vz_high"
echo "vz_low_v = $&vz_low"
echo "margin_low_mv = $&margin_low"
echo "margin_high_mv = $&margin_high"
.endc
.end
