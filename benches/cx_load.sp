Helka generator: CX's own capacitance, with the sensor pad bare and the mid code

.include $ROOT/spice/sensor.spice

* CX's loads as in the generator: R1's and R3's ends, the selector, the reference's off side, the
* bare pad with its ESD diodes, and the wire estimate. X and O are held at VREF.
Vdd VDD 0 {vdd}
Vddl VDDL 0 {vddl}
Vx X 0 1.3
Vo O 0 1.3
Vcx cx_drive 0 dc 1.3 ac 1
Rcx cx_drive CX 1
xr1 X CX 0 rppd w=0.5e-6 l=167e-6 b=0 m=1
xr3 O CX T0 T1 T2 T3 T4 T5 VDD VDDL 0 r3trim
Vt0 T0 0 0
Vt1 T1 0 0
Vt2 T2 0 0
Vt3 T3 0 0
Vt4 T4 0 0
Vt5 T5 0 {vddl}
Vsels SELS 0 {vddl}
xsel CX CREF SENS SELS VDD VDDL 0 capsel
xref CREF 0 cref
xsensor SENS VDD 0 sensor csens=0
cwcx CX 0 60f

.control
ac lin 3 100k 1Meg
let farads = imag(-i(vcx)) / (2 * pi * frequency)
let picofarads = farads[1] * 1e12
echo "cx_own_pf = $&picofarads"
.endc
.end
