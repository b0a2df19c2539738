Helka generator: duty cycle at 5 pF, mid code, untrimmed

.param code=32 sels=1 csens=5p
.include $ROOT/spice/osc.spice
.include $ROOT/spice/sensor.spice
.include $ROOT/benches/osc_fixture.spice

* the pivot tolerance of the cal and start benches: in hand runs of the sign-off decks of commit
* 90c73a6 the run at ss_cold took 52 s instead of 58, with the same figures to every printed digit
.option pivtol=1e-20

.control
save v(SQ) v(O)
* from rest with the supplies on: the generator's operating point does not converge at -40 C
tran 2n 12u 0 6n uic
set wr_singlescale
wrdata duty_wave.txt v(SQ) v(O)
.endc
.end
