Helka start-up: whole macro from a 10 us supply ramp, mid code, reference selected

.include $ROOT/spice/osc.spice
.include $ROOT/spice/fvc.spice
.include $ROOT/spice/helka.spice
.include $ROOT/spice/sensor.spice

Vdd vdd_source 0 PWL(0 0 10u {vdd})
Rdd vdd_source VDD 2
Vddl vddl_source 0 PWL(0 0 10u {vddl})
Rddl vddl_source VDDL 2
Iiref VDD IREF PWL(0 0 10u 10u)
Riref VDD IREF 20Meg
Vvref vref_source 0 PWL(0 0 10u 1.3)
Rvref vref_source VREF 100

xhelka VDD VDDL 0 IREF VREF SENS T0 T1 T2 T3 T4 T5 SELS SQ VOUTP VOUTN helka
xsensor SENS VDD 0 sensor csens=20p
Cvoutp VOUTP 0 10p
Cvoutn VOUTN 0 10p
Csq SQ 0 20f

* mid code 100000 and the reference, held by the logic's output resistance
Vcode code_high 0 PWL(0 0 10u {vddl})
Rt5 code_high T5 1k
Rt4 T4 0 1k
Rt3 T3 0 1k
Rt2 T2 0 1k
Rt1 T1 0 1k
Rt0 T0 0 1k
Rsels SELS 0 1k

* The pump's non-overlap clock and r3trim's level shifters switch a chain of gates within one
* step. Without a tighter truncation-error bound ngspice took 10 ns steps across such a chain at
* ss_cold and ff_cold, Newton wandered for its 100 iterations and the PSP devices, which have no
* voltage limiting, returned NaN; every retry then started from the NaN iterate (see the design
* failures). trtol=1 makes the steps shorter where the circuit is switching, and nowhere else.
.option trtol=1
* With the default pivot tolerance the solver reordered the matrix again and again, as in the cal
* bench. With pivtol=1e-20, hand runs of the sign-off decks of commit 90c73a6 took 4.6 minutes at
* ss_cold (31 in its sign-off run), 6.8 at ff_cold (20) and 4.9 at tt (5.5); osc_us and cm_mv came
* out the same to every printed digit at tt and ss_cold, and osc_us 20 ps shorter at ff_cold.
.option pivtol=1e-20

.control
save v(SQ) v(VOUTP) v(VOUTN) v(VREF) v(VDDL)
* the common mode is read at 40 us, 30 us after the supply ramp as the start_cm row asks
tran 5n 41u 0 10n
meas tran logic find v(VDDL) at=20u
let half = logic / 2
meas tran first when v(SQ)=$&half rise=1 td=10u
meas tran second when v(SQ)=$&half rise=2 td=10u
meas tran outp find v(VOUTP) at=40u
meas tran outn find v(VOUTN) at=40u
meas tran ref find v(VREF) at=40u
let osc = (second - 10u) * 1e6
let common = abs((outp + outn) / 2 - ref) * 1000
echo "osc_us = $&osc"
echo "cm_mv = $&common"
.endc
.end
