* Generator testbench around osc: supplies, bias, VREF, code and select drivers, sensor
* The deck sets code (0 to 63), sels (0 reference, 1 sensor) and csens.

Vdd vdd_source 0 {vdd}
Rdd vdd_source VDD 2
Vddl vddl_source 0 {vddl}
Rddl vddl_source VDDL 2
Iiref VDD IREF 10u
Riref VDD IREF 20Meg
Vvref vref_source 0 1.3
Rvref vref_source VREF 100

* decoupling: a run from rest starts with every node at 0 V, and the supplies then rise with a
* 100 ns time constant instead of in the first step (at ff_cold that step stopped the solver)
Cdd VDD 0 50n
Cddl VDDL 0 50n
Cvref VREF 0 1n

xbias IREF IB1 IB2 IB3 VDD 0 bias
xosc VDD VDDL 0 VREF IB1 IB2 SENS T0 T1 T2 T3 T4 T5 SELS SQ Q33 O osc
xsensor SENS VDD 0 sensor csens={csens}

* the integrator's input current source stands in for the pump's bias load
Rib3 IB3 0 160k

* code and select at logic levels, through the logic's output resistance; the logic's gates run on
* VDDL, so each line is scaled by VDDL against its final value and never stands above it
Vt0 t0_level 0 {vddl * (floor(code) - 2 * floor(code / 2))}
Vt1 t1_level 0 {vddl * (floor(code / 2) - 2 * floor(code / 4))}
Vt2 t2_level 0 {vddl * (floor(code / 4) - 2 * floor(code / 8))}
Vt3 t3_level 0 {vddl * (floor(code / 8) - 2 * floor(code / 16))}
Vt4 t4_level 0 {vddl * (floor(code / 16) - 2 * floor(code / 32))}
Vt5 t5_level 0 {vddl * (floor(code / 32) - 2 * floor(code / 64))}
Vsels sels_level 0 {vddl * sels}
Bt0 t0_drive 0 V = v(t0_level) * v(VDDL) / {vddl}
Rt0 t0_drive T0 1k
Bt1 t1_drive 0 V = v(t1_level) * v(VDDL) / {vddl}
Rt1 t1_drive T1 1k
Bt2 t2_drive 0 V = v(t2_level) * v(VDDL) / {vddl}
Rt2 t2_drive T2 1k
Bt3 t3_drive 0 V = v(t3_level) * v(VDDL) / {vddl}
Rt3 t3_drive T3 1k
Bt4 t4_drive 0 V = v(t4_level) * v(VDDL) / {vddl}
Rt4 t4_drive T4 1k
Bt5 t5_drive 0 V = v(t5_level) * v(VDDL) / {vddl}
Rt5 t5_drive T5 1k
Bsels sels_drive 0 V = v(sels_level) * v(VDDL) / {vddl}
Rsels sels_drive SELS 1k

* logic input and the pump's clock input
Csq SQ 0 20f
Cq33 Q33 0 30f

* start away from the balanced point; the generator would wait there for noise
.ic v(xosc.CX)=1.0
