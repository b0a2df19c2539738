Helka generator: duty cycle at 5 pF, mid code, untrimmed

.param code=32 sels=1 csens=5p
.include $ROOT/spice/osc.spice
.include $ROOT/spice/sensor.spice
.include $ROOT/benches/osc_fixture.spice

.control
save v(SQ) v(O)
* from rest with the supplies on: the generator's operating point does not converge at -40 C
tran 2n 12u 0 6n uic
set wr_singlescale
wrdata duty_wave.txt v(SQ) v(O)
.endc
.end
