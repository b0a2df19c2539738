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
* from rest with the supplies on: the generator's operating point does not converge at -40 C.
* The periods repeat to 0.1 ns from the fourth rise of SQ on, the first after 3 us (3.3 to 3.9 us
* at the locked corners, 4.1 us at ff_wcs_hot, the slowest crossing with 1.53 us at 5 pF). The post
* script reads the whole periods after 3 us, so 8 us holds one period and a half of O after that
* rise with about 1.4 us to spare. In the sign-off run of commit 4f4e5bd (12 us) each whole period
* after 3 us gave the same duty to 0.001 %.
tran 2n 8u 0 6n uic
set wr_singlescale
wrdata duty_wave.txt v(SQ) v(O)
.endc
.end
