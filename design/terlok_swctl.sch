v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
terlok_swctl.sch   VCO-cycle switch timing
============================================} 0 -600 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=CK}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=DIV}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=TCE}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=LOOP_EN}
C {opin.sym} -300 -160 0 0 {name=p7 lab=S_P}
C {opin.sym} -300 -120 0 0 {name=p8 lab=S_I}
C {opin.sym} -300 -80 0 0 {name=p9 lab=S_R}
C {opin.sym} -300 -40 0 0 {name=p10 lab=LKW}
C {asap7_pfet.sym} 0 0 0 0 {name=NP1 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=CKB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {2 fins: CKB edge into 12 clocked gates} 40 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 300 0 0 0 {name=NN1 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=CKB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {2 fins: CKB edge into 12 clocked gates} 340 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 600 0 0 0 {name=NP2 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=Q6B}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=M1_p}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
T {1 fin: master node settles in a half cycle} 640 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 900 0 0 0 {name=NP3 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=Q1}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=M1_q}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VDD}
T {1 fin: master node settles in a half cycle} 940 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1200 0 0 0 {name=NP4 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=M1_q}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=DIV}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=M1_p}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDD}
T {1 fin: master node settles in a half cycle} 1240 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1500 0 0 0 {name=NP5 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=M1_p}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=M1}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDD}
T {1 fin: master node settles in a half cycle} 1540 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1800 0 0 0 {name=NN2 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=M1}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=CKB}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=M1_n}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VSS}
T {1 fin: master node settles in a half cycle} 1840 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2100 0 0 0 {name=NN3 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=M1_n}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=Q6B}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=M1_m}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=VSS}
T {1 fin: master node settles in a half cycle} 2140 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 200 0 0 {name=NN4 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=M1_m}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=Q1}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=VSS}
T {1 fin: master node settles in a half cycle} 40 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 300 200 0 0 {name=NN5 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 320 170 0 1 {name=l37 lab=M1_m}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=DIV}
C {lab_pin.sym} 320 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l40 lab=VSS}
T {1 fin: master node settles in a half cycle} 340 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 600 200 0 0 {name=NP6 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 620 170 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=M1}
C {lab_pin.sym} 620 230 0 1 {name=l43 lab=S1_p}
C {lab_pin.sym} 620 200 0 1 {name=l44 lab=VDD}
T {1 fin: slave drives two gates} 640 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 900 200 0 0 {name=NP7 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 920 170 0 1 {name=l45 lab=S1_p}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=CKB}
C {lab_pin.sym} 920 230 0 1 {name=l47 lab=Q1}
C {lab_pin.sym} 920 200 0 1 {name=l48 lab=VDD}
T {1 fin: slave drives two gates} 940 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1200 200 0 0 {name=NN6 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1220 170 0 1 {name=l49 lab=Q1}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 1220 230 0 1 {name=l51 lab=S1_n}
C {lab_pin.sym} 1220 200 0 1 {name=l52 lab=VSS}
T {1 fin: slave drives two gates} 1240 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1500 200 0 0 {name=NN7 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1520 170 0 1 {name=l53 lab=S1_n}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=M1}
C {lab_pin.sym} 1520 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l56 lab=VSS}
T {1 fin: slave drives two gates} 1540 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1800 200 0 0 {name=NP8 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1820 170 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=Q1}
C {lab_pin.sym} 1820 230 0 1 {name=l59 lab=M2_p}
C {lab_pin.sym} 1820 200 0 1 {name=l60 lab=VDD}
T {1 fin: master node settles in a half cycle} 1840 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2100 200 0 0 {name=NP9 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2120 170 0 1 {name=l61 lab=M2_p}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=CK}
C {lab_pin.sym} 2120 230 0 1 {name=l63 lab=M2}
C {lab_pin.sym} 2120 200 0 1 {name=l64 lab=VDD}
T {1 fin: master node settles in a half cycle} 2140 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 400 0 0 {name=NN8 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=M2}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=CKB}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=M2_n}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=VSS}
T {1 fin: master node settles in a half cycle} 40 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 300 400 0 0 {name=NN9 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 320 370 0 1 {name=l69 lab=M2_n}
C {lab_pin.sym} 280 400 0 0 {name=l70 lab=Q1}
C {lab_pin.sym} 320 430 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=l72 lab=VSS}
T {1 fin: master node settles in a half cycle} 340 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 600 400 0 0 {name=NP10 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 620 370 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=M2}
C {lab_pin.sym} 620 430 0 1 {name=l75 lab=S2_p}
C {lab_pin.sym} 620 400 0 1 {name=l76 lab=VDD}
T {1 fin: slave drives one or two gates} 640 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 900 400 0 0 {name=NP11 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 920 370 0 1 {name=l77 lab=S2_p}
C {lab_pin.sym} 880 400 0 0 {name=l78 lab=CKB}
C {lab_pin.sym} 920 430 0 1 {name=l79 lab=Q2}
C {lab_pin.sym} 920 400 0 1 {name=l80 lab=VDD}
T {1 fin: slave drives one or two gates} 940 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1200 400 0 0 {name=NN10 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1220 370 0 1 {name=l81 lab=Q2}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=CK}
C {lab_pin.sym} 1220 430 0 1 {name=l83 lab=S2_n}
C {lab_pin.sym} 1220 400 0 1 {name=l84 lab=VSS}
T {1 fin: slave drives one or two gates} 1240 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1500 400 0 0 {name=NN11 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1520 370 0 1 {name=l85 lab=S2_n}
C {lab_pin.sym} 1480 400 0 0 {name=l86 lab=M2}
C {lab_pin.sym} 1520 430 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 400 0 1 {name=l88 lab=VSS}
T {1 fin: slave drives one or two gates} 1540 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1800 400 0 0 {name=NP12 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1820 370 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1780 400 0 0 {name=l90 lab=Q2}
C {lab_pin.sym} 1820 430 0 1 {name=l91 lab=M3_p}
C {lab_pin.sym} 1820 400 0 1 {name=l92 lab=VDD}
T {1 fin: master node settles in a half cycle} 1840 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2100 400 0 0 {name=NP13 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2120 370 0 1 {name=l93 lab=M3_p}
C {lab_pin.sym} 2080 400 0 0 {name=l94 lab=CK}
C {lab_pin.sym} 2120 430 0 1 {name=l95 lab=M3}
C {lab_pin.sym} 2120 400 0 1 {name=l96 lab=VDD}
T {1 fin: master node settles in a half cycle} 2140 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 600 0 0 {name=NN12 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=M3}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=CKB}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=M3_n}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=VSS}
T {1 fin: master node settles in a half cycle} 40 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 300 600 0 0 {name=NN13 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 320 570 0 1 {name=l101 lab=M3_n}
C {lab_pin.sym} 280 600 0 0 {name=l102 lab=Q2}
C {lab_pin.sym} 320 630 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l104 lab=VSS}
T {1 fin: master node settles in a half cycle} 340 640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 600 600 0 0 {name=NP14 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 620 570 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l106 lab=M3}
C {lab_pin.sym} 620 630 0 1 {name=l107 lab=S3_p}
C {lab_pin.sym} 620 600 0 1 {name=l108 lab=VDD}
T {1 fin: slave drives one or two gates} 640 640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 900 600 0 0 {name=NP15 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 920 570 0 1 {name=l109 lab=S3_p}
C {lab_pin.sym} 880 600 0 0 {name=l110 lab=CKB}
C {lab_pin.sym} 920 630 0 1 {name=l111 lab=Q3}
C {lab_pin.sym} 920 600 0 1 {name=l112 lab=VDD}
T {1 fin: slave drives one or two gates} 940 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1200 600 0 0 {name=NN14 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1220 570 0 1 {name=l113 lab=Q3}
C {lab_pin.sym} 1180 600 0 0 {name=l114 lab=CK}
C {lab_pin.sym} 1220 630 0 1 {name=l115 lab=S3_n}
C {lab_pin.sym} 1220 600 0 1 {name=l116 lab=VSS}
T {1 fin: slave drives one or two gates} 1240 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1500 600 0 0 {name=NN15 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1520 570 0 1 {name=l117 lab=S3_n}
C {lab_pin.sym} 1480 600 0 0 {name=l118 lab=M3}
C {lab_pin.sym} 1520 630 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l120 lab=VSS}
T {1 fin: slave drives one or two gates} 1540 640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1800 600 0 0 {name=NP16 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1820 570 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1780 600 0 0 {name=l122 lab=Q3}
C {lab_pin.sym} 1820 630 0 1 {name=l123 lab=M4_p}
C {lab_pin.sym} 1820 600 0 1 {name=l124 lab=VDD}
T {1 fin: master node settles in a half cycle} 1840 640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2100 600 0 0 {name=NP17 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2120 570 0 1 {name=l125 lab=M4_p}
C {lab_pin.sym} 2080 600 0 0 {name=l126 lab=CK}
C {lab_pin.sym} 2120 630 0 1 {name=l127 lab=M4}
C {lab_pin.sym} 2120 600 0 1 {name=l128 lab=VDD}
T {1 fin: master node settles in a half cycle} 2140 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 800 0 0 {name=NN16 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 770 0 1 {name=l129 lab=M4}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=CKB}
C {lab_pin.sym} 20 830 0 1 {name=l131 lab=M4_n}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=VSS}
T {1 fin: master node settles in a half cycle} 40 840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 300 800 0 0 {name=NN17 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 320 770 0 1 {name=l133 lab=M4_n}
C {lab_pin.sym} 280 800 0 0 {name=l134 lab=Q3}
C {lab_pin.sym} 320 830 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 320 800 0 1 {name=l136 lab=VSS}
T {1 fin: master node settles in a half cycle} 340 840 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 600 800 0 0 {name=NP18 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 620 770 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=l138 lab=M4}
C {lab_pin.sym} 620 830 0 1 {name=l139 lab=S4_p}
C {lab_pin.sym} 620 800 0 1 {name=l140 lab=VDD}
T {1 fin: slave drives one or two gates} 640 840 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 900 800 0 0 {name=NP19 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 920 770 0 1 {name=l141 lab=S4_p}
C {lab_pin.sym} 880 800 0 0 {name=l142 lab=CKB}
C {lab_pin.sym} 920 830 0 1 {name=l143 lab=Q4}
C {lab_pin.sym} 920 800 0 1 {name=l144 lab=VDD}
T {1 fin: slave drives one or two gates} 940 840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1200 800 0 0 {name=NN18 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1220 770 0 1 {name=l145 lab=Q4}
C {lab_pin.sym} 1180 800 0 0 {name=l146 lab=CK}
C {lab_pin.sym} 1220 830 0 1 {name=l147 lab=S4_n}
C {lab_pin.sym} 1220 800 0 1 {name=l148 lab=VSS}
T {1 fin: slave drives one or two gates} 1240 840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1500 800 0 0 {name=NN19 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1520 770 0 1 {name=l149 lab=S4_n}
C {lab_pin.sym} 1480 800 0 0 {name=l150 lab=M4}
C {lab_pin.sym} 1520 830 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1520 800 0 1 {name=l152 lab=VSS}
T {1 fin: slave drives one or two gates} 1540 840 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1800 800 0 0 {name=NP20 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1820 770 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1780 800 0 0 {name=l154 lab=Q4}
C {lab_pin.sym} 1820 830 0 1 {name=l155 lab=M5_p}
C {lab_pin.sym} 1820 800 0 1 {name=l156 lab=VDD}
T {1 fin: master node settles in a half cycle} 1840 840 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2100 800 0 0 {name=NP21 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2120 770 0 1 {name=l157 lab=M5_p}
C {lab_pin.sym} 2080 800 0 0 {name=l158 lab=CK}
C {lab_pin.sym} 2120 830 0 1 {name=l159 lab=M5}
C {lab_pin.sym} 2120 800 0 1 {name=l160 lab=VDD}
T {1 fin: master node settles in a half cycle} 2140 840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 1000 0 0 {name=NN20 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 970 0 1 {name=l161 lab=M5}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=CKB}
C {lab_pin.sym} 20 1030 0 1 {name=l163 lab=M5_n}
C {lab_pin.sym} 20 1000 0 1 {name=l164 lab=VSS}
T {1 fin: master node settles in a half cycle} 40 1040 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 300 1000 0 0 {name=NN21 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 320 970 0 1 {name=l165 lab=M5_n}
C {lab_pin.sym} 280 1000 0 0 {name=l166 lab=Q4}
C {lab_pin.sym} 320 1030 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 320 1000 0 1 {name=l168 lab=VSS}
T {1 fin: master node settles in a half cycle} 340 1040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 600 1000 0 0 {name=NP22 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 620 970 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 580 1000 0 0 {name=l170 lab=M5}
C {lab_pin.sym} 620 1030 0 1 {name=l171 lab=S5_p}
C {lab_pin.sym} 620 1000 0 1 {name=l172 lab=VDD}
T {1 fin: slave drives one or two gates} 640 1040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 900 1000 0 0 {name=NP23 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 920 970 0 1 {name=l173 lab=S5_p}
C {lab_pin.sym} 880 1000 0 0 {name=l174 lab=CKB}
C {lab_pin.sym} 920 1030 0 1 {name=l175 lab=Q5}
C {lab_pin.sym} 920 1000 0 1 {name=l176 lab=VDD}
T {1 fin: slave drives one or two gates} 940 1040 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1200 1000 0 0 {name=NN22 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1220 970 0 1 {name=l177 lab=Q5}
C {lab_pin.sym} 1180 1000 0 0 {name=l178 lab=CK}
C {lab_pin.sym} 1220 1030 0 1 {name=l179 lab=S5_n}
C {lab_pin.sym} 1220 1000 0 1 {name=l180 lab=VSS}
T {1 fin: slave drives one or two gates} 1240 1040 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1500 1000 0 0 {name=NN23 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1520 970 0 1 {name=l181 lab=S5_n}
C {lab_pin.sym} 1480 1000 0 0 {name=l182 lab=M5}
C {lab_pin.sym} 1520 1030 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1520 1000 0 1 {name=l184 lab=VSS}
T {1 fin: slave drives one or two gates} 1540 1040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1800 1000 0 0 {name=NP24 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1820 970 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 1780 1000 0 0 {name=l186 lab=Q5B}
C {lab_pin.sym} 1820 1030 0 1 {name=l187 lab=M6_p}
C {lab_pin.sym} 1820 1000 0 1 {name=l188 lab=VDD}
T {1 fin: master node settles in a half cycle} 1840 1040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2100 1000 0 0 {name=NP25 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2120 970 0 1 {name=l189 lab=M6_p}
C {lab_pin.sym} 2080 1000 0 0 {name=l190 lab=CK}
C {lab_pin.sym} 2120 1030 0 1 {name=l191 lab=M6}
C {lab_pin.sym} 2120 1000 0 1 {name=l192 lab=VDD}
T {1 fin: master node settles in a half cycle} 2140 1040 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 1200 0 0 {name=NN24 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 1170 0 1 {name=l193 lab=M6}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=CKB}
C {lab_pin.sym} 20 1230 0 1 {name=l195 lab=M6_n}
C {lab_pin.sym} 20 1200 0 1 {name=l196 lab=VSS}
T {1 fin: master node settles in a half cycle} 40 1240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 300 1200 0 0 {name=NN25 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 320 1170 0 1 {name=l197 lab=M6_n}
C {lab_pin.sym} 280 1200 0 0 {name=l198 lab=Q5B}
C {lab_pin.sym} 320 1230 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 320 1200 0 1 {name=l200 lab=VSS}
T {1 fin: master node settles in a half cycle} 340 1240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 600 1200 0 0 {name=NP26 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 620 1170 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 580 1200 0 0 {name=l202 lab=M6}
C {lab_pin.sym} 620 1230 0 1 {name=l203 lab=S6_p}
C {lab_pin.sym} 620 1200 0 1 {name=l204 lab=VDD}
T {1 fin: slave drives one or two gates} 640 1240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 900 1200 0 0 {name=NP27 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 920 1170 0 1 {name=l205 lab=S6_p}
C {lab_pin.sym} 880 1200 0 0 {name=l206 lab=CKB}
C {lab_pin.sym} 920 1230 0 1 {name=l207 lab=Q6B}
C {lab_pin.sym} 920 1200 0 1 {name=l208 lab=VDD}
T {1 fin: slave drives one or two gates} 940 1240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1200 1200 0 0 {name=NN26 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1220 1170 0 1 {name=l209 lab=Q6B}
C {lab_pin.sym} 1180 1200 0 0 {name=l210 lab=CK}
C {lab_pin.sym} 1220 1230 0 1 {name=l211 lab=S6_n}
C {lab_pin.sym} 1220 1200 0 1 {name=l212 lab=VSS}
T {1 fin: slave drives one or two gates} 1240 1240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1500 1200 0 0 {name=NN27 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1520 1170 0 1 {name=l213 lab=S6_n}
C {lab_pin.sym} 1480 1200 0 0 {name=l214 lab=M6}
C {lab_pin.sym} 1520 1230 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1520 1200 0 1 {name=l216 lab=VSS}
T {1 fin: slave drives one or two gates} 1540 1240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1800 1200 0 0 {name=NP28 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1820 1170 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 1780 1200 0 0 {name=l218 lab=Q5}
C {lab_pin.sym} 1820 1230 0 1 {name=l219 lab=Q5B}
C {lab_pin.sym} 1820 1200 0 1 {name=l220 lab=VDD}
T {1 fin: feeds the twist and the decode} 1840 1240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2100 1200 0 0 {name=NN28 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2120 1170 0 1 {name=l221 lab=Q5B}
C {lab_pin.sym} 2080 1200 0 0 {name=l222 lab=Q5}
C {lab_pin.sym} 2120 1230 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 2120 1200 0 1 {name=l224 lab=VSS}
T {1 fin: feeds the twist and the decode} 2140 1240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 1400 0 0 {name=NP29 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 1370 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l226 lab=LOOP_EN}
C {lab_pin.sym} 20 1430 0 1 {name=l227 lab=LEB}
C {lab_pin.sym} 20 1400 0 1 {name=l228 lab=VDD}
T {1 fin: gates three NOR inputs} 40 1440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 300 1400 0 0 {name=NN29 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 320 1370 0 1 {name=l229 lab=LEB}
C {lab_pin.sym} 280 1400 0 0 {name=l230 lab=LOOP_EN}
C {lab_pin.sym} 320 1430 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 320 1400 0 1 {name=l232 lab=VSS}
T {1 fin: gates three NOR inputs} 340 1440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 600 1400 0 0 {name=NP30 model=pmos_rvt nfin=3 l=20n}
C {lab_pin.sym} 620 1370 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 580 1400 0 0 {name=l234 lab=Q2}
C {lab_pin.sym} 620 1430 0 1 {name=l235 lab=REQ_p1}
C {lab_pin.sym} 620 1400 0 1 {name=l236 lab=VDD}
T {NOR3: request for states 8 to 10} 640 1440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 900 1400 0 0 {name=NP31 model=pmos_rvt nfin=3 l=20n}
C {lab_pin.sym} 920 1370 0 1 {name=l237 lab=REQ_p1}
C {lab_pin.sym} 880 1400 0 0 {name=l238 lab=Q5B}
C {lab_pin.sym} 920 1430 0 1 {name=l239 lab=REQ_p2}
C {lab_pin.sym} 920 1400 0 1 {name=l240 lab=VDD}
T {NOR3: request for states 8 to 10} 940 1440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1200 1400 0 0 {name=NP32 model=pmos_rvt nfin=3 l=20n}
C {lab_pin.sym} 1220 1370 0 1 {name=l241 lab=REQ_p2}
C {lab_pin.sym} 1180 1400 0 0 {name=l242 lab=LEB}
C {lab_pin.sym} 1220 1430 0 1 {name=l243 lab=REQ}
C {lab_pin.sym} 1220 1400 0 1 {name=l244 lab=VDD}
T {NOR3: request for states 8 to 10} 1240 1440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1500 1400 0 0 {name=NN30 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1520 1370 0 1 {name=l245 lab=REQ}
C {lab_pin.sym} 1480 1400 0 0 {name=l246 lab=Q2}
C {lab_pin.sym} 1520 1430 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 1520 1400 0 1 {name=l248 lab=VSS}
T {NOR3: request for states 8 to 10} 1540 1440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1800 1400 0 0 {name=NN31 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1820 1370 0 1 {name=l249 lab=REQ}
C {lab_pin.sym} 1780 1400 0 0 {name=l250 lab=Q5B}
C {lab_pin.sym} 1820 1430 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 1820 1400 0 1 {name=l252 lab=VSS}
T {NOR3: request for states 8 to 10} 1840 1440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2100 1400 0 0 {name=NN32 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2120 1370 0 1 {name=l253 lab=REQ}
C {lab_pin.sym} 2080 1400 0 0 {name=l254 lab=LEB}
C {lab_pin.sym} 2120 1430 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 2120 1400 0 1 {name=l256 lab=VSS}
T {NOR3: request for states 8 to 10} 2140 1440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 1600 0 0 {name=NP33 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 1570 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l258 lab=REQ}
C {lab_pin.sym} 20 1630 0 1 {name=l259 lab=REQB}
C {lab_pin.sym} 20 1600 0 1 {name=l260 lab=VDD}
T {1 fin: one NOR input} 40 1640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 300 1600 0 0 {name=NN33 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 320 1570 0 1 {name=l261 lab=REQB}
C {lab_pin.sym} 280 1600 0 0 {name=l262 lab=REQ}
C {lab_pin.sym} 320 1630 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 320 1600 0 1 {name=l264 lab=VSS}
T {1 fin: one NOR input} 340 1640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 600 1600 0 0 {name=NP34 model=pmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 620 1570 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 580 1600 0 0 {name=l266 lab=REQB}
C {lab_pin.sym} 620 1630 0 1 {name=l267 lab=SP_p1}
C {lab_pin.sym} 620 1600 0 1 {name=l268 lab=VDD}
T {drives the S_P switch gates} 640 1640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 900 1600 0 0 {name=NP35 model=pmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 920 1570 0 1 {name=l269 lab=SP_p1}
C {lab_pin.sym} 880 1600 0 0 {name=l270 lab=S_I}
C {lab_pin.sym} 920 1630 0 1 {name=l271 lab=S_P}
C {lab_pin.sym} 920 1600 0 1 {name=l272 lab=VDD}
T {drives the S_P switch gates} 940 1640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1200 1600 0 0 {name=NN34 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 1220 1570 0 1 {name=l273 lab=S_P}
C {lab_pin.sym} 1180 1600 0 0 {name=l274 lab=REQB}
C {lab_pin.sym} 1220 1630 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 1220 1600 0 1 {name=l276 lab=VSS}
T {drives the S_P switch gates} 1240 1640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1500 1600 0 0 {name=NN35 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 1520 1570 0 1 {name=l277 lab=S_P}
C {lab_pin.sym} 1480 1600 0 0 {name=l278 lab=S_I}
C {lab_pin.sym} 1520 1630 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 1520 1600 0 1 {name=l280 lab=VSS}
T {drives the S_P switch gates} 1540 1640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1800 1600 0 0 {name=NP36 model=pmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 1820 1570 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 1780 1600 0 0 {name=l282 lab=REQ}
C {lab_pin.sym} 1820 1630 0 1 {name=l283 lab=SI_p1}
C {lab_pin.sym} 1820 1600 0 1 {name=l284 lab=VDD}
T {drives the S_I switch gates} 1840 1640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2100 1600 0 0 {name=NP37 model=pmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 2120 1570 0 1 {name=l285 lab=SI_p1}
C {lab_pin.sym} 2080 1600 0 0 {name=l286 lab=LEB}
C {lab_pin.sym} 2120 1630 0 1 {name=l287 lab=SI_p2}
C {lab_pin.sym} 2120 1600 0 1 {name=l288 lab=VDD}
T {drives the S_I switch gates} 2140 1640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 1800 0 0 {name=NP38 model=pmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 20 1770 0 1 {name=l289 lab=SI_p2}
C {lab_pin.sym} -20 1800 0 0 {name=l290 lab=S_P}
C {lab_pin.sym} 20 1830 0 1 {name=l291 lab=S_I}
C {lab_pin.sym} 20 1800 0 1 {name=l292 lab=VDD}
T {drives the S_I switch gates} 40 1840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 300 1800 0 0 {name=NN36 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 320 1770 0 1 {name=l293 lab=S_I}
C {lab_pin.sym} 280 1800 0 0 {name=l294 lab=REQ}
C {lab_pin.sym} 320 1830 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 320 1800 0 1 {name=l296 lab=VSS}
T {drives the S_I switch gates} 340 1840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 600 1800 0 0 {name=NN37 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 620 1770 0 1 {name=l297 lab=S_I}
C {lab_pin.sym} 580 1800 0 0 {name=l298 lab=LEB}
C {lab_pin.sym} 620 1830 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 620 1800 0 1 {name=l300 lab=VSS}
T {drives the S_I switch gates} 640 1840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 900 1800 0 0 {name=NN38 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 920 1770 0 1 {name=l301 lab=S_I}
C {lab_pin.sym} 880 1800 0 0 {name=l302 lab=S_P}
C {lab_pin.sym} 920 1830 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 920 1800 0 1 {name=l304 lab=VSS}
T {drives the S_I switch gates} 940 1840 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1200 1800 0 0 {name=NP39 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 1220 1770 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 1180 1800 0 0 {name=l306 lab=TCE}
C {lab_pin.sym} 1220 1830 0 1 {name=l307 lab=DN_p1}
C {lab_pin.sym} 1220 1800 0 1 {name=l308 lab=VDD}
T {latch half cleared by TCE} 1240 1840 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1500 1800 0 0 {name=NP40 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 1520 1770 0 1 {name=l309 lab=DN_p1}
C {lab_pin.sym} 1480 1800 0 0 {name=l310 lab=DONEB}
C {lab_pin.sym} 1520 1830 0 1 {name=l311 lab=DONE}
C {lab_pin.sym} 1520 1800 0 1 {name=l312 lab=VDD}
T {latch half cleared by TCE} 1540 1840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1800 1800 0 0 {name=NN39 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1820 1770 0 1 {name=l313 lab=DONE}
C {lab_pin.sym} 1780 1800 0 0 {name=l314 lab=TCE}
C {lab_pin.sym} 1820 1830 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 1820 1800 0 1 {name=l316 lab=VSS}
T {latch half cleared by TCE} 1840 1840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2100 1800 0 0 {name=NN40 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2120 1770 0 1 {name=l317 lab=DONE}
C {lab_pin.sym} 2080 1800 0 0 {name=l318 lab=DONEB}
C {lab_pin.sym} 2120 1830 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 2120 1800 0 1 {name=l320 lab=VSS}
T {latch half cleared by TCE} 2140 1840 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 2000 0 0 {name=NP41 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 20 1970 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l322 lab=LEB}
C {lab_pin.sym} 20 2030 0 1 {name=l323 lab=DB_p1}
C {lab_pin.sym} 20 2000 0 1 {name=l324 lab=VDD}
T {latch half set by S_P} 40 2040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 300 2000 0 0 {name=NP42 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 320 1970 0 1 {name=l325 lab=DB_p1}
C {lab_pin.sym} 280 2000 0 0 {name=l326 lab=S_P}
C {lab_pin.sym} 320 2030 0 1 {name=l327 lab=DB_p2}
C {lab_pin.sym} 320 2000 0 1 {name=l328 lab=VDD}
T {latch half set by S_P} 340 2040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 600 2000 0 0 {name=NP43 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 620 1970 0 1 {name=l329 lab=DB_p2}
C {lab_pin.sym} 580 2000 0 0 {name=l330 lab=DONE}
C {lab_pin.sym} 620 2030 0 1 {name=l331 lab=DONEB}
C {lab_pin.sym} 620 2000 0 1 {name=l332 lab=VDD}
T {latch half set by S_P} 640 2040 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 900 2000 0 0 {name=NN41 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 920 1970 0 1 {name=l333 lab=DONEB}
C {lab_pin.sym} 880 2000 0 0 {name=l334 lab=LEB}
C {lab_pin.sym} 920 2030 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 920 2000 0 1 {name=l336 lab=VSS}
T {latch half set by S_P} 940 2040 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1200 2000 0 0 {name=NN42 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1220 1970 0 1 {name=l337 lab=DONEB}
C {lab_pin.sym} 1180 2000 0 0 {name=l338 lab=S_P}
C {lab_pin.sym} 1220 2030 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 1220 2000 0 1 {name=l340 lab=VSS}
T {latch half set by S_P} 1240 2040 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1500 2000 0 0 {name=NN43 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1520 1970 0 1 {name=l341 lab=DONEB}
C {lab_pin.sym} 1480 2000 0 0 {name=l342 lab=DONE}
C {lab_pin.sym} 1520 2030 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 1520 2000 0 1 {name=l344 lab=VSS}
T {latch half set by S_P} 1540 2040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1800 2000 0 0 {name=NP44 model=pmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 1820 1970 0 1 {name=l345 lab=VDD}
C {lab_pin.sym} 1780 2000 0 0 {name=l346 lab=TCE}
C {lab_pin.sym} 1820 2030 0 1 {name=l347 lab=SR_p1}
C {lab_pin.sym} 1820 2000 0 1 {name=l348 lab=VDD}
T {drives the detector S_R input} 1840 2040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2100 2000 0 0 {name=NP45 model=pmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 2120 1970 0 1 {name=l349 lab=SR_p1}
C {lab_pin.sym} 2080 2000 0 0 {name=l350 lab=DONEB}
C {lab_pin.sym} 2120 2030 0 1 {name=l351 lab=SR_p2}
C {lab_pin.sym} 2120 2000 0 1 {name=l352 lab=VDD}
T {drives the detector S_R input} 2140 2040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 2200 0 0 {name=NP46 model=pmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 20 2170 0 1 {name=l353 lab=SR_p2}
C {lab_pin.sym} -20 2200 0 0 {name=l354 lab=S_P}
C {lab_pin.sym} 20 2230 0 1 {name=l355 lab=S_R}
C {lab_pin.sym} 20 2200 0 1 {name=l356 lab=VDD}
T {drives the detector S_R input} 40 2240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 300 2200 0 0 {name=NN44 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 320 2170 0 1 {name=l357 lab=S_R}
C {lab_pin.sym} 280 2200 0 0 {name=l358 lab=TCE}
C {lab_pin.sym} 320 2230 0 1 {name=l359 lab=VSS}
C {lab_pin.sym} 320 2200 0 1 {name=l360 lab=VSS}
T {drives the detector S_R input} 340 2240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 600 2200 0 0 {name=NN45 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 620 2170 0 1 {name=l361 lab=S_R}
C {lab_pin.sym} 580 2200 0 0 {name=l362 lab=DONEB}
C {lab_pin.sym} 620 2230 0 1 {name=l363 lab=VSS}
C {lab_pin.sym} 620 2200 0 1 {name=l364 lab=VSS}
T {drives the detector S_R input} 640 2240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 900 2200 0 0 {name=NN46 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 920 2170 0 1 {name=l365 lab=S_R}
C {lab_pin.sym} 880 2200 0 0 {name=l366 lab=S_P}
C {lab_pin.sym} 920 2230 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 920 2200 0 1 {name=l368 lab=VSS}
T {drives the detector S_R input} 940 2240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1200 2200 0 0 {name=NP47 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 1220 2170 0 1 {name=l369 lab=VDD}
C {lab_pin.sym} 1180 2200 0 0 {name=l370 lab=TCE}
C {lab_pin.sym} 1220 2230 0 1 {name=l371 lab=LK_p1}
C {lab_pin.sym} 1220 2200 0 1 {name=l372 lab=VDD}
T {lock window from TCE fall to S_P} 1240 2240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1500 2200 0 0 {name=NP48 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 1520 2170 0 1 {name=l373 lab=LK_p1}
C {lab_pin.sym} 1480 2200 0 0 {name=l374 lab=DONE}
C {lab_pin.sym} 1520 2230 0 1 {name=l375 lab=LK_p2}
C {lab_pin.sym} 1520 2200 0 1 {name=l376 lab=VDD}
T {lock window from TCE fall to S_P} 1540 2240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1800 2200 0 0 {name=NP49 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 1820 2170 0 1 {name=l377 lab=LK_p2}
C {lab_pin.sym} 1780 2200 0 0 {name=l378 lab=S_P}
C {lab_pin.sym} 1820 2230 0 1 {name=l379 lab=LKW}
C {lab_pin.sym} 1820 2200 0 1 {name=l380 lab=VDD}
T {lock window from TCE fall to S_P} 1840 2240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2100 2200 0 0 {name=NN47 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2120 2170 0 1 {name=l381 lab=LKW}
C {lab_pin.sym} 2080 2200 0 0 {name=l382 lab=TCE}
C {lab_pin.sym} 2120 2230 0 1 {name=l383 lab=VSS}
C {lab_pin.sym} 2120 2200 0 1 {name=l384 lab=VSS}
T {lock window from TCE fall to S_P} 2140 2240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 2400 0 0 {name=NN48 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 2370 0 1 {name=l385 lab=LKW}
C {lab_pin.sym} -20 2400 0 0 {name=l386 lab=DONE}
C {lab_pin.sym} 20 2430 0 1 {name=l387 lab=VSS}
C {lab_pin.sym} 20 2400 0 1 {name=l388 lab=VSS}
T {lock window from TCE fall to S_P} 40 2440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 300 2400 0 0 {name=NN49 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 320 2370 0 1 {name=l389 lab=LKW}
C {lab_pin.sym} 280 2400 0 0 {name=l390 lab=S_P}
C {lab_pin.sym} 320 2430 0 1 {name=l391 lab=VSS}
C {lab_pin.sym} 320 2400 0 1 {name=l392 lab=VSS}
T {lock window from TCE fall to S_P} 340 2440 0 0 0.15 0.15 {}
C {capa.sym} 0 2800 0 0 {name=CW1 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l393 lab=CKB}
C {lab_pin.sym} 0 2830 0 0 {name=l394 lab=VSS}
C {capa.sym} 150 2800 0 0 {name=CW2 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 150 2770 0 0 {name=l395 lab=DB_p1}
C {lab_pin.sym} 150 2830 0 0 {name=l396 lab=VSS}
C {capa.sym} 300 2800 0 0 {name=CW3 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 300 2770 0 0 {name=l397 lab=DB_p2}
C {lab_pin.sym} 300 2830 0 0 {name=l398 lab=VSS}
C {capa.sym} 450 2800 0 0 {name=CW4 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 450 2770 0 0 {name=l399 lab=DN_p1}
C {lab_pin.sym} 450 2830 0 0 {name=l400 lab=VSS}
C {capa.sym} 600 2800 0 0 {name=CW5 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 600 2770 0 0 {name=l401 lab=DONE}
C {lab_pin.sym} 600 2830 0 0 {name=l402 lab=VSS}
C {capa.sym} 750 2800 0 0 {name=CW6 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 750 2770 0 0 {name=l403 lab=DONEB}
C {lab_pin.sym} 750 2830 0 0 {name=l404 lab=VSS}
C {capa.sym} 900 2800 0 0 {name=CW7 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 900 2770 0 0 {name=l405 lab=LEB}
C {lab_pin.sym} 900 2830 0 0 {name=l406 lab=VSS}
C {capa.sym} 1050 2800 0 0 {name=CW8 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1050 2770 0 0 {name=l407 lab=LKW}
C {lab_pin.sym} 1050 2830 0 0 {name=l408 lab=VSS}
C {capa.sym} 1200 2800 0 0 {name=CW9 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1200 2770 0 0 {name=l409 lab=LK_p1}
C {lab_pin.sym} 1200 2830 0 0 {name=l410 lab=VSS}
C {capa.sym} 1350 2800 0 0 {name=CW10 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1350 2770 0 0 {name=l411 lab=LK_p2}
C {lab_pin.sym} 1350 2830 0 0 {name=l412 lab=VSS}
C {capa.sym} 1500 2800 0 0 {name=CW11 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1500 2770 0 0 {name=l413 lab=M1}
C {lab_pin.sym} 1500 2830 0 0 {name=l414 lab=VSS}
C {capa.sym} 1650 2800 0 0 {name=CW12 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1650 2770 0 0 {name=l415 lab=M1_m}
C {lab_pin.sym} 1650 2830 0 0 {name=l416 lab=VSS}
C {capa.sym} 0 2950 0 0 {name=CW13 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 0 2920 0 0 {name=l417 lab=M1_n}
C {lab_pin.sym} 0 2980 0 0 {name=l418 lab=VSS}
C {capa.sym} 150 2950 0 0 {name=CW14 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 150 2920 0 0 {name=l419 lab=M1_p}
C {lab_pin.sym} 150 2980 0 0 {name=l420 lab=VSS}
C {capa.sym} 300 2950 0 0 {name=CW15 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 300 2920 0 0 {name=l421 lab=M1_q}
C {lab_pin.sym} 300 2980 0 0 {name=l422 lab=VSS}
C {capa.sym} 450 2950 0 0 {name=CW16 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 450 2920 0 0 {name=l423 lab=M2}
C {lab_pin.sym} 450 2980 0 0 {name=l424 lab=VSS}
C {capa.sym} 600 2950 0 0 {name=CW17 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 600 2920 0 0 {name=l425 lab=M2_n}
C {lab_pin.sym} 600 2980 0 0 {name=l426 lab=VSS}
C {capa.sym} 750 2950 0 0 {name=CW18 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 750 2920 0 0 {name=l427 lab=M2_p}
C {lab_pin.sym} 750 2980 0 0 {name=l428 lab=VSS}
C {capa.sym} 900 2950 0 0 {name=CW19 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 900 2920 0 0 {name=l429 lab=M3}
C {lab_pin.sym} 900 2980 0 0 {name=l430 lab=VSS}
C {capa.sym} 1050 2950 0 0 {name=CW20 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1050 2920 0 0 {name=l431 lab=M3_n}
C {lab_pin.sym} 1050 2980 0 0 {name=l432 lab=VSS}
C {capa.sym} 1200 2950 0 0 {name=CW21 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1200 2920 0 0 {name=l433 lab=M3_p}
C {lab_pin.sym} 1200 2980 0 0 {name=l434 lab=VSS}
C {capa.sym} 1350 2950 0 0 {name=CW22 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1350 2920 0 0 {name=l435 lab=M4}
C {lab_pin.sym} 1350 2980 0 0 {name=l436 lab=VSS}
C {capa.sym} 1500 2950 0 0 {name=CW23 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1500 2920 0 0 {name=l437 lab=M4_n}
C {lab_pin.sym} 1500 2980 0 0 {name=l438 lab=VSS}
C {capa.sym} 1650 2950 0 0 {name=CW24 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1650 2920 0 0 {name=l439 lab=M4_p}
C {lab_pin.sym} 1650 2980 0 0 {name=l440 lab=VSS}
C {capa.sym} 0 3100 0 0 {name=CW25 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 0 3070 0 0 {name=l441 lab=M5}
C {lab_pin.sym} 0 3130 0 0 {name=l442 lab=VSS}
C {capa.sym} 150 3100 0 0 {name=CW26 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 150 3070 0 0 {name=l443 lab=M5_n}
C {lab_pin.sym} 150 3130 0 0 {name=l444 lab=VSS}
C {capa.sym} 300 3100 0 0 {name=CW27 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 300 3070 0 0 {name=l445 lab=M5_p}
C {lab_pin.sym} 300 3130 0 0 {name=l446 lab=VSS}
C {capa.sym} 450 3100 0 0 {name=CW28 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 450 3070 0 0 {name=l447 lab=M6}
C {lab_pin.sym} 450 3130 0 0 {name=l448 lab=VSS}
C {capa.sym} 600 3100 0 0 {name=CW29 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 600 3070 0 0 {name=l449 lab=M6_n}
C {lab_pin.sym} 600 3130 0 0 {name=l450 lab=VSS}
C {capa.sym} 750 3100 0 0 {name=CW30 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 750 3070 0 0 {name=l451 lab=M6_p}
C {lab_pin.sym} 750 3130 0 0 {name=l452 lab=VSS}
C {capa.sym} 900 3100 0 0 {name=CW31 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 900 3070 0 0 {name=l453 lab=Q1}
C {lab_pin.sym} 900 3130 0 0 {name=l454 lab=VSS}
C {capa.sym} 1050 3100 0 0 {name=CW32 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1050 3070 0 0 {name=l455 lab=Q2}
C {lab_pin.sym} 1050 3130 0 0 {name=l456 lab=VSS}
C {capa.sym} 1200 3100 0 0 {name=CW33 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1200 3070 0 0 {name=l457 lab=Q3}
C {lab_pin.sym} 1200 3130 0 0 {name=l458 lab=VSS}
C {capa.sym} 1350 3100 0 0 {name=CW34 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1350 3070 0 0 {name=l459 lab=Q4}
C {lab_pin.sym} 1350 3130 0 0 {name=l460 lab=VSS}
C {capa.sym} 1500 3100 0 0 {name=CW35 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1500 3070 0 0 {name=l461 lab=Q5}
C {lab_pin.sym} 1500 3130 0 0 {name=l462 lab=VSS}
C {capa.sym} 1650 3100 0 0 {name=CW36 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1650 3070 0 0 {name=l463 lab=Q5B}
C {lab_pin.sym} 1650 3130 0 0 {name=l464 lab=VSS}
C {capa.sym} 0 3250 0 0 {name=CW37 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 0 3220 0 0 {name=l465 lab=Q6B}
C {lab_pin.sym} 0 3280 0 0 {name=l466 lab=VSS}
C {capa.sym} 150 3250 0 0 {name=CW38 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 150 3220 0 0 {name=l467 lab=REQ}
C {lab_pin.sym} 150 3280 0 0 {name=l468 lab=VSS}
C {capa.sym} 300 3250 0 0 {name=CW39 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 300 3220 0 0 {name=l469 lab=REQB}
C {lab_pin.sym} 300 3280 0 0 {name=l470 lab=VSS}
C {capa.sym} 450 3250 0 0 {name=CW40 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 450 3220 0 0 {name=l471 lab=REQ_p1}
C {lab_pin.sym} 450 3280 0 0 {name=l472 lab=VSS}
C {capa.sym} 600 3250 0 0 {name=CW41 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 600 3220 0 0 {name=l473 lab=REQ_p2}
C {lab_pin.sym} 600 3280 0 0 {name=l474 lab=VSS}
C {capa.sym} 750 3250 0 0 {name=CW42 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 750 3220 0 0 {name=l475 lab=S1_n}
C {lab_pin.sym} 750 3280 0 0 {name=l476 lab=VSS}
C {capa.sym} 900 3250 0 0 {name=CW43 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 900 3220 0 0 {name=l477 lab=S1_p}
C {lab_pin.sym} 900 3280 0 0 {name=l478 lab=VSS}
C {capa.sym} 1050 3250 0 0 {name=CW44 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1050 3220 0 0 {name=l479 lab=S2_n}
C {lab_pin.sym} 1050 3280 0 0 {name=l480 lab=VSS}
C {capa.sym} 1200 3250 0 0 {name=CW45 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1200 3220 0 0 {name=l481 lab=S2_p}
C {lab_pin.sym} 1200 3280 0 0 {name=l482 lab=VSS}
C {capa.sym} 1350 3250 0 0 {name=CW46 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1350 3220 0 0 {name=l483 lab=S3_n}
C {lab_pin.sym} 1350 3280 0 0 {name=l484 lab=VSS}
C {capa.sym} 1500 3250 0 0 {name=CW47 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1500 3220 0 0 {name=l485 lab=S3_p}
C {lab_pin.sym} 1500 3280 0 0 {name=l486 lab=VSS}
C {capa.sym} 1650 3250 0 0 {name=CW48 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1650 3220 0 0 {name=l487 lab=S4_n}
C {lab_pin.sym} 1650 3280 0 0 {name=l488 lab=VSS}
C {capa.sym} 0 3400 0 0 {name=CW49 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 0 3370 0 0 {name=l489 lab=S4_p}
C {lab_pin.sym} 0 3430 0 0 {name=l490 lab=VSS}
C {capa.sym} 150 3400 0 0 {name=CW50 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 150 3370 0 0 {name=l491 lab=S5_n}
C {lab_pin.sym} 150 3430 0 0 {name=l492 lab=VSS}
C {capa.sym} 300 3400 0 0 {name=CW51 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 300 3370 0 0 {name=l493 lab=S5_p}
C {lab_pin.sym} 300 3430 0 0 {name=l494 lab=VSS}
C {capa.sym} 450 3400 0 0 {name=CW52 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 450 3370 0 0 {name=l495 lab=S6_n}
C {lab_pin.sym} 450 3430 0 0 {name=l496 lab=VSS}
C {capa.sym} 600 3400 0 0 {name=CW53 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 600 3370 0 0 {name=l497 lab=S6_p}
C {lab_pin.sym} 600 3430 0 0 {name=l498 lab=VSS}
C {capa.sym} 750 3400 0 0 {name=CW54 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 750 3370 0 0 {name=l499 lab=SI_p1}
C {lab_pin.sym} 750 3430 0 0 {name=l500 lab=VSS}
C {capa.sym} 900 3400 0 0 {name=CW55 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 900 3370 0 0 {name=l501 lab=SI_p2}
C {lab_pin.sym} 900 3430 0 0 {name=l502 lab=VSS}
C {capa.sym} 1050 3400 0 0 {name=CW56 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1050 3370 0 0 {name=l503 lab=SP_p1}
C {lab_pin.sym} 1050 3430 0 0 {name=l504 lab=VSS}
C {capa.sym} 1200 3400 0 0 {name=CW57 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1200 3370 0 0 {name=l505 lab=SR_p1}
C {lab_pin.sym} 1200 3430 0 0 {name=l506 lab=VSS}
C {capa.sym} 1350 3400 0 0 {name=CW58 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1350 3370 0 0 {name=l507 lab=SR_p2}
C {lab_pin.sym} 1350 3430 0 0 {name=l508 lab=VSS}
C {capa.sym} 1500 3400 0 0 {name=CW59 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1500 3370 0 0 {name=l509 lab=S_I}
C {lab_pin.sym} 1500 3430 0 0 {name=l510 lab=VSS}
C {capa.sym} 1650 3400 0 0 {name=CW60 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1650 3370 0 0 {name=l511 lab=S_P}
C {lab_pin.sym} 1650 3430 0 0 {name=l512 lab=VSS}
C {capa.sym} 0 3550 0 0 {name=CW61 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 0 3520 0 0 {name=l513 lab=S_R}
C {lab_pin.sym} 0 3580 0 0 {name=l514 lab=VSS}
