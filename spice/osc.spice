* Helka relaxation generator: CFOA, R1, R3 trim, capacitor selector, reference, slicer, down-shifter
.subckt osc VDD VDDL VSS VREF IB1 IB2 SENS T0 T1 T2 T3 T4 T5 SELS SQ Q33 O

* CFOA with Y tied to O; R2 and the Z clamps are inside
* clamp loop-break pins joined here
xcfoa O X Z O IB1 VREF VDD VSS DU DU DL DL cfoa

* R1 = rppd + Rx of the X stage (about 15 k at the flip current) = 100 k
xr1 X CX VSS rppd w=0.5e-6 l=167e-6 b=0 m=1

* R3: graded string from CX, selected tap to O
xr3 O CX T0 T1 T2 T3 T4 T5 VDD VDDL VSS r3trim

xsel CX CREF SENS SELS VDD VDDL VSS capsel
xref CREF VSS cref

* O against VREF, then to the logic supply
xslc O VREF Q33 IB2 VDD VSS slicer
xdn Q33 SQ VDDL VSS dnshift

* wire estimates: CX spans R1, R3 end, selector and X pin
cwcx CX VSS 60f
cwo O VSS 20f
.ends osc
