Helka generator: regeneration of the flip at 5 and 50 pF, mid code

.param code=32 sels=1 csens=5p
.include $ROOT/spice/osc.spice
.include $ROOT/spice/sensor.spice
.include $ROOT/benches/osc_fixture.spice

* as in the duty bench
.option pivtol=1e-20

.control
save v(O) v(VREF) v(xosc.Z) v(xosc.CX)
set wr_singlescale

* From rest, as in the duty bench. At 5 pF the periods repeat from 3 us on; at 50 pF the first
* period is long (CX starts at 1.0 V), and three whole periods follow 12 us.
tran 2n 8u 0 2n uic
wrdata flip_5pf.txt v(O) v(VREF) v(xosc.Z) v(xosc.CX)

alterparam csens=50p
reset
tran 2n 40u 0 2n uic
wrdata flip_50pf.txt v(O) v(VREF) v(xosc.Z) v(xosc.CX)
.endc
.end
