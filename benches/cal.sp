Helka whole circuit: power-up calibration on the reference, then the 20 pF sensor

.include $ROOT/spice/osc.spice
.include $ROOT/spice/fvc.spice
.include $ROOT/spice/helka.spice
.include $ROOT/spice/sensor.spice

* At ss_cold the default pivot tolerance made the solver reorder the matrix over and over
* (197 of the first 279 s went to factoring); with pivtol=1e-20 those 20 us take 43 s and the
* SQ edges move by under 1 ns. KLU is as fast here, but it fails the generator's operating point.
.option pivtol=1e-20

* supplies, reference current and reference voltage from 0 in 10 us
Vdd vdd_source 0 PWL(0 0 10u {vdd})
Rdd vdd_source VDD 2
Vddl vddl_source 0 PWL(0 0 10u {vddl})
Rddl vddl_source VDDL 2
Iiref VDD IREF PWL(0 0 10u 10u)
Riref VDD IREF 20Meg
Vvref vref_source 0 PWL(0 0 10u 1.3)
Rvref vref_source VREF 100

* macro, sensor and loads
Xhelka VDD VDDL 0 IREF VREF SENS T0 T1 T2 T3 T4 T5 SELS SQ VOUTP VOUTN helka
Xsensor SENS VDD 0 sensor csens=20p
Cvoutp VOUTP 0 10p
Cvoutn VOUTN 0 10p
* logic input and its route
Csq SQ 0 20f

* logic in d_cosim
* tests/logic/cosim_smoke.tcl runs the lines from here to the end marker on a stand-in oscillator.
* The 64 MHz clock reaches only the logic, so it is made in the event domain by a gate that inverts
* its own output every half period. An analog clock would add some twenty solver points a cycle.
.model logic_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1n fall_delay=1n
* The logic's outputs are gates on VDDL, so their high level follows VDDL up the supply ramp: each
* bit leaves the bridge as 0 or 1 and is scaled by VDDL. With a fixed high level the code lines
* stood up to 0.4 V above VDDL in the ramp, and at ss_cold ngspice stopped there (see
* the design failures).
.model logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
.model logic_flag dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=1n t_fall=1n
.model clock_gate d_nand rise_delay=7.8125n fall_delay=7.8125n
.model helka_logic d_cosim simulation="$ROOT/build/logic/helka_cal_cosim.so" delay=1n
Vclock_on clock_on_level 0 PWL(0 0 1u 0 1.001u {vddl})
Vrst rst_level 0 PWL(0 0 12u 0 12.001u {vddl})
abridge_in [clock_on_level rst_level SQ 0 0 0 0 0 0 0 0]
+ [clock_on rst_n osc ext sel_ext ext5 ext4 ext3 ext2 ext1 ext0] logic_in
aclock [clock_on clk] clk clock_gate
* each vector from its MSB: din = {sel_ext, trim_ext[5:0], ext, osc, rst_n, clk}, dout = {err, done, sel, trim[5:0]}
acal [sel_ext ext5 ext4 ext3 ext2 ext1 ext0 ext osc rst_n clk]
+ [error ready select code5 code4 code3 code2 code1 code0] helka_logic
abridge_out [code0 code1 code2 code3 code4 code5 select]
+ [code0_bit code1_bit code2_bit code3_bit code4_bit code5_bit select_bit] logic_out
abridge_flag [ready error] [done_level err_level] logic_flag
Bcode0 code0_drive 0 V = v(code0_bit) * v(VDDL)
Bcode1 code1_drive 0 V = v(code1_bit) * v(VDDL)
Bcode2 code2_drive 0 V = v(code2_bit) * v(VDDL)
Bcode3 code3_drive 0 V = v(code3_bit) * v(VDDL)
Bcode4 code4_drive 0 V = v(code4_bit) * v(VDDL)
Bcode5 code5_drive 0 V = v(code5_bit) * v(VDDL)
Bselect select_drive 0 V = v(select_bit) * v(VDDL)
Rcode0 code0_drive T0 1k
Rcode1 code1_drive T1 1k
Rcode2 code2_drive T2 1k
Rcode3 code3_drive T3 1k
Rcode4 code4_drive T4 1k
Rcode5 code5_drive T5 1k
Rselect select_drive SELS 1k
* end of logic

.control
save v(SQ) v(VDDL) v(done_level) v(err_level) i(Vdd) i(Vddl)
+ v(code0_drive) v(code1_drive) v(code2_drive) v(code3_drive) v(code4_drive) v(code5_drive)
* A 10 ns maximum step: with 20 ns, at ff_cold Newton ran away at 3.79 us in the supply ramp, in
* r3trim's fine-bit XOR and decoder while VDDL (0.5 V) crossed the level shifters' threshold,
* and no retry recovered (see the design failures). Hand runs took 17 minutes at tt (16.6 at 20 ns)
* and 22 at ff_cold.
* 130 us: done rose at 97 to 106 us in the sign-off run of commit 4f4e5bd and the fifth SQ rise
* after it, which closes the post script's window on the sensor, came by 124 us.
tran 2n 130u 0 10n

* code and flag where the run ends, against half the logic supply
let last = length(time) - 1
let level = v(VDDL)[last] / 2
let trim_code = (v(code0_drive)[last] gt level) + 2 * (v(code1_drive)[last] gt level)
+ + 4 * (v(code2_drive)[last] gt level) + 8 * (v(code3_drive)[last] gt level)
+ + 16 * (v(code4_drive)[last] gt level) + 32 * (v(code5_drive)[last] gt level)
let cal_err = v(err_level)[last] gt level
print trim_code cal_err

* columns for benches/cal_post.tcl: time, SQ, done, VDD and VDDL source currents
set wr_singlescale
wrdata cal_wave.txt v(SQ) v(done_level) i(Vdd) i(Vddl)
.endc

.end
