v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CFOA: translinear CCCII (X stage, Z mirrors), FVF clamps of Z to VREF +- VZ, class-AB follower buffer Z to O} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=Y}
C {opin.sym} -300 -200 0 0 {name=p2 lab=X}
C {opin.sym} -300 -160 0 0 {name=p3 lab=Z}
C {opin.sym} -300 -120 0 0 {name=p4 lab=O}
C {ipin.sym} -400 -160 0 0 {name=p5 lab=IB}
C {ipin.sym} -400 -120 0 0 {name=p6 lab=VREF}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p8 lab=VSS}
C {iopin.sym} -300 -80 0 0 {name=p9 lab=DU}
C {iopin.sym} -300 -40 0 0 {name=p10 lab=DUG}
C {iopin.sym} -200 -80 0 0 {name=p11 lab=DL}
C {iopin.sym} -200 -40 0 0 {name=p12 lab=DLG}
T {clamp loop breaks: DU to DUG and DL to DLG are joined one level up} -300 0 0 0 0.15 0.15 {}

T {bias} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB1 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {5 uA in; wide for low Vdsat of the sinks} 0 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MB2 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {5 uA into the PMOS reference} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MB3 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
T {PMOS reference, 2 um/um per uA at L 2 um} 400 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MB4 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=PC}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {1 uA for the cascode bias} 600 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MB5 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=PC}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=PC}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
T {long and narrow: PC about VDD - 1.3 V} 800 50 0 0 0.15 0.15 {}

T {X stage: level-shift diodes hang from Y, so each output device has a twin at the same source potential} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MSN1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=N1}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VDD}
T {1 uA; no room for a cascode with N1 near 2.85 V at ss_cold} 0 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=M6 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l25 lab=N1}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=N1}
C {lab_pin.sym} 220 330 0 0 {name=l27 lab=Y}
C {lab_pin.sym} 220 300 0 0 {name=l28 lab=VSS}
T {twin of M3, source at Y} 200 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=M8 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=Y}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=N2}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=N2}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=Y}
T {twin of M4, well at Y} 400 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MKN2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=N2}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 620 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=VSS}
T {1 uA; N2 is only about 0.2 V at the window bottom} 600 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M3 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l37 lab=D3}
C {lab_pin.sym} 780 300 0 0 {name=l38 lab=N1}
C {lab_pin.sym} 820 330 0 0 {name=l39 lab=X}
C {lab_pin.sym} 820 300 0 0 {name=l40 lab=VSS}
T {X pull-up, 1 uA quiescent; 32 um2 against the Y to X offset, W/L 8 for the top of the window} 800 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=M4 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l41 lab=X}
C {lab_pin.sym} 980 300 0 0 {name=l42 lab=N2}
C {lab_pin.sym} 1020 330 0 0 {name=l43 lab=D4}
C {lab_pin.sym} 1020 300 0 0 {name=l44 lab=X}
T {X pull-down; wide so sinking Rx matches sourcing} 1000 350 0 0 0.15 0.15 {}

T {Z mirrors in strong inversion; common-gate MC3 and MC4 hold the X-stage drains near the rails} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MP3D l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l1000 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l1001 lab=G3}
C {lab_pin.sym} 20 630 0 0 {name=l1002 lab=D3}
C {lab_pin.sym} 20 600 0 0 {name=l1003 lab=VDD}
T {W/L 0.5: Vov about 0.25 V at the flip current} 0 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MP3Z l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l1004 lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=l1005 lab=G3}
C {lab_pin.sym} 220 630 0 0 {name=l1006 lab=Z}
C {lab_pin.sym} 220 600 0 0 {name=l1007 lab=VDD}
T {twin of MP3D} 200 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MC3 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l1008 lab=D3}
C {lab_pin.sym} 380 600 0 0 {name=l1009 lab=VC3}
C {lab_pin.sym} 420 630 0 0 {name=l1010 lab=G3}
C {lab_pin.sym} 420 600 0 0 {name=l1011 lab=VDD}
T {wide: D3 about VDD - 0.6 V} 400 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MKC3 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l1012 lab=G3}
C {lab_pin.sym} 580 600 0 0 {name=l1013 lab=IB}
C {lab_pin.sym} 620 630 0 0 {name=l1014 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l1015 lab=VSS}
T {0.25 uA through MC3} 600 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MKZ3 l=8u w=9.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l1016 lab=Z}
C {lab_pin.sym} 780 600 0 0 {name=l1017 lab=IB}
C {lab_pin.sym} 820 630 0 0 {name=l1018 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l1019 lab=VSS}
T {twin of MKC3, 15 % wider: takes the 0.25 uA back out of Z and centres the duty cycle on the drawn core} 800 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MB3C l=12u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l1020 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l1021 lab=VC3}
C {lab_pin.sym} 1020 630 0 0 {name=l1022 lab=VC3}
C {lab_pin.sym} 1020 600 0 0 {name=l1023 lab=VDD}
T {VC3 one strong Vsg below VDD} 1000 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MKB3 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l1024 lab=VC3}
C {lab_pin.sym} 1180 600 0 0 {name=l1025 lab=IB}
C {lab_pin.sym} 1220 630 0 0 {name=l1026 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l1027 lab=VSS}
T {1 uA} 1200 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=MN4D l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l1028 lab=D4}
C {lab_pin.sym} -20 750 0 0 {name=l1029 lab=G4}
C {lab_pin.sym} 20 780 0 0 {name=l1030 lab=VSS}
C {lab_pin.sym} 20 750 0 0 {name=l1031 lab=VSS}
T {W/L 0.25: Vov about 0.3 V at the flip current} 0 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 750 0 0 {name=MN4Z l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 720 0 0 {name=l1032 lab=Z}
C {lab_pin.sym} 180 750 0 0 {name=l1033 lab=G4}
C {lab_pin.sym} 220 780 0 0 {name=l1034 lab=VSS}
C {lab_pin.sym} 220 750 0 0 {name=l1035 lab=VSS}
T {twin of MN4D} 200 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 750 0 0 {name=MC4 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l1036 lab=G4}
C {lab_pin.sym} 380 750 0 0 {name=l1037 lab=VC4}
C {lab_pin.sym} 420 780 0 0 {name=l1038 lab=D4}
C {lab_pin.sym} 420 750 0 0 {name=l1039 lab=VSS}
T {wide: D4 about 0.35 V} 400 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 750 0 0 {name=MSC4 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l1040 lab=VDD}
C {lab_pin.sym} 580 750 0 0 {name=l1041 lab=PB}
C {lab_pin.sym} 620 780 0 0 {name=l1042 lab=G4}
C {lab_pin.sym} 620 750 0 0 {name=l1043 lab=VDD}
T {0.25 uA through MC4} 600 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 750 0 0 {name=MSZ4 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 0 {name=l1044 lab=VDD}
C {lab_pin.sym} 780 750 0 0 {name=l1045 lab=PB}
C {lab_pin.sym} 820 780 0 0 {name=l1046 lab=Z}
C {lab_pin.sym} 820 750 0 0 {name=l1047 lab=VDD}
T {twin of MSC4: puts the 0.25 uA back into Z} 800 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 750 0 0 {name=MB4C l=12u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 0 {name=l1048 lab=VC4}
C {lab_pin.sym} 980 750 0 0 {name=l1049 lab=VC4}
C {lab_pin.sym} 1020 780 0 0 {name=l1050 lab=VSS}
C {lab_pin.sym} 1020 750 0 0 {name=l1051 lab=VSS}
T {VC4 one strong Vgs above VSS} 1000 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 750 0 0 {name=MSB4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l1052 lab=VDD}
C {lab_pin.sym} 1180 750 0 0 {name=l1053 lab=PB}
C {lab_pin.sym} 1220 780 0 0 {name=l1054 lab=VC4}
C {lab_pin.sym} 1220 750 0 0 {name=l1055 lab=VDD}
T {1 uA} 1200 800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 750 0 0 {name=CB4 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 720 0 0 {name=l2003 lab=G4}
C {lab_pin.sym} 1400 780 0 0 {name=l2004 lab=D4}
T {D4 steps onto G4 at a flip, else G4 moves only by the 0.25 uA bias and the edges slow} 1420 750 0 0 0.15 0.15 {}

T {window references: VH = VREF + VZ, VL = VREF - VZ, VZ = (2 uA - 0.1 uA) x 166 k} 0 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MSH1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l62 lab=PB}
C {lab_pin.sym} 20 930 0 0 {name=l63 lab=VHC}
C {lab_pin.sym} 20 900 0 0 {name=l64 lab=VDD}
T {2 uA} 0 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 900 0 0 {name=MSH2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l65 lab=VHC}
C {lab_pin.sym} 180 900 0 0 {name=l66 lab=PC}
C {lab_pin.sym} 220 930 0 0 {name=l67 lab=VH}
C {lab_pin.sym} 220 900 0 0 {name=l68 lab=VDD}
T {cascode: VZ must not follow VDD} 200 950 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RZH w=0.5e-6 l=325e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l69 lab=VH}
C {lab_pin.sym} 400 930 0 0 {name=l70 lab=VREF}
T {166 k} 420 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 900 0 0 {name=MSH3 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 580 900 0 0 {name=l72 lab=PB}
C {lab_pin.sym} 620 930 0 0 {name=l73 lab=VLMC}
C {lab_pin.sym} 620 900 0 0 {name=l74 lab=VDD}
T {copy of the VH source, so VL sinks the same current} 600 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=MSH4 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l75 lab=VLMC}
C {lab_pin.sym} 780 900 0 0 {name=l76 lab=PC}
C {lab_pin.sym} 820 930 0 0 {name=l77 lab=VLM}
C {lab_pin.sym} 820 900 0 0 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 900 0 0 {name=MKLD l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l79 lab=VLM}
C {lab_pin.sym} 980 900 0 0 {name=l80 lab=VLM}
C {lab_pin.sym} 1020 930 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1020 900 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MKL l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l83 lab=VL}
C {lab_pin.sym} 1180 900 0 0 {name=l84 lab=VLM}
C {lab_pin.sym} 1220 930 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=l86 lab=VSS}
T {long L: VL drain and VLM sit 0.25 V apart} 1200 950 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 900 0 0 {name=RZL w=0.5e-6 l=325e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 870 0 0 {name=l87 lab=VREF}
C {lab_pin.sym} 1400 930 0 0 {name=l88 lab=VL}
T {166 k} 1420 900 0 0 0.15 0.15 {}

T {Z clamps: flipped voltage followers; a replica sets each level, CCU and CCL carry Z edges onto the gain nodes} 0 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M1R l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l89 lab=VH}
C {lab_pin.sym} -20 1200 0 0 {name=l90 lab=GH}
C {lab_pin.sym} 20 1230 0 0 {name=l91 lab=GH}
C {lab_pin.sym} 20 1200 0 0 {name=l92 lab=VDD}
T {replica of M1C} 0 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MKGH l=8u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l93 lab=GH}
C {lab_pin.sym} 180 1200 0 0 {name=l94 lab=IB}
C {lab_pin.sym} 220 1230 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 220 1200 0 0 {name=l96 lab=VSS}
T {0.1 uA} 200 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=M1C l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l97 lab=Z}
C {lab_pin.sym} 380 1200 0 0 {name=l98 lab=GH}
C {lab_pin.sym} 420 1230 0 0 {name=l99 lab=DU}
C {lab_pin.sym} 420 1200 0 0 {name=l100 lab=VDD}
T {small: Z load} 400 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MKDU l=8u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l101 lab=DU}
C {lab_pin.sym} 580 1200 0 0 {name=l102 lab=IB}
C {lab_pin.sym} 620 1230 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 620 1200 0 0 {name=l104 lab=VSS}
T {0.1 uA, the current left at the flip} 600 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=M2C l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l105 lab=Z}
C {lab_pin.sym} 780 1200 0 0 {name=l106 lab=DUG}
C {lab_pin.sym} 820 1230 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l108 lab=VSS}
T {sinks up to 7 uA} 800 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1200 0 0 {name=CCU model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l109 lab=Z}
C {lab_pin.sym} 1000 1230 0 0 {name=l110 lab=DU}
T {54 fF: DU follows Z edges, else it recovers through 0.1 uA and the clamps ring} 1020 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=M3R l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l111 lab=GL}
C {lab_pin.sym} 1180 1200 0 0 {name=l112 lab=GL}
C {lab_pin.sym} 1220 1230 0 0 {name=l113 lab=VL}
C {lab_pin.sym} 1220 1200 0 0 {name=l114 lab=VSS}
T {replica of M3C} 1200 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1200 0 0 {name=MSGL l=8u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1380 1200 0 0 {name=l116 lab=PB}
C {lab_pin.sym} 1420 1230 0 0 {name=l117 lab=GL}
C {lab_pin.sym} 1420 1200 0 0 {name=l118 lab=VDD}
T {0.1 uA} 1400 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=M3C l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l119 lab=DL}
C {lab_pin.sym} 1580 1200 0 0 {name=l120 lab=GL}
C {lab_pin.sym} 1620 1230 0 0 {name=l121 lab=Z}
C {lab_pin.sym} 1620 1200 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1200 0 0 {name=MSDL l=8u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 1780 1200 0 0 {name=l124 lab=PB}
C {lab_pin.sym} 1820 1230 0 0 {name=l125 lab=DL}
C {lab_pin.sym} 1820 1200 0 0 {name=l126 lab=VDD}
T {0.1 uA, the current left at the flip} 1800 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=M4C l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 1980 1200 0 0 {name=l128 lab=DLG}
C {lab_pin.sym} 2020 1230 0 0 {name=l129 lab=Z}
C {lab_pin.sym} 2020 1200 0 0 {name=l130 lab=VDD}
T {sources up to 7 uA} 2000 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2200 1200 0 0 {name=CCL model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1170 0 0 {name=l131 lab=DL}
C {lab_pin.sym} 2200 1230 0 0 {name=l132 lab=Z}
T {54 fF, as CCU} 2220 1200 0 0 0.15 0.15 {}

T {R2 and the output buffer; its offset moves both O levels alike, so it is harmless} 0 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R2 w=0.5e-6 l=920e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l133 lab=Z}
C {lab_pin.sym} 0 1530 0 0 {name=l134 lab=VREF}
T {470 k} 20 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1500 0 0 {name=MSAO l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 180 1500 0 0 {name=l136 lab=PB}
C {lab_pin.sym} 220 1530 0 0 {name=l137 lab=AO}
C {lab_pin.sym} 220 1500 0 0 {name=l138 lab=VDD}
T {4 uA} 200 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1500 0 0 {name=M1O l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l139 lab=AO}
C {lab_pin.sym} 380 1500 0 0 {name=l140 lab=Z}
C {lab_pin.sym} 420 1530 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 420 1500 0 0 {name=l142 lab=AO}
T {input follower, keeps Z high impedance} 400 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1500 0 0 {name=M5O l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l143 lab=AO}
C {lab_pin.sym} 580 1500 0 0 {name=l144 lab=BO}
C {lab_pin.sym} 620 1530 0 0 {name=l145 lab=BO}
C {lab_pin.sym} 620 1500 0 0 {name=l146 lab=AO}
T {twin of M1O, 2 uA each} 600 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1500 0 0 {name=MSN1O l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 780 1500 0 0 {name=l148 lab=PB}
C {lab_pin.sym} 820 1530 0 0 {name=l149 lab=N1O}
C {lab_pin.sym} 820 1500 0 0 {name=l150 lab=VDD}
T {2 uA} 800 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1500 0 0 {name=M6O l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l151 lab=N1O}
C {lab_pin.sym} 980 1500 0 0 {name=l152 lab=N1O}
C {lab_pin.sym} 1020 1530 0 0 {name=l153 lab=BO}
C {lab_pin.sym} 1020 1500 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=M8O l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l155 lab=BO}
C {lab_pin.sym} 1180 1500 0 0 {name=l156 lab=N2O}
C {lab_pin.sym} 1220 1530 0 0 {name=l157 lab=N2O}
C {lab_pin.sym} 1220 1500 0 0 {name=l158 lab=BO}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1500 0 0 {name=MKN2O l=2u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l159 lab=N2O}
C {lab_pin.sym} 1380 1500 0 0 {name=l160 lab=IB}
C {lab_pin.sym} 1420 1530 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 1420 1500 0 0 {name=l162 lab=VSS}
T {4 uA} 1400 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1500 0 0 {name=M3O l=0.5u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 1580 1500 0 0 {name=l164 lab=N1O}
C {lab_pin.sym} 1620 1530 0 0 {name=l165 lab=O}
C {lab_pin.sym} 1620 1500 0 0 {name=l166 lab=VSS}
T {6 uA quiescent: a few kohm in series with R3} 1600 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1500 0 0 {name=M4O l=0.5u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l167 lab=O}
C {lab_pin.sym} 1780 1500 0 0 {name=l168 lab=N2O}
C {lab_pin.sym} 1820 1530 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 1820 1500 0 0 {name=l170 lab=O}
