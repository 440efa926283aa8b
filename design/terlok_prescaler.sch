v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
terlok_prescaler.sch   TSPC divide by 2 or 3
============================================} 0 -500 0 0 0.3 0.3 {}
C {ipin.sym} 0 -380 0 0 {name=p1 lab=VDD}
C {ipin.sym} 0 -350 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -320 0 0 {name=p3 lab=CK}
C {ipin.sym} 0 -290 0 0 {name=p4 lab=MC}
C {ipin.sym} 0 -260 0 0 {name=p5 lab=RST}
C {opin.sym} 0 -230 0 0 {name=p6 lab=CK2}
C {asap7_pfet.sym} 400 -200 0 0 {name=NP1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 -230 0 0 {name=l1 lab=A1}
C {lab_pin.sym} 380 -200 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 420 -170 0 0 {name=l3 lab=X1}
C {lab_pin.sym} 420 -200 0 0 {name=l4 lab=VDD}
T {2 fins: clocked device next to X1 stops charge sharing} 460 -220 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 820 -200 0 0 {name=NP2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 840 -230 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 800 -200 0 0 {name=l6 lab=O1}
C {lab_pin.sym} 840 -170 0 0 {name=l7 lab=A1}
C {lab_pin.sym} 840 -200 0 0 {name=l8 lab=VDD}
T {2 fins: as NP1, X1 charges in half a cycle} 880 -220 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1240 -200 0 0 {name=NP3 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1260 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 1220 -200 0 0 {name=l10 lab=O2}
C {lab_pin.sym} 1260 -170 0 0 {name=l11 lab=A1}
C {lab_pin.sym} 1260 -200 0 0 {name=l12 lab=VDD}
T {2 fins: as NP1, X1 charges in half a cycle} 1300 -220 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1660 -200 0 0 {name=NN1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1680 -230 0 0 {name=l13 lab=X1}
C {lab_pin.sym} 1640 -200 0 0 {name=l14 lab=O1}
C {lab_pin.sym} 1680 -170 0 0 {name=l15 lab=B1}
C {lab_pin.sym} 1680 -200 0 0 {name=l16 lab=VSS}
T {2 fins: two in series, X1 falls in CK high} 1720 -220 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2080 -200 0 0 {name=NN2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2100 -230 0 0 {name=l17 lab=B1}
C {lab_pin.sym} 2060 -200 0 0 {name=l18 lab=O2}
C {lab_pin.sym} 2100 -170 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 2100 -200 0 0 {name=l20 lab=VSS}
T {2 fins: series with NN1} 2140 -220 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2500 -200 0 0 {name=NP4 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2520 -230 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 2480 -200 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 2520 -170 0 0 {name=l23 lab=Y1}
C {lab_pin.sym} 2520 -200 0 0 {name=l24 lab=VDD}
T {2 fins: Y1 precharges in half a cycle} 2560 -220 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 400 0 0 0 {name=NN3 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l25 lab=Y1}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=X1}
C {lab_pin.sym} 420 30 0 0 {name=l27 lab=C1}
C {lab_pin.sym} 420 0 0 0 {name=l28 lab=VSS}
T {4 fins: fast Y1 discharge keeps the O1 glitch small} 460 -20 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 820 0 0 0 {name=NN4 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 840 -30 0 0 {name=l29 lab=C1}
C {lab_pin.sym} 800 0 0 0 {name=l30 lab=CK}
C {lab_pin.sym} 840 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 840 0 0 0 {name=l32 lab=VSS}
T {4 fins: as the evaluate device above} 880 -20 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1240 0 0 0 {name=NP5 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1260 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l34 lab=Y1}
C {lab_pin.sym} 1260 30 0 0 {name=l35 lab=O1}
C {lab_pin.sym} 1260 0 0 0 {name=l36 lab=VDD}
T {3 fins: O1 rises against the stage 3 glitch} 1300 -20 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1660 0 0 0 {name=NN5 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1680 -30 0 0 {name=l37 lab=O1}
C {lab_pin.sym} 1640 0 0 0 {name=l38 lab=CK}
C {lab_pin.sym} 1680 30 0 0 {name=l39 lab=E1}
C {lab_pin.sym} 1680 0 0 0 {name=l40 lab=VSS}
T {1 fin: weak pull-down holds the glitch at 0.78 VDD} 1720 -20 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2080 0 0 0 {name=NN6 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2100 -30 0 0 {name=l41 lab=E1}
C {lab_pin.sym} 2060 0 0 0 {name=l42 lab=Y1}
C {lab_pin.sym} 2100 30 0 0 {name=l43 lab=F1}
C {lab_pin.sym} 2100 0 0 0 {name=l44 lab=VSS}
T {2 fins: with NNR1, as strong as one fin in series with NN5} 2140 -20 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2500 0 0 0 {name=NP6 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2520 -30 0 0 {name=l45 lab=A2}
C {lab_pin.sym} 2480 0 0 0 {name=l46 lab=CK}
C {lab_pin.sym} 2520 30 0 0 {name=l47 lab=X2}
C {lab_pin.sym} 2520 0 0 0 {name=l48 lab=VDD}
T {2 fins: clocked device next to X2, as NP1} 2560 -20 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 400 200 0 0 {name=NP7 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 170 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l50 lab=Q1}
C {lab_pin.sym} 420 230 0 0 {name=l51 lab=A2}
C {lab_pin.sym} 420 200 0 0 {name=l52 lab=VDD}
T {2 fins: as NP6} 460 180 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 820 200 0 0 {name=NP8 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 840 170 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 800 200 0 0 {name=l54 lab=MC}
C {lab_pin.sym} 840 230 0 0 {name=l55 lab=A2}
C {lab_pin.sym} 840 200 0 0 {name=l56 lab=VDD}
T {2 fins: as NP6} 880 180 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1240 200 0 0 {name=NN7 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1260 170 0 0 {name=l57 lab=X2}
C {lab_pin.sym} 1220 200 0 0 {name=l58 lab=Q1}
C {lab_pin.sym} 1260 230 0 0 {name=l59 lab=B2}
C {lab_pin.sym} 1260 200 0 0 {name=l60 lab=VSS}
T {2 fins: Q1 switches late, so it sits next to X2} 1300 180 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1660 200 0 0 {name=NN8 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1680 170 0 0 {name=l61 lab=B2}
C {lab_pin.sym} 1640 200 0 0 {name=l62 lab=MC}
C {lab_pin.sym} 1680 230 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1680 200 0 0 {name=l64 lab=VSS}
T {2 fins: MC settles early, so it sits at the foot} 1720 180 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2080 200 0 0 {name=NP9 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2100 170 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 2060 200 0 0 {name=l66 lab=CK}
C {lab_pin.sym} 2100 230 0 0 {name=l67 lab=Y2}
C {lab_pin.sym} 2100 200 0 0 {name=l68 lab=VDD}
T {2 fins: as NP4} 2140 180 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2500 200 0 0 {name=NN9 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 2520 170 0 0 {name=l69 lab=Y2}
C {lab_pin.sym} 2480 200 0 0 {name=l70 lab=X2}
C {lab_pin.sym} 2520 230 0 0 {name=l71 lab=C2}
C {lab_pin.sym} 2520 200 0 0 {name=l72 lab=VSS}
T {4 fins: as NN3} 2560 180 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 400 400 0 0 {name=NN10 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 420 370 0 0 {name=l73 lab=C2}
C {lab_pin.sym} 380 400 0 0 {name=l74 lab=CK}
C {lab_pin.sym} 420 430 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l76 lab=VSS}
T {4 fins: as the evaluate device above} 460 380 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 820 400 0 0 {name=NP10 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 840 370 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 800 400 0 0 {name=l78 lab=Y2}
C {lab_pin.sym} 840 430 0 0 {name=l79 lab=O2}
C {lab_pin.sym} 840 400 0 0 {name=l80 lab=VDD}
T {3 fins: as NP5} 880 380 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1240 400 0 0 {name=NN11 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1260 370 0 0 {name=l81 lab=O2}
C {lab_pin.sym} 1220 400 0 0 {name=l82 lab=CK}
C {lab_pin.sym} 1260 430 0 0 {name=l83 lab=E2}
C {lab_pin.sym} 1260 400 0 0 {name=l84 lab=VSS}
T {1 fin: weak, as NN5} 1300 380 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1660 400 0 0 {name=NN12 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1680 370 0 0 {name=l85 lab=E2}
C {lab_pin.sym} 1640 400 0 0 {name=l86 lab=Y2}
C {lab_pin.sym} 1680 430 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1680 400 0 0 {name=l88 lab=VSS}
T {1 fin: series with NN11} 1720 380 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2080 400 0 0 {name=NP11 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2100 370 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 2060 400 0 0 {name=l90 lab=O1}
C {lab_pin.sym} 2100 430 0 0 {name=l91 lab=Q1}
C {lab_pin.sym} 2100 400 0 0 {name=l92 lab=VDD}
T {2 fins: Q1 feeds NP7 and NN7 and the buffer} 2140 380 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2500 400 0 0 {name=NN13 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2520 370 0 0 {name=l93 lab=Q1}
C {lab_pin.sym} 2480 400 0 0 {name=l94 lab=O1}
C {lab_pin.sym} 2520 430 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2520 400 0 0 {name=l96 lab=VSS}
T {2 fins: as NP11} 2560 380 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 400 600 0 0 {name=NP12 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 420 570 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l98 lab=Q1}
C {lab_pin.sym} 420 630 0 0 {name=l99 lab=CK2}
C {lab_pin.sym} 420 600 0 0 {name=l100 lab=VDD}
T {3 fins: drives the counter clock net} 460 580 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 820 600 0 0 {name=NN14 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 840 570 0 0 {name=l101 lab=CK2}
C {lab_pin.sym} 800 600 0 0 {name=l102 lab=Q1}
C {lab_pin.sym} 840 630 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 840 600 0 0 {name=l104 lab=VSS}
T {2 fins: CK2 falls fast enough with the weaker pull-down} 880 580 0 0 0.15 0.15 {}
C {capa.sym} 400 1200 0 0 {name=CW1 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l105 lab=A1}
C {lab_pin.sym} 400 1230 0 0 {name=l106 lab=VSS}
C {capa.sym} 560 1200 0 0 {name=CW2 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 560 1170 0 0 {name=l107 lab=A2}
C {lab_pin.sym} 560 1230 0 0 {name=l108 lab=VSS}
C {capa.sym} 720 1200 0 0 {name=CW3 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 720 1170 0 0 {name=l109 lab=B1}
C {lab_pin.sym} 720 1230 0 0 {name=l110 lab=VSS}
C {capa.sym} 880 1200 0 0 {name=CW4 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 880 1170 0 0 {name=l111 lab=B2}
C {lab_pin.sym} 880 1230 0 0 {name=l112 lab=VSS}
C {capa.sym} 1040 1200 0 0 {name=CW5 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1040 1170 0 0 {name=l113 lab=C1}
C {lab_pin.sym} 1040 1230 0 0 {name=l114 lab=VSS}
C {capa.sym} 1200 1200 0 0 {name=CW6 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l115 lab=C2}
C {lab_pin.sym} 1200 1230 0 0 {name=l116 lab=VSS}
C {capa.sym} 1360 1200 0 0 {name=CW7 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1360 1170 0 0 {name=l117 lab=CK2}
C {lab_pin.sym} 1360 1230 0 0 {name=l118 lab=VSS}
C {capa.sym} 1520 1200 0 0 {name=CW8 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1520 1170 0 0 {name=l119 lab=E1}
C {lab_pin.sym} 1520 1230 0 0 {name=l120 lab=VSS}
C {capa.sym} 1680 1200 0 0 {name=CW9 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1680 1170 0 0 {name=l121 lab=E2}
C {lab_pin.sym} 1680 1230 0 0 {name=l122 lab=VSS}
C {capa.sym} 1840 1200 0 0 {name=CW10 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1840 1170 0 0 {name=l123 lab=O1}
C {lab_pin.sym} 1840 1230 0 0 {name=l124 lab=VSS}
C {capa.sym} 2000 1200 0 0 {name=CW11 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l125 lab=O2}
C {lab_pin.sym} 2000 1230 0 0 {name=l126 lab=VSS}
C {capa.sym} 2160 1200 0 0 {name=CW12 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 2160 1170 0 0 {name=l127 lab=Q1}
C {lab_pin.sym} 2160 1230 0 0 {name=l128 lab=VSS}
C {capa.sym} 400 1360 0 0 {name=CW13 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 400 1330 0 0 {name=l129 lab=X1}
C {lab_pin.sym} 400 1390 0 0 {name=l130 lab=VSS}
C {capa.sym} 560 1360 0 0 {name=CW14 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 560 1330 0 0 {name=l131 lab=X2}
C {lab_pin.sym} 560 1390 0 0 {name=l132 lab=VSS}
C {capa.sym} 720 1360 0 0 {name=CW15 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 720 1330 0 0 {name=l133 lab=Y1}
C {lab_pin.sym} 720 1390 0 0 {name=l134 lab=VSS}
C {capa.sym} 880 1360 0 0 {name=CW16 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 880 1330 0 0 {name=l135 lab=Y2}
C {lab_pin.sym} 880 1390 0 0 {name=l136 lab=VSS}
C {asap7_pfet.sym} 1240 600 0 0 {name=NPR model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1260 570 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1220 600 0 0 {name=l138 lab=RST}
C {lab_pin.sym} 1260 630 0 0 {name=l139 lab=RSTB}
C {lab_pin.sym} 1260 600 0 0 {name=l140 lab=VDD}
T {2 fins: releases the O1 foot within half a CK cycle} 1300 580 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1660 600 0 0 {name=NNR model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1680 570 0 0 {name=l141 lab=RSTB}
C {lab_pin.sym} 1640 600 0 0 {name=l142 lab=RST}
C {lab_pin.sym} 1680 630 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1680 600 0 0 {name=l144 lab=VSS}
T {2 fins: as the PMOS beside it} 1720 580 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2080 600 0 0 {name=NNR1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2100 570 0 0 {name=l145 lab=F1}
C {lab_pin.sym} 2060 600 0 0 {name=l146 lab=RSTB}
C {lab_pin.sym} 2100 630 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 2100 600 0 0 {name=l148 lab=VSS}
T {2 fins: opens the O1 pull-down in reset} 2140 580 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2500 600 0 0 {name=NPK1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2520 570 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 2480 600 0 0 {name=l150 lab=RSTB}
C {lab_pin.sym} 2520 630 0 0 {name=l151 lab=O1}
C {lab_pin.sym} 2520 600 0 0 {name=l152 lab=VDD}
T {1 fin: holds O1 high in reset} 2560 580 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 400 800 0 0 {name=NPK2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 770 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 380 800 0 0 {name=l154 lab=RSTB}
C {lab_pin.sym} 420 830 0 0 {name=l155 lab=Y1}
C {lab_pin.sym} 420 800 0 0 {name=l156 lab=VDD}
T {1 fin: holds Y1 in reset, X1 is low} 460 780 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 820 800 0 0 {name=NPK3 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 840 770 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 800 800 0 0 {name=l158 lab=RSTB}
C {lab_pin.sym} 840 830 0 0 {name=l159 lab=X2}
C {lab_pin.sym} 840 800 0 0 {name=l160 lab=VDD}
T {1 fin: holds X2 in reset, Q1 is low} 880 780 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1240 800 0 0 {name=NPK4 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1260 770 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 1220 800 0 0 {name=l162 lab=RSTB}
C {lab_pin.sym} 1260 830 0 0 {name=l163 lab=O2}
C {lab_pin.sym} 1260 800 0 0 {name=l164 lab=VDD}
T {1 fin: holds O2 in reset while CK is low} 1300 780 0 0 0.15 0.15 {}
C {capa.sym} 1040 1360 0 0 {name=CW17 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1040 1330 0 0 {name=l165 lab=F1}
C {lab_pin.sym} 1040 1390 0 0 {name=l166 lab=VSS}
C {capa.sym} 1200 1360 0 0 {name=CW18 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1200 1330 0 0 {name=l167 lab=RSTB}
C {lab_pin.sym} 1200 1390 0 0 {name=l168 lab=VSS}
T {Q1 is high for one CK cycle in every CK2 cycle. MC is sampled at the CK edge where Q1 falls,} 0 1920 0 0 0.2 0.2 {}
T {which is the CK2 rising edge, so MC set by the counter after that edge stretches the next CK2 cycle.} 0 1960 0 0 0.2 0.2 {}
T {RST holds O1 and O2 high, so CK2 stays high and every node has a DC state at either CK level.} 0 2000 0 0 0.2 0.2 {}
