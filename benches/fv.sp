fv: settled differential output of fvc at 94, 470 and 940 kHz, and its ripple
.include $ROOT/spice/fvc.spice

* f is the clock, start the differential output that a run starts from, and siemens turns it into
* the current that holds the outputs there at the operating point (1 / 2 RB)
.param f=94k start=0.1102 siemens=2.551e-7
.param vdd=3.3

.include $ROOT/benches/fv_fixture.spice

* Every window is 21.2766 us, a whole number of periods at each frequency. The earlier window
* starts 75 us before the last one, at least one RB CB time constant at every corner.
.control
save v(outp) v(outn)
set wr_singlescale

* 94 kHz from the nominal 4 f CA VREF RB, long enough to settle from a 25 % error. siemens stays
* nominal: where the operating point fails, vd[0] says nothing of RB, and bhold sets the start.
alterparam f=94k
alterparam start=0.1102
reset
tran 10n 400u 0 100n
let vd = v(outp) - v(outn)
meas tran settled_94 avg vd from=378.7234u to=400u
meas tran earlier_94 avg vd from=303.7234u to=325u
meas tran ripple_94 pp vd from=378.7234u to=400u
set settled94="$&settled_94"
set earlier94="$&earlier_94"
set ripple94="$&ripple_94"

* 470 kHz starts from five times the 94 kHz output. Both later runs last 225 us, because the
* extrapolated start misses by up to 0.3 % at 940 kHz (ss_hot), where the dump no longer settles
* fully, and 150 us left that point moving by just under the 0.1 % limit.
let next = settled_94 * 5
alterparam f=470k
alterparam start=$&next
reset
tran 10n 225u 0 100n
let vd = v(outp) - v(outn)
meas tran settled_470 avg vd from=203.7234u to=225u
meas tran earlier_470 avg vd from=128.7234u to=150u
meas tran ripple_470 pp vd from=203.7234u to=225u
set settled470="$&settled_470"
set earlier470="$&earlier_470"
set ripple470="$&ripple_470"

* 940 kHz starts from the line through the first two
let next = $settled470 + ($settled470 - $settled94) * 1.25
alterparam f=940k
alterparam start=$&next
reset
tran 10n 225u 0 100n
let vd = v(outp) - v(outn)
meas tran settled_940 avg vd from=203.7234u to=225u
meas tran earlier_940 avg vd from=128.7234u to=150u
meas tran ripple_940 pp vd from=203.7234u to=225u
set settled940="$&settled_940"
set earlier940="$&earlier_940"
set ripple940="$&ripple_940"

* one row a frequency for fv_post.tcl: frequency (twice, as scale and vector), settled, earlier, ripple
setplot new
compose frequency values 94e3 470e3 940e3
compose settled values $settled94 $settled470 $settled940
compose earlier values $earlier94 $earlier470 $earlier940
compose ripple values $ripple94 $ripple470 $ripple940
wrdata fv_points.txt frequency settled earlier ripple
.endc
