v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
terlok_swctl.sch   VCO-cycle switch timing
============================================} 0 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=CK}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=DIV}
C {ipin.sym} -400 -340 0 0 {name=p5 lab=TCE}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=LOOP_EN}
C {opin.sym} -400 -260 0 0 {name=p7 lab=S_P}
C {opin.sym} -400 -220 0 0 {name=p8 lab=S_I}
C {opin.sym} -400 -180 0 0 {name=p9 lab=S_R}
C {opin.sym} -400 -140 0 0 {name=p10 lab=LKW}
T {-----------------------------------------
Clock
-----------------------------------------} 0 -150 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 0 0 0 {name=NP1 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=CKB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {2 fins: CKB edge under 15 ps into 12 clock gates} -20 50 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 320 0 0 0 {name=NN1 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=CKB}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {2 fins: CKB edge under 15 ps into 12 clock gates} 300 50 0 0 0.12 0.12 {}
T {-----------------------------------------
Count stage 1: holds at idle until DIV, takes the twist
-----------------------------------------} 0 320 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 470 0 0 {name=NP2 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 440 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 470 0 0 {name=l10 lab=Q6B}
C {lab_pin.sym} 20 500 0 1 {name=l11 lab=M1_p}
C {lab_pin.sym} 20 470 0 1 {name=l12 lab=VDD}
T {1 fin: settles in a 77 ps half cycle at ss_hot} -20 520 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 320 470 0 0 {name=NP3 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 340 440 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 300 470 0 0 {name=l14 lab=Q1}
C {lab_pin.sym} 340 500 0 1 {name=l15 lab=M1_q}
C {lab_pin.sym} 340 470 0 1 {name=l16 lab=VDD}
T {1 fin: settles in a 77 ps half cycle at ss_hot} 300 520 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 640 470 0 0 {name=NP4 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 660 440 0 1 {name=l17 lab=M1_q}
C {lab_pin.sym} 620 470 0 0 {name=l18 lab=DIV}
C {lab_pin.sym} 660 500 0 1 {name=l19 lab=M1_p}
C {lab_pin.sym} 660 470 0 1 {name=l20 lab=VDD}
T {1 fin: settles in a 77 ps half cycle at ss_hot} 620 520 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 960 470 0 0 {name=NP5 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 980 440 0 1 {name=l21 lab=M1_p}
C {lab_pin.sym} 940 470 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 980 500 0 1 {name=l23 lab=M1}
C {lab_pin.sym} 980 470 0 1 {name=l24 lab=VDD}
T {1 fin: settles in a 77 ps half cycle at ss_hot} 940 520 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 1280 470 0 0 {name=NN2 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1300 440 0 1 {name=l25 lab=M1}
C {lab_pin.sym} 1260 470 0 0 {name=l26 lab=CKB}
C {lab_pin.sym} 1300 500 0 1 {name=l27 lab=M1_n}
C {lab_pin.sym} 1300 470 0 1 {name=l28 lab=VSS}
T {1 fin: settles in a 77 ps half cycle at ss_hot} 1260 520 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 1600 470 0 0 {name=NN3 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1620 440 0 1 {name=l29 lab=M1_n}
C {lab_pin.sym} 1580 470 0 0 {name=l30 lab=Q6B}
C {lab_pin.sym} 1620 500 0 1 {name=l31 lab=M1_m}
C {lab_pin.sym} 1620 470 0 1 {name=l32 lab=VSS}
T {1 fin: settles in a 77 ps half cycle at ss_hot} 1580 520 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 1920 470 0 0 {name=NN4 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1940 440 0 1 {name=l33 lab=M1_m}
C {lab_pin.sym} 1900 470 0 0 {name=l34 lab=Q1}
C {lab_pin.sym} 1940 500 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1940 470 0 1 {name=l36 lab=VSS}
T {1 fin: settles in a 77 ps half cycle at ss_hot} 1900 520 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 2240 470 0 0 {name=NN5 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2260 440 0 1 {name=l37 lab=M1_m}
C {lab_pin.sym} 2220 470 0 0 {name=l38 lab=DIV}
C {lab_pin.sym} 2260 500 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2260 470 0 1 {name=l40 lab=VSS}
T {1 fin: settles in a 77 ps half cycle at ss_hot} 2220 520 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 0 690 0 0 {name=NP6 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 660 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 690 0 0 {name=l42 lab=M1}
C {lab_pin.sym} 20 720 0 1 {name=l43 lab=S1_p}
C {lab_pin.sym} 20 690 0 1 {name=l44 lab=VDD}
T {1 fin: slave into three gates} -20 740 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 320 690 0 0 {name=NP7 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 340 660 0 1 {name=l45 lab=S1_p}
C {lab_pin.sym} 300 690 0 0 {name=l46 lab=CKB}
C {lab_pin.sym} 340 720 0 1 {name=l47 lab=Q1}
C {lab_pin.sym} 340 690 0 1 {name=l48 lab=VDD}
T {1 fin: slave into three gates} 300 740 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 640 690 0 0 {name=NN6 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 660 660 0 1 {name=l49 lab=Q1}
C {lab_pin.sym} 620 690 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 660 720 0 1 {name=l51 lab=S1_n}
C {lab_pin.sym} 660 690 0 1 {name=l52 lab=VSS}
T {1 fin: slave into three gates} 620 740 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 960 690 0 0 {name=NN7 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 980 660 0 1 {name=l53 lab=S1_n}
C {lab_pin.sym} 940 690 0 0 {name=l54 lab=M1}
C {lab_pin.sym} 980 720 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 980 690 0 1 {name=l56 lab=VSS}
T {1 fin: slave into three gates} 940 740 0 0 0.12 0.12 {}
T {-----------------------------------------
Count stages 2 to 6, the last one inverted
-----------------------------------------} 0 1010 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 1160 0 0 {name=NP8 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 1130 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -20 1160 0 0 {name=l58 lab=Q1}
C {lab_pin.sym} 20 1190 0 1 {name=l59 lab=M2_p}
C {lab_pin.sym} 20 1160 0 1 {name=l60 lab=VDD}
T {1 fin: settles in a 77 ps half cycle at ss_hot} -20 1210 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 320 1160 0 0 {name=NP9 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 340 1130 0 1 {name=l61 lab=M2_p}
C {lab_pin.sym} 300 1160 0 0 {name=l62 lab=CK}
C {lab_pin.sym} 340 1190 0 1 {name=l63 lab=M2}
C {lab_pin.sym} 340 1160 0 1 {name=l64 lab=VDD}
T {1 fin: settles in a 77 ps half cycle at ss_hot} 300 1210 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 640 1160 0 0 {name=NN8 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 660 1130 0 1 {name=l65 lab=M2}
C {lab_pin.sym} 620 1160 0 0 {name=l66 lab=CKB}
C {lab_pin.sym} 660 1190 0 1 {name=l67 lab=M2_n}
C {lab_pin.sym} 660 1160 0 1 {name=l68 lab=VSS}
T {1 fin: settles in a 77 ps half cycle at ss_hot} 620 1210 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 960 1160 0 0 {name=NN9 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 980 1130 0 1 {name=l69 lab=M2_n}
C {lab_pin.sym} 940 1160 0 0 {name=l70 lab=Q1}
C {lab_pin.sym} 980 1190 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 980 1160 0 1 {name=l72 lab=VSS}
T {1 fin: settles in a 77 ps half cycle at ss_hot} 940 1210 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 1280 1160 0 0 {name=NP10 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1300 1130 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1260 1160 0 0 {name=l74 lab=M2}
C {lab_pin.sym} 1300 1190 0 1 {name=l75 lab=S2_p}
C {lab_pin.sym} 1300 1160 0 1 {name=l76 lab=VDD}
T {1 fin: slave into two or three gates} 1260 1210 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 1600 1160 0 0 {name=NP11 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1620 1130 0 1 {name=l77 lab=S2_p}
C {lab_pin.sym} 1580 1160 0 0 {name=l78 lab=CKB}
C {lab_pin.sym} 1620 1190 0 1 {name=l79 lab=Q2}
C {lab_pin.sym} 1620 1160 0 1 {name=l80 lab=VDD}
T {1 fin: slave into two or three gates} 1580 1210 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 1920 1160 0 0 {name=NN10 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1940 1130 0 1 {name=l81 lab=Q2}
C {lab_pin.sym} 1900 1160 0 0 {name=l82 lab=CK}
C {lab_pin.sym} 1940 1190 0 1 {name=l83 lab=S2_n}
C {lab_pin.sym} 1940 1160 0 1 {name=l84 lab=VSS}
T {1 fin: slave into two or three gates} 1900 1210 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 2240 1160 0 0 {name=NN11 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2260 1130 0 1 {name=l85 lab=S2_n}
C {lab_pin.sym} 2220 1160 0 0 {name=l86 lab=M2}
C {lab_pin.sym} 2260 1190 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2260 1160 0 1 {name=l88 lab=VSS}
T {1 fin: slave into two or three gates} 2220 1210 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 0 1380 0 0 {name=NP12 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 1350 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} -20 1380 0 0 {name=l90 lab=Q2}
C {lab_pin.sym} 20 1410 0 1 {name=l91 lab=M3_p}
C {lab_pin.sym} 20 1380 0 1 {name=l92 lab=VDD}
T {1 fin: settles in a 77 ps half cycle at ss_hot} -20 1430 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 320 1380 0 0 {name=NP13 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 340 1350 0 1 {name=l93 lab=M3_p}
C {lab_pin.sym} 300 1380 0 0 {name=l94 lab=CK}
C {lab_pin.sym} 340 1410 0 1 {name=l95 lab=M3}
C {lab_pin.sym} 340 1380 0 1 {name=l96 lab=VDD}
T {1 fin: settles in a 77 ps half cycle at ss_hot} 300 1430 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 640 1380 0 0 {name=NN12 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 660 1350 0 1 {name=l97 lab=M3}
C {lab_pin.sym} 620 1380 0 0 {name=l98 lab=CKB}
C {lab_pin.sym} 660 1410 0 1 {name=l99 lab=M3_n}
C {lab_pin.sym} 660 1380 0 1 {name=l100 lab=VSS}
T {1 fin: settles in a 77 ps half cycle at ss_hot} 620 1430 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 960 1380 0 0 {name=NN13 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 980 1350 0 1 {name=l101 lab=M3_n}
C {lab_pin.sym} 940 1380 0 0 {name=l102 lab=Q2}
C {lab_pin.sym} 980 1410 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 980 1380 0 1 {name=l104 lab=VSS}
T {1 fin: settles in a 77 ps half cycle at ss_hot} 940 1430 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 1280 1380 0 0 {name=NP14 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1300 1350 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1260 1380 0 0 {name=l106 lab=M3}
C {lab_pin.sym} 1300 1410 0 1 {name=l107 lab=S3_p}
C {lab_pin.sym} 1300 1380 0 1 {name=l108 lab=VDD}
T {1 fin: slave into two or three gates} 1260 1430 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 1600 1380 0 0 {name=NP15 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1620 1350 0 1 {name=l109 lab=S3_p}
C {lab_pin.sym} 1580 1380 0 0 {name=l110 lab=CKB}
C {lab_pin.sym} 1620 1410 0 1 {name=l111 lab=Q3}
C {lab_pin.sym} 1620 1380 0 1 {name=l112 lab=VDD}
T {1 fin: slave into two or three gates} 1580 1430 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 1920 1380 0 0 {name=NN14 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1940 1350 0 1 {name=l113 lab=Q3}
C {lab_pin.sym} 1900 1380 0 0 {name=l114 lab=CK}
C {lab_pin.sym} 1940 1410 0 1 {name=l115 lab=S3_n}
C {lab_pin.sym} 1940 1380 0 1 {name=l116 lab=VSS}
T {1 fin: slave into two or three gates} 1900 1430 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 2240 1380 0 0 {name=NN15 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2260 1350 0 1 {name=l117 lab=S3_n}
C {lab_pin.sym} 2220 1380 0 0 {name=l118 lab=M3}
C {lab_pin.sym} 2260 1410 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2260 1380 0 1 {name=l120 lab=VSS}
T {1 fin: slave into two or three gates} 2220 1430 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 0 1600 0 0 {name=NP16 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 1570 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l122 lab=Q3}
C {lab_pin.sym} 20 1630 0 1 {name=l123 lab=M4_p}
C {lab_pin.sym} 20 1600 0 1 {name=l124 lab=VDD}
T {1 fin: settles in a 77 ps half cycle at ss_hot} -20 1650 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 320 1600 0 0 {name=NP17 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 340 1570 0 1 {name=l125 lab=M4_p}
C {lab_pin.sym} 300 1600 0 0 {name=l126 lab=CK}
C {lab_pin.sym} 340 1630 0 1 {name=l127 lab=M4}
C {lab_pin.sym} 340 1600 0 1 {name=l128 lab=VDD}
T {1 fin: settles in a 77 ps half cycle at ss_hot} 300 1650 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 640 1600 0 0 {name=NN16 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 660 1570 0 1 {name=l129 lab=M4}
C {lab_pin.sym} 620 1600 0 0 {name=l130 lab=CKB}
C {lab_pin.sym} 660 1630 0 1 {name=l131 lab=M4_n}
C {lab_pin.sym} 660 1600 0 1 {name=l132 lab=VSS}
T {1 fin: settles in a 77 ps half cycle at ss_hot} 620 1650 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 960 1600 0 0 {name=NN17 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 980 1570 0 1 {name=l133 lab=M4_n}
C {lab_pin.sym} 940 1600 0 0 {name=l134 lab=Q3}
C {lab_pin.sym} 980 1630 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 980 1600 0 1 {name=l136 lab=VSS}
T {1 fin: settles in a 77 ps half cycle at ss_hot} 940 1650 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 1280 1600 0 0 {name=NP18 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1300 1570 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1260 1600 0 0 {name=l138 lab=M4}
C {lab_pin.sym} 1300 1630 0 1 {name=l139 lab=S4_p}
C {lab_pin.sym} 1300 1600 0 1 {name=l140 lab=VDD}
T {1 fin: slave into two or three gates} 1260 1650 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 1600 1600 0 0 {name=NP19 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1620 1570 0 1 {name=l141 lab=S4_p}
C {lab_pin.sym} 1580 1600 0 0 {name=l142 lab=CKB}
C {lab_pin.sym} 1620 1630 0 1 {name=l143 lab=Q4}
C {lab_pin.sym} 1620 1600 0 1 {name=l144 lab=VDD}
T {1 fin: slave into two or three gates} 1580 1650 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 1920 1600 0 0 {name=NN18 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1940 1570 0 1 {name=l145 lab=Q4}
C {lab_pin.sym} 1900 1600 0 0 {name=l146 lab=CK}
C {lab_pin.sym} 1940 1630 0 1 {name=l147 lab=S4_n}
C {lab_pin.sym} 1940 1600 0 1 {name=l148 lab=VSS}
T {1 fin: slave into two or three gates} 1900 1650 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 2240 1600 0 0 {name=NN19 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2260 1570 0 1 {name=l149 lab=S4_n}
C {lab_pin.sym} 2220 1600 0 0 {name=l150 lab=M4}
C {lab_pin.sym} 2260 1630 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2260 1600 0 1 {name=l152 lab=VSS}
T {1 fin: slave into two or three gates} 2220 1650 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 0 1820 0 0 {name=NP20 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 1790 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} -20 1820 0 0 {name=l154 lab=Q4}
C {lab_pin.sym} 20 1850 0 1 {name=l155 lab=M5_p}
C {lab_pin.sym} 20 1820 0 1 {name=l156 lab=VDD}
T {1 fin: settles in a 77 ps half cycle at ss_hot} -20 1870 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 320 1820 0 0 {name=NP21 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 340 1790 0 1 {name=l157 lab=M5_p}
C {lab_pin.sym} 300 1820 0 0 {name=l158 lab=CK}
C {lab_pin.sym} 340 1850 0 1 {name=l159 lab=M5}
C {lab_pin.sym} 340 1820 0 1 {name=l160 lab=VDD}
T {1 fin: settles in a 77 ps half cycle at ss_hot} 300 1870 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 640 1820 0 0 {name=NN20 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 660 1790 0 1 {name=l161 lab=M5}
C {lab_pin.sym} 620 1820 0 0 {name=l162 lab=CKB}
C {lab_pin.sym} 660 1850 0 1 {name=l163 lab=M5_n}
C {lab_pin.sym} 660 1820 0 1 {name=l164 lab=VSS}
T {1 fin: settles in a 77 ps half cycle at ss_hot} 620 1870 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 960 1820 0 0 {name=NN21 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 980 1790 0 1 {name=l165 lab=M5_n}
C {lab_pin.sym} 940 1820 0 0 {name=l166 lab=Q4}
C {lab_pin.sym} 980 1850 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 980 1820 0 1 {name=l168 lab=VSS}
T {1 fin: settles in a 77 ps half cycle at ss_hot} 940 1870 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 1280 1820 0 0 {name=NP22 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1300 1790 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 1260 1820 0 0 {name=l170 lab=M5}
C {lab_pin.sym} 1300 1850 0 1 {name=l171 lab=S5_p}
C {lab_pin.sym} 1300 1820 0 1 {name=l172 lab=VDD}
T {1 fin: slave into two or three gates} 1260 1870 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 1600 1820 0 0 {name=NP23 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1620 1790 0 1 {name=l173 lab=S5_p}
C {lab_pin.sym} 1580 1820 0 0 {name=l174 lab=CKB}
C {lab_pin.sym} 1620 1850 0 1 {name=l175 lab=Q5}
C {lab_pin.sym} 1620 1820 0 1 {name=l176 lab=VDD}
T {1 fin: slave into two or three gates} 1580 1870 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 1920 1820 0 0 {name=NN22 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1940 1790 0 1 {name=l177 lab=Q5}
C {lab_pin.sym} 1900 1820 0 0 {name=l178 lab=CK}
C {lab_pin.sym} 1940 1850 0 1 {name=l179 lab=S5_n}
C {lab_pin.sym} 1940 1820 0 1 {name=l180 lab=VSS}
T {1 fin: slave into two or three gates} 1900 1870 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 2240 1820 0 0 {name=NN23 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2260 1790 0 1 {name=l181 lab=S5_n}
C {lab_pin.sym} 2220 1820 0 0 {name=l182 lab=M5}
C {lab_pin.sym} 2260 1850 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2260 1820 0 1 {name=l184 lab=VSS}
T {1 fin: slave into two or three gates} 2220 1870 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 0 2040 0 0 {name=NP24 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 2010 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} -20 2040 0 0 {name=l186 lab=Q5B}
C {lab_pin.sym} 20 2070 0 1 {name=l187 lab=M6_p}
C {lab_pin.sym} 20 2040 0 1 {name=l188 lab=VDD}
T {1 fin: settles in a 77 ps half cycle at ss_hot} -20 2090 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 320 2040 0 0 {name=NP25 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 340 2010 0 1 {name=l189 lab=M6_p}
C {lab_pin.sym} 300 2040 0 0 {name=l190 lab=CK}
C {lab_pin.sym} 340 2070 0 1 {name=l191 lab=M6}
C {lab_pin.sym} 340 2040 0 1 {name=l192 lab=VDD}
T {1 fin: settles in a 77 ps half cycle at ss_hot} 300 2090 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 640 2040 0 0 {name=NN24 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 660 2010 0 1 {name=l193 lab=M6}
C {lab_pin.sym} 620 2040 0 0 {name=l194 lab=CKB}
C {lab_pin.sym} 660 2070 0 1 {name=l195 lab=M6_n}
C {lab_pin.sym} 660 2040 0 1 {name=l196 lab=VSS}
T {1 fin: settles in a 77 ps half cycle at ss_hot} 620 2090 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 960 2040 0 0 {name=NN25 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 980 2010 0 1 {name=l197 lab=M6_n}
C {lab_pin.sym} 940 2040 0 0 {name=l198 lab=Q5B}
C {lab_pin.sym} 980 2070 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 980 2040 0 1 {name=l200 lab=VSS}
T {1 fin: settles in a 77 ps half cycle at ss_hot} 940 2090 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 1280 2040 0 0 {name=NP26 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1300 2010 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1260 2040 0 0 {name=l202 lab=M6}
C {lab_pin.sym} 1300 2070 0 1 {name=l203 lab=S6_p}
C {lab_pin.sym} 1300 2040 0 1 {name=l204 lab=VDD}
T {1 fin: slave into two or three gates} 1260 2090 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 1600 2040 0 0 {name=NP27 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1620 2010 0 1 {name=l205 lab=S6_p}
C {lab_pin.sym} 1580 2040 0 0 {name=l206 lab=CKB}
C {lab_pin.sym} 1620 2070 0 1 {name=l207 lab=Q6B}
C {lab_pin.sym} 1620 2040 0 1 {name=l208 lab=VDD}
T {1 fin: slave into two or three gates} 1580 2090 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 1920 2040 0 0 {name=NN26 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1940 2010 0 1 {name=l209 lab=Q6B}
C {lab_pin.sym} 1900 2040 0 0 {name=l210 lab=CK}
C {lab_pin.sym} 1940 2070 0 1 {name=l211 lab=S6_n}
C {lab_pin.sym} 1940 2040 0 1 {name=l212 lab=VSS}
T {1 fin: slave into two or three gates} 1900 2090 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 2240 2040 0 0 {name=NN27 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2260 2010 0 1 {name=l213 lab=S6_n}
C {lab_pin.sym} 2220 2040 0 0 {name=l214 lab=M6}
C {lab_pin.sym} 2260 2070 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 2260 2040 0 1 {name=l216 lab=VSS}
T {1 fin: slave into two or three gates} 2220 2090 0 0 0.12 0.12 {}
T {-----------------------------------------
S_P request in count states 8 to 10
-----------------------------------------} 0 2360 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 2510 0 0 {name=NP28 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 2480 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} -20 2510 0 0 {name=l218 lab=Q5}
C {lab_pin.sym} 20 2540 0 1 {name=l219 lab=Q5B}
C {lab_pin.sym} 20 2510 0 1 {name=l220 lab=VDD}
T {1 fin: three gate loads} -20 2560 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 320 2510 0 0 {name=NN28 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 340 2480 0 1 {name=l221 lab=Q5B}
C {lab_pin.sym} 300 2510 0 0 {name=l222 lab=Q5}
C {lab_pin.sym} 340 2540 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 340 2510 0 1 {name=l224 lab=VSS}
T {1 fin: three gate loads} 300 2560 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 640 2510 0 0 {name=NP29 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 660 2480 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 620 2510 0 0 {name=l226 lab=LOOP_EN}
C {lab_pin.sym} 660 2540 0 1 {name=l227 lab=LEB}
C {lab_pin.sym} 660 2510 0 1 {name=l228 lab=VDD}
T {1 fin: three gate loads} 620 2560 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 960 2510 0 0 {name=NN29 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 980 2480 0 1 {name=l229 lab=LEB}
C {lab_pin.sym} 940 2510 0 0 {name=l230 lab=LOOP_EN}
C {lab_pin.sym} 980 2540 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 980 2510 0 1 {name=l232 lab=VSS}
T {1 fin: three gate loads} 940 2560 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 1280 2510 0 0 {name=NP30 model=pmos_rvt nfin=3 l=20n}
C {lab_pin.sym} 1300 2480 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 1260 2510 0 0 {name=l234 lab=Q2}
C {lab_pin.sym} 1300 2540 0 1 {name=l235 lab=REQ_p1}
C {lab_pin.sym} 1300 2510 0 1 {name=l236 lab=VDD}
T {3 fins: series three, sets the S_P width to 3 cycles} 1260 2560 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 1600 2510 0 0 {name=NP31 model=pmos_rvt nfin=3 l=20n}
C {lab_pin.sym} 1620 2480 0 1 {name=l237 lab=REQ_p1}
C {lab_pin.sym} 1580 2510 0 0 {name=l238 lab=Q5B}
C {lab_pin.sym} 1620 2540 0 1 {name=l239 lab=REQ_p2}
C {lab_pin.sym} 1620 2510 0 1 {name=l240 lab=VDD}
T {3 fins: series three, sets the S_P width to 3 cycles} 1580 2560 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 1920 2510 0 0 {name=NP32 model=pmos_rvt nfin=3 l=20n}
C {lab_pin.sym} 1940 2480 0 1 {name=l241 lab=REQ_p2}
C {lab_pin.sym} 1900 2510 0 0 {name=l242 lab=LEB}
C {lab_pin.sym} 1940 2540 0 1 {name=l243 lab=REQ}
C {lab_pin.sym} 1940 2510 0 1 {name=l244 lab=VDD}
T {3 fins: series three, sets the S_P width to 3 cycles} 1900 2560 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 2240 2510 0 0 {name=NN30 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2260 2480 0 1 {name=l245 lab=REQ}
C {lab_pin.sym} 2220 2510 0 0 {name=l246 lab=Q2}
C {lab_pin.sym} 2260 2540 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 2260 2510 0 1 {name=l248 lab=VSS}
T {3 fins: series three, sets the S_P width to 3 cycles} 2220 2560 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 0 2730 0 0 {name=NN31 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 2700 0 1 {name=l249 lab=REQ}
C {lab_pin.sym} -20 2730 0 0 {name=l250 lab=Q5B}
C {lab_pin.sym} 20 2760 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 20 2730 0 1 {name=l252 lab=VSS}
T {3 fins: series three, sets the S_P width to 3 cycles} -20 2780 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 320 2730 0 0 {name=NN32 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 340 2700 0 1 {name=l253 lab=REQ}
C {lab_pin.sym} 300 2730 0 0 {name=l254 lab=LEB}
C {lab_pin.sym} 340 2760 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 340 2730 0 1 {name=l256 lab=VSS}
T {3 fins: series three, sets the S_P width to 3 cycles} 300 2780 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 640 2730 0 0 {name=NP33 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 660 2700 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 620 2730 0 0 {name=l258 lab=REQ}
C {lab_pin.sym} 660 2760 0 1 {name=l259 lab=REQB}
C {lab_pin.sym} 660 2730 0 1 {name=l260 lab=VDD}
T {1 fin: one gate load} 620 2780 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 960 2730 0 0 {name=NN33 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 980 2700 0 1 {name=l261 lab=REQB}
C {lab_pin.sym} 940 2730 0 0 {name=l262 lab=REQ}
C {lab_pin.sym} 980 2760 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 980 2730 0 1 {name=l264 lab=VSS}
T {1 fin: one gate load} 940 2780 0 0 0.12 0.12 {}
T {-----------------------------------------
S_P and S_I, each held off by the other
-----------------------------------------} 0 3050 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 3200 0 0 {name=NP34 model=pmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 20 3170 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} -20 3200 0 0 {name=l266 lab=REQB}
C {lab_pin.sym} 20 3230 0 1 {name=l267 lab=SP_p1}
C {lab_pin.sym} 20 3200 0 1 {name=l268 lab=VDD}
T {4p/2n fins: 15 ps edges into the SW_P gates} -20 3250 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 320 3200 0 0 {name=NP35 model=pmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 340 3170 0 1 {name=l269 lab=SP_p1}
C {lab_pin.sym} 300 3200 0 0 {name=l270 lab=S_I}
C {lab_pin.sym} 340 3230 0 1 {name=l271 lab=S_P}
C {lab_pin.sym} 340 3200 0 1 {name=l272 lab=VDD}
T {4p/2n fins: 15 ps edges into the SW_P gates} 300 3250 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 640 3200 0 0 {name=NN34 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 660 3170 0 1 {name=l273 lab=S_P}
C {lab_pin.sym} 620 3200 0 0 {name=l274 lab=REQB}
C {lab_pin.sym} 660 3230 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 660 3200 0 1 {name=l276 lab=VSS}
T {4p/2n fins: 15 ps edges into the SW_P gates} 620 3250 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 960 3200 0 0 {name=NN35 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 980 3170 0 1 {name=l277 lab=S_P}
C {lab_pin.sym} 940 3200 0 0 {name=l278 lab=S_I}
C {lab_pin.sym} 980 3230 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 980 3200 0 1 {name=l280 lab=VSS}
T {4p/2n fins: 15 ps edges into the SW_P gates} 940 3250 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 1280 3200 0 0 {name=NP36 model=pmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 1300 3170 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 1260 3200 0 0 {name=l282 lab=REQ}
C {lab_pin.sym} 1300 3230 0 1 {name=l283 lab=SI_p1}
C {lab_pin.sym} 1300 3200 0 1 {name=l284 lab=VDD}
T {4p/2n fins: 15 ps edges into the SW_I gates} 1260 3250 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 1600 3200 0 0 {name=NP37 model=pmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 1620 3170 0 1 {name=l285 lab=SI_p1}
C {lab_pin.sym} 1580 3200 0 0 {name=l286 lab=LEB}
C {lab_pin.sym} 1620 3230 0 1 {name=l287 lab=SI_p2}
C {lab_pin.sym} 1620 3200 0 1 {name=l288 lab=VDD}
T {4p/2n fins: 15 ps edges into the SW_I gates} 1580 3250 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 1920 3200 0 0 {name=NP38 model=pmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 1940 3170 0 1 {name=l289 lab=SI_p2}
C {lab_pin.sym} 1900 3200 0 0 {name=l290 lab=S_P}
C {lab_pin.sym} 1940 3230 0 1 {name=l291 lab=S_I}
C {lab_pin.sym} 1940 3200 0 1 {name=l292 lab=VDD}
T {4p/2n fins: 15 ps edges into the SW_I gates} 1900 3250 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 2240 3200 0 0 {name=NN36 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 2260 3170 0 1 {name=l293 lab=S_I}
C {lab_pin.sym} 2220 3200 0 0 {name=l294 lab=REQ}
C {lab_pin.sym} 2260 3230 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 2260 3200 0 1 {name=l296 lab=VSS}
T {4p/2n fins: 15 ps edges into the SW_I gates} 2220 3250 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 0 3420 0 0 {name=NN37 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 20 3390 0 1 {name=l297 lab=S_I}
C {lab_pin.sym} -20 3420 0 0 {name=l298 lab=LEB}
C {lab_pin.sym} 20 3450 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 20 3420 0 1 {name=l300 lab=VSS}
T {4p/2n fins: 15 ps edges into the SW_I gates} -20 3470 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 320 3420 0 0 {name=NN38 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 340 3390 0 1 {name=l301 lab=S_I}
C {lab_pin.sym} 300 3420 0 0 {name=l302 lab=S_P}
C {lab_pin.sym} 340 3450 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 340 3420 0 1 {name=l304 lab=VSS}
T {4p/2n fins: 15 ps edges into the SW_I gates} 300 3470 0 0 0.12 0.12 {}
T {-----------------------------------------
Precharge latch, S_R and lock window
-----------------------------------------} 0 3740 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 3890 0 0 {name=NP39 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 20 3860 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} -20 3890 0 0 {name=l306 lab=TCE}
C {lab_pin.sym} 20 3920 0 1 {name=l307 lab=DN_p1}
C {lab_pin.sym} 20 3890 0 1 {name=l308 lab=VDD}
T {2p/1n fins: latch half, cleared by TCE} -20 3940 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 320 3890 0 0 {name=NP40 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 340 3860 0 1 {name=l309 lab=DN_p1}
C {lab_pin.sym} 300 3890 0 0 {name=l310 lab=DONEB}
C {lab_pin.sym} 340 3920 0 1 {name=l311 lab=DONE}
C {lab_pin.sym} 340 3890 0 1 {name=l312 lab=VDD}
T {2p/1n fins: latch half, cleared by TCE} 300 3940 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 640 3890 0 0 {name=NN39 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 660 3860 0 1 {name=l313 lab=DONE}
C {lab_pin.sym} 620 3890 0 0 {name=l314 lab=TCE}
C {lab_pin.sym} 660 3920 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 660 3890 0 1 {name=l316 lab=VSS}
T {2p/1n fins: latch half, cleared by TCE} 620 3940 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 960 3890 0 0 {name=NN40 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 980 3860 0 1 {name=l317 lab=DONE}
C {lab_pin.sym} 940 3890 0 0 {name=l318 lab=DONEB}
C {lab_pin.sym} 980 3920 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 980 3890 0 1 {name=l320 lab=VSS}
T {2p/1n fins: latch half, cleared by TCE} 940 3940 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 1280 3890 0 0 {name=NP41 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 1300 3860 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 1260 3890 0 0 {name=l322 lab=LEB}
C {lab_pin.sym} 1300 3920 0 1 {name=l323 lab=DB_p1}
C {lab_pin.sym} 1300 3890 0 1 {name=l324 lab=VDD}
T {2p/1n fins: latch half, set by S_P} 1260 3940 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 1600 3890 0 0 {name=NP42 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 1620 3860 0 1 {name=l325 lab=DB_p1}
C {lab_pin.sym} 1580 3890 0 0 {name=l326 lab=S_P}
C {lab_pin.sym} 1620 3920 0 1 {name=l327 lab=DB_p2}
C {lab_pin.sym} 1620 3890 0 1 {name=l328 lab=VDD}
T {2p/1n fins: latch half, set by S_P} 1580 3940 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 1920 3890 0 0 {name=NP43 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 1940 3860 0 1 {name=l329 lab=DB_p2}
C {lab_pin.sym} 1900 3890 0 0 {name=l330 lab=DONE}
C {lab_pin.sym} 1940 3920 0 1 {name=l331 lab=DONEB}
C {lab_pin.sym} 1940 3890 0 1 {name=l332 lab=VDD}
T {2p/1n fins: latch half, set by S_P} 1900 3940 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 2240 3890 0 0 {name=NN41 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2260 3860 0 1 {name=l333 lab=DONEB}
C {lab_pin.sym} 2220 3890 0 0 {name=l334 lab=LEB}
C {lab_pin.sym} 2260 3920 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 2260 3890 0 1 {name=l336 lab=VSS}
T {2p/1n fins: latch half, set by S_P} 2220 3940 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 0 4110 0 0 {name=NN42 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 4080 0 1 {name=l337 lab=DONEB}
C {lab_pin.sym} -20 4110 0 0 {name=l338 lab=S_P}
C {lab_pin.sym} 20 4140 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 20 4110 0 1 {name=l340 lab=VSS}
T {2p/1n fins: latch half, set by S_P} -20 4160 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 320 4110 0 0 {name=NN43 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 340 4080 0 1 {name=l341 lab=DONEB}
C {lab_pin.sym} 300 4110 0 0 {name=l342 lab=DONE}
C {lab_pin.sym} 340 4140 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 340 4110 0 1 {name=l344 lab=VSS}
T {2p/1n fins: latch half, set by S_P} 300 4160 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 640 4110 0 0 {name=NP44 model=pmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 660 4080 0 1 {name=l345 lab=VDD}
C {lab_pin.sym} 620 4110 0 0 {name=l346 lab=TCE}
C {lab_pin.sym} 660 4140 0 1 {name=l347 lab=SR_p1}
C {lab_pin.sym} 660 4110 0 1 {name=l348 lab=VDD}
T {4p fins, 5n on TCE: S_R falls 25 ps after TCE into 10 fins} 620 4160 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 960 4110 0 0 {name=NP45 model=pmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 980 4080 0 1 {name=l349 lab=VDD}
C {lab_pin.sym} 940 4110 0 0 {name=l350 lab=LOOP_EN}
C {lab_pin.sym} 980 4140 0 1 {name=l351 lab=SR_p1}
C {lab_pin.sym} 980 4110 0 1 {name=l352 lab=VDD}
T {4p fins, 5n on TCE: S_R falls 25 ps after TCE into 10 fins} 940 4160 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 1280 4110 0 0 {name=NP46 model=pmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 1300 4080 0 1 {name=l353 lab=SR_p1}
C {lab_pin.sym} 1260 4110 0 0 {name=l354 lab=DONEB}
C {lab_pin.sym} 1300 4140 0 1 {name=l355 lab=SR_p2}
C {lab_pin.sym} 1300 4110 0 1 {name=l356 lab=VDD}
T {4p fins, 5n on TCE: S_R falls 25 ps after TCE into 10 fins} 1260 4160 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 1600 4110 0 0 {name=NP47 model=pmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 1620 4080 0 1 {name=l357 lab=SR_p2}
C {lab_pin.sym} 1580 4110 0 0 {name=l358 lab=S_P}
C {lab_pin.sym} 1620 4140 0 1 {name=l359 lab=S_R}
C {lab_pin.sym} 1620 4110 0 1 {name=l360 lab=VDD}
T {4p fins, 5n on TCE: S_R falls 25 ps after TCE into 10 fins} 1580 4160 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 1920 4110 0 0 {name=NN44 model=nmos_rvt nfin=5 l=20n}
C {lab_pin.sym} 1940 4080 0 1 {name=l361 lab=S_R}
C {lab_pin.sym} 1900 4110 0 0 {name=l362 lab=TCE}
C {lab_pin.sym} 1940 4140 0 1 {name=l363 lab=SR_n1}
C {lab_pin.sym} 1940 4110 0 1 {name=l364 lab=VSS}
T {4p fins, 5n on TCE: S_R falls 25 ps after TCE into 10 fins} 1900 4160 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 2240 4110 0 0 {name=NN45 model=nmos_rvt nfin=5 l=20n}
C {lab_pin.sym} 2260 4080 0 1 {name=l365 lab=SR_n1}
C {lab_pin.sym} 2220 4110 0 0 {name=l366 lab=LOOP_EN}
C {lab_pin.sym} 2260 4140 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 2260 4110 0 1 {name=l368 lab=VSS}
T {4p fins, 5n on TCE: S_R falls 25 ps after TCE into 10 fins} 2220 4160 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 0 4330 0 0 {name=NN46 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 20 4300 0 1 {name=l369 lab=S_R}
C {lab_pin.sym} -20 4330 0 0 {name=l370 lab=DONEB}
C {lab_pin.sym} 20 4360 0 1 {name=l371 lab=VSS}
C {lab_pin.sym} 20 4330 0 1 {name=l372 lab=VSS}
T {4p fins, 5n on TCE: S_R falls 25 ps after TCE into 10 fins} -20 4380 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 320 4330 0 0 {name=NN47 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 340 4300 0 1 {name=l373 lab=S_R}
C {lab_pin.sym} 300 4330 0 0 {name=l374 lab=S_P}
C {lab_pin.sym} 340 4360 0 1 {name=l375 lab=VSS}
C {lab_pin.sym} 340 4330 0 1 {name=l376 lab=VSS}
T {4p fins, 5n on TCE: S_R falls 25 ps after TCE into 10 fins} 300 4380 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 640 4330 0 0 {name=NP48 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 660 4300 0 1 {name=l377 lab=VDD}
C {lab_pin.sym} 620 4330 0 0 {name=l378 lab=TCE}
C {lab_pin.sym} 660 4360 0 1 {name=l379 lab=LK_p1}
C {lab_pin.sym} 660 4330 0 1 {name=l380 lab=VDD}
T {2p/1n fins: logic input load only} 620 4380 0 0 0.12 0.12 {}
C {asap7_pfet.sym} 960 4330 0 0 {name=NP49 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 980 4300 0 1 {name=l381 lab=LK_p1}
C {lab_pin.sym} 940 4330 0 0 {name=l382 lab=DONE}
C {lab_pin.sym} 980 4360 0 1 {name=l383 lab=LKW}
C {lab_pin.sym} 980 4330 0 1 {name=l384 lab=VDD}
T {2p/1n fins: logic input load only} 940 4380 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 1280 4330 0 0 {name=NN48 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1300 4300 0 1 {name=l385 lab=LKW}
C {lab_pin.sym} 1260 4330 0 0 {name=l386 lab=TCE}
C {lab_pin.sym} 1300 4360 0 1 {name=l387 lab=VSS}
C {lab_pin.sym} 1300 4330 0 1 {name=l388 lab=VSS}
T {2p/1n fins: logic input load only} 1260 4380 0 0 0.12 0.12 {}
C {asap7_nfet.sym} 1600 4330 0 0 {name=NN49 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1620 4300 0 1 {name=l389 lab=LKW}
C {lab_pin.sym} 1580 4330 0 0 {name=l390 lab=DONE}
C {lab_pin.sym} 1620 4360 0 1 {name=l391 lab=VSS}
C {lab_pin.sym} 1620 4330 0 1 {name=l392 lab=VSS}
T {2p/1n fins: logic input load only} 1580 4380 0 0 0.12 0.12 {}
T {-----------------------------------------
Wire loads
-----------------------------------------} 0 4650 0 0 0.25 0.25 {}
C {capa.sym} 0 4800 0 0 {name=CW1 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 0 4770 0 0 {name=l393 lab=CKB}
C {lab_pin.sym} 0 4830 0 0 {name=l394 lab=VSS}
C {capa.sym} 160 4800 0 0 {name=CW2 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 160 4770 0 0 {name=l395 lab=DB_p1}
C {lab_pin.sym} 160 4830 0 0 {name=l396 lab=VSS}
C {capa.sym} 320 4800 0 0 {name=CW3 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 320 4770 0 0 {name=l397 lab=DB_p2}
C {lab_pin.sym} 320 4830 0 0 {name=l398 lab=VSS}
C {capa.sym} 480 4800 0 0 {name=CW4 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 480 4770 0 0 {name=l399 lab=DN_p1}
C {lab_pin.sym} 480 4830 0 0 {name=l400 lab=VSS}
C {capa.sym} 640 4800 0 0 {name=CW5 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 640 4770 0 0 {name=l401 lab=DONE}
C {lab_pin.sym} 640 4830 0 0 {name=l402 lab=VSS}
C {capa.sym} 800 4800 0 0 {name=CW6 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 800 4770 0 0 {name=l403 lab=DONEB}
C {lab_pin.sym} 800 4830 0 0 {name=l404 lab=VSS}
C {capa.sym} 960 4800 0 0 {name=CW7 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 960 4770 0 0 {name=l405 lab=LEB}
C {lab_pin.sym} 960 4830 0 0 {name=l406 lab=VSS}
C {capa.sym} 1120 4800 0 0 {name=CW8 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1120 4770 0 0 {name=l407 lab=LKW}
C {lab_pin.sym} 1120 4830 0 0 {name=l408 lab=VSS}
C {capa.sym} 1280 4800 0 0 {name=CW9 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1280 4770 0 0 {name=l409 lab=LK_p1}
C {lab_pin.sym} 1280 4830 0 0 {name=l410 lab=VSS}
C {capa.sym} 1440 4800 0 0 {name=CW10 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1440 4770 0 0 {name=l411 lab=M1}
C {lab_pin.sym} 1440 4830 0 0 {name=l412 lab=VSS}
C {capa.sym} 1600 4800 0 0 {name=CW11 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1600 4770 0 0 {name=l413 lab=M1_m}
C {lab_pin.sym} 1600 4830 0 0 {name=l414 lab=VSS}
C {capa.sym} 1760 4800 0 0 {name=CW12 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1760 4770 0 0 {name=l415 lab=M1_n}
C {lab_pin.sym} 1760 4830 0 0 {name=l416 lab=VSS}
C {capa.sym} 1920 4800 0 0 {name=CW13 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1920 4770 0 0 {name=l417 lab=M1_p}
C {lab_pin.sym} 1920 4830 0 0 {name=l418 lab=VSS}
C {capa.sym} 2080 4800 0 0 {name=CW14 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 2080 4770 0 0 {name=l419 lab=M1_q}
C {lab_pin.sym} 2080 4830 0 0 {name=l420 lab=VSS}
C {capa.sym} 2240 4800 0 0 {name=CW15 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 2240 4770 0 0 {name=l421 lab=M2}
C {lab_pin.sym} 2240 4830 0 0 {name=l422 lab=VSS}
C {capa.sym} 2400 4800 0 0 {name=CW16 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 2400 4770 0 0 {name=l423 lab=M2_n}
C {lab_pin.sym} 2400 4830 0 0 {name=l424 lab=VSS}
C {capa.sym} 0 4960 0 0 {name=CW17 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 0 4930 0 0 {name=l425 lab=M2_p}
C {lab_pin.sym} 0 4990 0 0 {name=l426 lab=VSS}
C {capa.sym} 160 4960 0 0 {name=CW18 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 160 4930 0 0 {name=l427 lab=M3}
C {lab_pin.sym} 160 4990 0 0 {name=l428 lab=VSS}
C {capa.sym} 320 4960 0 0 {name=CW19 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 320 4930 0 0 {name=l429 lab=M3_n}
C {lab_pin.sym} 320 4990 0 0 {name=l430 lab=VSS}
C {capa.sym} 480 4960 0 0 {name=CW20 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 480 4930 0 0 {name=l431 lab=M3_p}
C {lab_pin.sym} 480 4990 0 0 {name=l432 lab=VSS}
C {capa.sym} 640 4960 0 0 {name=CW21 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 640 4930 0 0 {name=l433 lab=M4}
C {lab_pin.sym} 640 4990 0 0 {name=l434 lab=VSS}
C {capa.sym} 800 4960 0 0 {name=CW22 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 800 4930 0 0 {name=l435 lab=M4_n}
C {lab_pin.sym} 800 4990 0 0 {name=l436 lab=VSS}
C {capa.sym} 960 4960 0 0 {name=CW23 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 960 4930 0 0 {name=l437 lab=M4_p}
C {lab_pin.sym} 960 4990 0 0 {name=l438 lab=VSS}
C {capa.sym} 1120 4960 0 0 {name=CW24 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1120 4930 0 0 {name=l439 lab=M5}
C {lab_pin.sym} 1120 4990 0 0 {name=l440 lab=VSS}
C {capa.sym} 1280 4960 0 0 {name=CW25 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1280 4930 0 0 {name=l441 lab=M5_n}
C {lab_pin.sym} 1280 4990 0 0 {name=l442 lab=VSS}
C {capa.sym} 1440 4960 0 0 {name=CW26 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1440 4930 0 0 {name=l443 lab=M5_p}
C {lab_pin.sym} 1440 4990 0 0 {name=l444 lab=VSS}
C {capa.sym} 1600 4960 0 0 {name=CW27 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1600 4930 0 0 {name=l445 lab=M6}
C {lab_pin.sym} 1600 4990 0 0 {name=l446 lab=VSS}
C {capa.sym} 1760 4960 0 0 {name=CW28 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1760 4930 0 0 {name=l447 lab=M6_n}
C {lab_pin.sym} 1760 4990 0 0 {name=l448 lab=VSS}
C {capa.sym} 1920 4960 0 0 {name=CW29 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1920 4930 0 0 {name=l449 lab=M6_p}
C {lab_pin.sym} 1920 4990 0 0 {name=l450 lab=VSS}
C {capa.sym} 2080 4960 0 0 {name=CW30 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 2080 4930 0 0 {name=l451 lab=Q1}
C {lab_pin.sym} 2080 4990 0 0 {name=l452 lab=VSS}
C {capa.sym} 2240 4960 0 0 {name=CW31 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 2240 4930 0 0 {name=l453 lab=Q2}
C {lab_pin.sym} 2240 4990 0 0 {name=l454 lab=VSS}
C {capa.sym} 2400 4960 0 0 {name=CW32 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 2400 4930 0 0 {name=l455 lab=Q3}
C {lab_pin.sym} 2400 4990 0 0 {name=l456 lab=VSS}
C {capa.sym} 0 5120 0 0 {name=CW33 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 0 5090 0 0 {name=l457 lab=Q4}
C {lab_pin.sym} 0 5150 0 0 {name=l458 lab=VSS}
C {capa.sym} 160 5120 0 0 {name=CW34 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 160 5090 0 0 {name=l459 lab=Q5}
C {lab_pin.sym} 160 5150 0 0 {name=l460 lab=VSS}
C {capa.sym} 320 5120 0 0 {name=CW35 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 320 5090 0 0 {name=l461 lab=Q5B}
C {lab_pin.sym} 320 5150 0 0 {name=l462 lab=VSS}
C {capa.sym} 480 5120 0 0 {name=CW36 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 480 5090 0 0 {name=l463 lab=Q6B}
C {lab_pin.sym} 480 5150 0 0 {name=l464 lab=VSS}
C {capa.sym} 640 5120 0 0 {name=CW37 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 640 5090 0 0 {name=l465 lab=REQ}
C {lab_pin.sym} 640 5150 0 0 {name=l466 lab=VSS}
C {capa.sym} 800 5120 0 0 {name=CW38 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 800 5090 0 0 {name=l467 lab=REQB}
C {lab_pin.sym} 800 5150 0 0 {name=l468 lab=VSS}
C {capa.sym} 960 5120 0 0 {name=CW39 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 960 5090 0 0 {name=l469 lab=REQ_p1}
C {lab_pin.sym} 960 5150 0 0 {name=l470 lab=VSS}
C {capa.sym} 1120 5120 0 0 {name=CW40 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1120 5090 0 0 {name=l471 lab=REQ_p2}
C {lab_pin.sym} 1120 5150 0 0 {name=l472 lab=VSS}
C {capa.sym} 1280 5120 0 0 {name=CW41 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1280 5090 0 0 {name=l473 lab=S1_n}
C {lab_pin.sym} 1280 5150 0 0 {name=l474 lab=VSS}
C {capa.sym} 1440 5120 0 0 {name=CW42 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1440 5090 0 0 {name=l475 lab=S1_p}
C {lab_pin.sym} 1440 5150 0 0 {name=l476 lab=VSS}
C {capa.sym} 1600 5120 0 0 {name=CW43 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1600 5090 0 0 {name=l477 lab=S2_n}
C {lab_pin.sym} 1600 5150 0 0 {name=l478 lab=VSS}
C {capa.sym} 1760 5120 0 0 {name=CW44 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1760 5090 0 0 {name=l479 lab=S2_p}
C {lab_pin.sym} 1760 5150 0 0 {name=l480 lab=VSS}
C {capa.sym} 1920 5120 0 0 {name=CW45 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1920 5090 0 0 {name=l481 lab=S3_n}
C {lab_pin.sym} 1920 5150 0 0 {name=l482 lab=VSS}
C {capa.sym} 2080 5120 0 0 {name=CW46 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 2080 5090 0 0 {name=l483 lab=S3_p}
C {lab_pin.sym} 2080 5150 0 0 {name=l484 lab=VSS}
C {capa.sym} 2240 5120 0 0 {name=CW47 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 2240 5090 0 0 {name=l485 lab=S4_n}
C {lab_pin.sym} 2240 5150 0 0 {name=l486 lab=VSS}
C {capa.sym} 2400 5120 0 0 {name=CW48 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 2400 5090 0 0 {name=l487 lab=S4_p}
C {lab_pin.sym} 2400 5150 0 0 {name=l488 lab=VSS}
C {capa.sym} 0 5280 0 0 {name=CW49 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 0 5250 0 0 {name=l489 lab=S5_n}
C {lab_pin.sym} 0 5310 0 0 {name=l490 lab=VSS}
C {capa.sym} 160 5280 0 0 {name=CW50 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 160 5250 0 0 {name=l491 lab=S5_p}
C {lab_pin.sym} 160 5310 0 0 {name=l492 lab=VSS}
C {capa.sym} 320 5280 0 0 {name=CW51 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 320 5250 0 0 {name=l493 lab=S6_n}
C {lab_pin.sym} 320 5310 0 0 {name=l494 lab=VSS}
C {capa.sym} 480 5280 0 0 {name=CW52 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 480 5250 0 0 {name=l495 lab=S6_p}
C {lab_pin.sym} 480 5310 0 0 {name=l496 lab=VSS}
C {capa.sym} 640 5280 0 0 {name=CW53 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 640 5250 0 0 {name=l497 lab=SI_p1}
C {lab_pin.sym} 640 5310 0 0 {name=l498 lab=VSS}
C {capa.sym} 800 5280 0 0 {name=CW54 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 800 5250 0 0 {name=l499 lab=SI_p2}
C {lab_pin.sym} 800 5310 0 0 {name=l500 lab=VSS}
C {capa.sym} 960 5280 0 0 {name=CW55 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 960 5250 0 0 {name=l501 lab=SP_p1}
C {lab_pin.sym} 960 5310 0 0 {name=l502 lab=VSS}
C {capa.sym} 1120 5280 0 0 {name=CW56 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1120 5250 0 0 {name=l503 lab=SR_n1}
C {lab_pin.sym} 1120 5310 0 0 {name=l504 lab=VSS}
C {capa.sym} 1280 5280 0 0 {name=CW57 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1280 5250 0 0 {name=l505 lab=SR_p1}
C {lab_pin.sym} 1280 5310 0 0 {name=l506 lab=VSS}
C {capa.sym} 1440 5280 0 0 {name=CW58 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1440 5250 0 0 {name=l507 lab=SR_p2}
C {lab_pin.sym} 1440 5310 0 0 {name=l508 lab=VSS}
C {capa.sym} 1600 5280 0 0 {name=CW59 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1600 5250 0 0 {name=l509 lab=S_I}
C {lab_pin.sym} 1600 5310 0 0 {name=l510 lab=VSS}
C {capa.sym} 1760 5280 0 0 {name=CW60 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1760 5250 0 0 {name=l511 lab=S_P}
C {lab_pin.sym} 1760 5310 0 0 {name=l512 lab=VSS}
C {capa.sym} 1920 5280 0 0 {name=CW61 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1920 5250 0 0 {name=l513 lab=S_R}
C {lab_pin.sym} 1920 5310 0 0 {name=l514 lab=VSS}
