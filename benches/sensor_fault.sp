Helka generator: sensor open and sensor shorted, mid code

.param code=32 sels=1 csens=0 shorted=0
.include $ROOT/spice/osc.spice
.include $ROOT/spice/sensor.spice
.include $ROOT/benches/osc_fixture.spice

* shorted sensor, second run
.if (shorted == 1)
Rshort SENS 0 1
.endif

* as in the duty bench
.option pivtol=1e-20

.control
save v(SQ) i(Vdd)
set wr_singlescale

* open sensor: the bare pad and its ESD diodes, csens = 0. Each run is 20 us from rest, as the
* post script expects, and it reads the last 10 us of both.
tran 2n 20u 0 6n uic
wrdata sensor_open.txt v(SQ) i(Vdd)

* shorted sensor: SENS to VSS through 1 ohm
alterparam shorted=1
reset
tran 2n 20u 0 6n uic
wrdata sensor_short.txt v(SQ) i(Vdd)
.endc
.end
