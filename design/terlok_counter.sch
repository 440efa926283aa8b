v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
terlok_counter.sch   pulse-swallow counter for N of 20 to 26
============================================} 0 -500 0 0 0.3 0.3 {}
C {ipin.sym} 0 -380 0 0 {name=p1 lab=VDD}
C {ipin.sym} 0 -350 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -320 0 0 {name=p3 lab=CK2}
C {ipin.sym} 0 -290 0 0 {name=p4 lab=NSEL0}
C {ipin.sym} 0 -260 0 0 {name=p5 lab=NSEL1}
C {ipin.sym} 0 -230 0 0 {name=p6 lab=NSEL2}
C {ipin.sym} 0 -200 0 0 {name=p7 lab=RST}
C {opin.sym} 0 -170 0 0 {name=p8 lab=MC}
C {opin.sym} 0 -140 0 0 {name=p9 lab=DIV}
C {opin.sym} 0 -110 0 0 {name=p10 lab=TCE}
C {asap7_pfet.sym} 400 -200 0 0 {name=NPR model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 420 -170 0 0 {name=l3 lab=RSTB}
C {lab_pin.sym} 420 -200 0 0 {name=l4 lab=VDD}
T {2 fins: RSTB must turn the stage 0 foot on within one CK2 low phase} 460 -220 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 820 -200 0 0 {name=NNR model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 840 -230 0 0 {name=l5 lab=RSTB}
C {lab_pin.sym} 800 -200 0 0 {name=l6 lab=RST}
C {lab_pin.sym} 840 -170 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 840 -200 0 0 {name=l8 lab=VSS}
T {2 fins: as the PMOS beside it} 880 -220 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1240 -200 0 0 {name=NP01 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1260 -230 0 0 {name=l9 lab=A0}
C {lab_pin.sym} 1220 -200 0 0 {name=l10 lab=CK2}
C {lab_pin.sym} 1260 -170 0 0 {name=l11 lab=X0}
C {lab_pin.sym} 1260 -200 0 0 {name=l12 lab=VDD}
T {2 fins: clocked device next to X0} 1300 -220 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1660 -200 0 0 {name=NP02 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1680 -230 0 0 {name=l13 lab=G0}
C {lab_pin.sym} 1640 -200 0 0 {name=l14 lab=O4}
C {lab_pin.sym} 1680 -170 0 0 {name=l15 lab=A0}
C {lab_pin.sym} 1680 -200 0 0 {name=l16 lab=VDD}
T {2 fins: as NP01, three in series} 1720 -220 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2080 -200 0 0 {name=NP03 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2100 -230 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 2060 -200 0 0 {name=l18 lab=RSTB}
C {lab_pin.sym} 2100 -170 0 0 {name=l19 lab=X0}
C {lab_pin.sym} 2100 -200 0 0 {name=l20 lab=VDD}
T {1 fin: holds X0 high in reset, while the foot is off} 2140 -220 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2500 -200 0 0 {name=NN01 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2520 -230 0 0 {name=l21 lab=X0}
C {lab_pin.sym} 2480 -200 0 0 {name=l22 lab=O4}
C {lab_pin.sym} 2520 -170 0 0 {name=l23 lab=B0}
C {lab_pin.sym} 2520 -200 0 0 {name=l24 lab=VSS}
T {2 fins: two in series, X0 falls in CK2 high} 2560 -220 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 400 0 0 0 {name=NN02 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l25 lab=B0}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=RSTB}
C {lab_pin.sym} 420 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l28 lab=VSS}
T {2 fins: series with NN01, RSTB is static in a count} 460 -20 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 820 0 0 0 {name=NP04 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 840 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 800 0 0 0 {name=l30 lab=CK2}
C {lab_pin.sym} 840 30 0 0 {name=l31 lab=Y0}
C {lab_pin.sym} 840 0 0 0 {name=l32 lab=VDD}
T {2 fins: Y0 precharges in one VCO cycle} 880 -20 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1240 0 0 0 {name=NN03 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1260 -30 0 0 {name=l33 lab=Y0}
C {lab_pin.sym} 1220 0 0 0 {name=l34 lab=X0}
C {lab_pin.sym} 1260 30 0 0 {name=l35 lab=C0}
C {lab_pin.sym} 1260 0 0 0 {name=l36 lab=VSS}
T {2 fins: Y0 falls before the glitch on O0 grows} 1300 -20 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1660 0 0 0 {name=NN04 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1680 -30 0 0 {name=l37 lab=C0}
C {lab_pin.sym} 1640 0 0 0 {name=l38 lab=CK2}
C {lab_pin.sym} 1680 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1680 0 0 0 {name=l40 lab=VSS}
T {2 fins: series with NN03} 1720 -20 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2080 0 0 0 {name=NP05 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2100 -30 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 2060 0 0 0 {name=l42 lab=Y0}
C {lab_pin.sym} 2100 30 0 0 {name=l43 lab=O0}
C {lab_pin.sym} 2100 0 0 0 {name=l44 lab=VDD}
T {2 fins: O0 rises against the edge glitch} 2140 -20 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2500 0 0 0 {name=NN05 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2520 -30 0 0 {name=l45 lab=O0}
C {lab_pin.sym} 2480 0 0 0 {name=l46 lab=CK2}
C {lab_pin.sym} 2520 30 0 0 {name=l47 lab=E0}
C {lab_pin.sym} 2520 0 0 0 {name=l48 lab=VSS}
T {1 fin: weak pull-down keeps the edge glitch on O small} 2560 -20 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 400 200 0 0 {name=NN06 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 170 0 0 {name=l49 lab=E0}
C {lab_pin.sym} 380 200 0 0 {name=l50 lab=Y0}
C {lab_pin.sym} 420 230 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l52 lab=VSS}
T {1 fin: series with the clocked device} 460 180 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 820 200 0 0 {name=NP11 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 840 170 0 0 {name=l53 lab=A1}
C {lab_pin.sym} 800 200 0 0 {name=l54 lab=CK2}
C {lab_pin.sym} 840 230 0 0 {name=l55 lab=X1}
C {lab_pin.sym} 840 200 0 0 {name=l56 lab=VDD}
T {2 fins: X1 charges in one VCO cycle of CK2 low} 880 180 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1240 200 0 0 {name=NP12 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1260 170 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1220 200 0 0 {name=l58 lab=O0}
C {lab_pin.sym} 1260 230 0 0 {name=l59 lab=A1}
C {lab_pin.sym} 1260 200 0 0 {name=l60 lab=VDD}
T {2 fins: as NP11} 1300 180 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1660 200 0 0 {name=NN11 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1680 170 0 0 {name=l61 lab=X1}
C {lab_pin.sym} 1640 200 0 0 {name=l62 lab=O0}
C {lab_pin.sym} 1680 230 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1680 200 0 0 {name=l64 lab=VSS}
T {2 fins: X1 falls in one CK2 high phase} 1720 180 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2080 200 0 0 {name=NP14 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2100 170 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 2060 200 0 0 {name=l66 lab=CK2}
C {lab_pin.sym} 2100 230 0 0 {name=l67 lab=Y1}
C {lab_pin.sym} 2100 200 0 0 {name=l68 lab=VDD}
T {2 fins: Y1 precharges in one VCO cycle} 2140 180 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2500 200 0 0 {name=NN13 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2520 170 0 0 {name=l69 lab=Y1}
C {lab_pin.sym} 2480 200 0 0 {name=l70 lab=X1}
C {lab_pin.sym} 2520 230 0 0 {name=l71 lab=C1}
C {lab_pin.sym} 2520 200 0 0 {name=l72 lab=VSS}
T {2 fins: Y1 falls before the glitch on O1 grows} 2560 180 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 400 400 0 0 {name=NN14 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 370 0 0 {name=l73 lab=C1}
C {lab_pin.sym} 380 400 0 0 {name=l74 lab=CK2}
C {lab_pin.sym} 420 430 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l76 lab=VSS}
T {2 fins: series with NN13} 460 380 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 820 400 0 0 {name=NP15 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 840 370 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 800 400 0 0 {name=l78 lab=Y1}
C {lab_pin.sym} 840 430 0 0 {name=l79 lab=O1}
C {lab_pin.sym} 840 400 0 0 {name=l80 lab=VDD}
T {2 fins: O1 rises against the edge glitch} 880 380 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1240 400 0 0 {name=NN15 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1260 370 0 0 {name=l81 lab=O1}
C {lab_pin.sym} 1220 400 0 0 {name=l82 lab=CK2}
C {lab_pin.sym} 1260 430 0 0 {name=l83 lab=E1}
C {lab_pin.sym} 1260 400 0 0 {name=l84 lab=VSS}
T {1 fin: weak pull-down keeps the edge glitch on O small} 1300 380 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1660 400 0 0 {name=NN16 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1680 370 0 0 {name=l85 lab=E1}
C {lab_pin.sym} 1640 400 0 0 {name=l86 lab=Y1}
C {lab_pin.sym} 1680 430 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1680 400 0 0 {name=l88 lab=VSS}
T {1 fin: series with the clocked device} 1720 380 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2080 400 0 0 {name=NP21 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2100 370 0 0 {name=l89 lab=A2}
C {lab_pin.sym} 2060 400 0 0 {name=l90 lab=CK2}
C {lab_pin.sym} 2100 430 0 0 {name=l91 lab=X2}
C {lab_pin.sym} 2100 400 0 0 {name=l92 lab=VDD}
T {2 fins: X2 charges in one VCO cycle of CK2 low} 2140 380 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2500 400 0 0 {name=NP22 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2520 370 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2480 400 0 0 {name=l94 lab=O1}
C {lab_pin.sym} 2520 430 0 0 {name=l95 lab=A2}
C {lab_pin.sym} 2520 400 0 0 {name=l96 lab=VDD}
T {2 fins: as NP21} 2560 380 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 400 600 0 0 {name=NN21 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 570 0 0 {name=l97 lab=X2}
C {lab_pin.sym} 380 600 0 0 {name=l98 lab=O1}
C {lab_pin.sym} 420 630 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l100 lab=VSS}
T {2 fins: X2 falls in one CK2 high phase} 460 580 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 820 600 0 0 {name=NP24 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 840 570 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 800 600 0 0 {name=l102 lab=CK2}
C {lab_pin.sym} 840 630 0 0 {name=l103 lab=Y2}
C {lab_pin.sym} 840 600 0 0 {name=l104 lab=VDD}
T {2 fins: Y2 precharges in one VCO cycle} 880 580 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1240 600 0 0 {name=NN23 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1260 570 0 0 {name=l105 lab=Y2}
C {lab_pin.sym} 1220 600 0 0 {name=l106 lab=X2}
C {lab_pin.sym} 1260 630 0 0 {name=l107 lab=C2}
C {lab_pin.sym} 1260 600 0 0 {name=l108 lab=VSS}
T {2 fins: Y2 falls before the glitch on O2 grows} 1300 580 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1660 600 0 0 {name=NN24 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1680 570 0 0 {name=l109 lab=C2}
C {lab_pin.sym} 1640 600 0 0 {name=l110 lab=CK2}
C {lab_pin.sym} 1680 630 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1680 600 0 0 {name=l112 lab=VSS}
T {2 fins: series with NN23} 1720 580 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2080 600 0 0 {name=NP25 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2100 570 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 2060 600 0 0 {name=l114 lab=Y2}
C {lab_pin.sym} 2100 630 0 0 {name=l115 lab=O2}
C {lab_pin.sym} 2100 600 0 0 {name=l116 lab=VDD}
T {2 fins: O2 rises against the edge glitch} 2140 580 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2500 600 0 0 {name=NN25 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2520 570 0 0 {name=l117 lab=O2}
C {lab_pin.sym} 2480 600 0 0 {name=l118 lab=CK2}
C {lab_pin.sym} 2520 630 0 0 {name=l119 lab=E2}
C {lab_pin.sym} 2520 600 0 0 {name=l120 lab=VSS}
T {1 fin: weak pull-down keeps the edge glitch on O small} 2560 580 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 400 800 0 0 {name=NN26 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 770 0 0 {name=l121 lab=E2}
C {lab_pin.sym} 380 800 0 0 {name=l122 lab=Y2}
C {lab_pin.sym} 420 830 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l124 lab=VSS}
T {1 fin: series with the clocked device} 460 780 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 820 800 0 0 {name=NP31 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 840 770 0 0 {name=l125 lab=A3}
C {lab_pin.sym} 800 800 0 0 {name=l126 lab=CK2}
C {lab_pin.sym} 840 830 0 0 {name=l127 lab=X3}
C {lab_pin.sym} 840 800 0 0 {name=l128 lab=VDD}
T {2 fins: X3 charges in one VCO cycle of CK2 low} 880 780 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1240 800 0 0 {name=NP32 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1260 770 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 1220 800 0 0 {name=l130 lab=O2}
C {lab_pin.sym} 1260 830 0 0 {name=l131 lab=A3}
C {lab_pin.sym} 1260 800 0 0 {name=l132 lab=VDD}
T {2 fins: as NP31} 1300 780 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1660 800 0 0 {name=NN31 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1680 770 0 0 {name=l133 lab=X3}
C {lab_pin.sym} 1640 800 0 0 {name=l134 lab=O2}
C {lab_pin.sym} 1680 830 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1680 800 0 0 {name=l136 lab=VSS}
T {2 fins: X3 falls in one CK2 high phase} 1720 780 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2080 800 0 0 {name=NP34 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2100 770 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 2060 800 0 0 {name=l138 lab=CK2}
C {lab_pin.sym} 2100 830 0 0 {name=l139 lab=Y3}
C {lab_pin.sym} 2100 800 0 0 {name=l140 lab=VDD}
T {2 fins: Y3 precharges in one VCO cycle} 2140 780 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2500 800 0 0 {name=NN33 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2520 770 0 0 {name=l141 lab=Y3}
C {lab_pin.sym} 2480 800 0 0 {name=l142 lab=X3}
C {lab_pin.sym} 2520 830 0 0 {name=l143 lab=C3}
C {lab_pin.sym} 2520 800 0 0 {name=l144 lab=VSS}
T {2 fins: Y3 falls before the glitch on O3 grows} 2560 780 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 400 1000 0 0 {name=NN34 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 970 0 0 {name=l145 lab=C3}
C {lab_pin.sym} 380 1000 0 0 {name=l146 lab=CK2}
C {lab_pin.sym} 420 1030 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 420 1000 0 0 {name=l148 lab=VSS}
T {2 fins: series with NN33} 460 980 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 820 1000 0 0 {name=NP35 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 840 970 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 800 1000 0 0 {name=l150 lab=Y3}
C {lab_pin.sym} 840 1030 0 0 {name=l151 lab=O3}
C {lab_pin.sym} 840 1000 0 0 {name=l152 lab=VDD}
T {2 fins: O3 rises against the edge glitch} 880 980 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1240 1000 0 0 {name=NN35 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1260 970 0 0 {name=l153 lab=O3}
C {lab_pin.sym} 1220 1000 0 0 {name=l154 lab=CK2}
C {lab_pin.sym} 1260 1030 0 0 {name=l155 lab=E3}
C {lab_pin.sym} 1260 1000 0 0 {name=l156 lab=VSS}
T {1 fin: weak pull-down keeps the edge glitch on O small} 1300 980 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1660 1000 0 0 {name=NN36 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1680 970 0 0 {name=l157 lab=E3}
C {lab_pin.sym} 1640 1000 0 0 {name=l158 lab=Y3}
C {lab_pin.sym} 1680 1030 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1680 1000 0 0 {name=l160 lab=VSS}
T {1 fin: series with the clocked device} 1720 980 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2080 1000 0 0 {name=NP41 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2100 970 0 0 {name=l161 lab=A4}
C {lab_pin.sym} 2060 1000 0 0 {name=l162 lab=CK2}
C {lab_pin.sym} 2100 1030 0 0 {name=l163 lab=X4}
C {lab_pin.sym} 2100 1000 0 0 {name=l164 lab=VDD}
T {2 fins: X4 charges in one VCO cycle of CK2 low} 2140 980 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2500 1000 0 0 {name=NP42 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2520 970 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 2480 1000 0 0 {name=l166 lab=O3}
C {lab_pin.sym} 2520 1030 0 0 {name=l167 lab=A4}
C {lab_pin.sym} 2520 1000 0 0 {name=l168 lab=VDD}
T {2 fins: as NP41} 2560 980 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 400 1200 0 0 {name=NN41 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 1170 0 0 {name=l169 lab=X4}
C {lab_pin.sym} 380 1200 0 0 {name=l170 lab=O3}
C {lab_pin.sym} 420 1230 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l172 lab=VSS}
T {2 fins: X4 falls in one CK2 high phase} 460 1180 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 820 1200 0 0 {name=NP44 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 840 1170 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 800 1200 0 0 {name=l174 lab=CK2}
C {lab_pin.sym} 840 1230 0 0 {name=l175 lab=Y4}
C {lab_pin.sym} 840 1200 0 0 {name=l176 lab=VDD}
T {2 fins: Y4 precharges in one VCO cycle} 880 1180 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1240 1200 0 0 {name=NN43 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1260 1170 0 0 {name=l177 lab=Y4}
C {lab_pin.sym} 1220 1200 0 0 {name=l178 lab=X4}
C {lab_pin.sym} 1260 1230 0 0 {name=l179 lab=C4}
C {lab_pin.sym} 1260 1200 0 0 {name=l180 lab=VSS}
T {2 fins: Y4 falls before the glitch on O4 grows} 1300 1180 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1660 1200 0 0 {name=NN44 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1680 1170 0 0 {name=l181 lab=C4}
C {lab_pin.sym} 1640 1200 0 0 {name=l182 lab=CK2}
C {lab_pin.sym} 1680 1230 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1680 1200 0 0 {name=l184 lab=VSS}
T {2 fins: series with NN43} 1720 1180 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2080 1200 0 0 {name=NP45 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2100 1170 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 2060 1200 0 0 {name=l186 lab=Y4}
C {lab_pin.sym} 2100 1230 0 0 {name=l187 lab=O4}
C {lab_pin.sym} 2100 1200 0 0 {name=l188 lab=VDD}
T {2 fins: O4 rises against the edge glitch} 2140 1180 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2500 1200 0 0 {name=NN45 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2520 1170 0 0 {name=l189 lab=O4}
C {lab_pin.sym} 2480 1200 0 0 {name=l190 lab=CK2}
C {lab_pin.sym} 2520 1230 0 0 {name=l191 lab=E4}
C {lab_pin.sym} 2520 1200 0 0 {name=l192 lab=VSS}
T {1 fin: weak pull-down keeps the edge glitch on O small} 2560 1180 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 400 1400 0 0 {name=NN46 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 1370 0 0 {name=l193 lab=E4}
C {lab_pin.sym} 380 1400 0 0 {name=l194 lab=Y4}
C {lab_pin.sym} 420 1430 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 420 1400 0 0 {name=l196 lab=VSS}
T {1 fin: series with the clocked device} 460 1380 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 820 1400 0 0 {name=NPI0 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 840 1370 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 800 1400 0 0 {name=l198 lab=O0}
C {lab_pin.sym} 840 1430 0 0 {name=l199 lab=I0}
C {lab_pin.sym} 840 1400 0 0 {name=l200 lab=VDD}
T {1 fin: complement of O0 for the decodes} 880 1380 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1240 1400 0 0 {name=NNI0 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1260 1370 0 0 {name=l201 lab=I0}
C {lab_pin.sym} 1220 1400 0 0 {name=l202 lab=O0}
C {lab_pin.sym} 1260 1430 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 1260 1400 0 0 {name=l204 lab=VSS}
T {1 fin: as the PMOS beside it} 1300 1380 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1660 1400 0 0 {name=NPI2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1680 1370 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 1640 1400 0 0 {name=l206 lab=O2}
C {lab_pin.sym} 1680 1430 0 0 {name=l207 lab=I2}
C {lab_pin.sym} 1680 1400 0 0 {name=l208 lab=VDD}
T {1 fin: complement of O2 for the decodes} 1720 1380 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2080 1400 0 0 {name=NNI2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2100 1370 0 0 {name=l209 lab=I2}
C {lab_pin.sym} 2060 1400 0 0 {name=l210 lab=O2}
C {lab_pin.sym} 2100 1430 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 2100 1400 0 0 {name=l212 lab=VSS}
T {1 fin: as the PMOS beside it} 2140 1380 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2500 1400 0 0 {name=NPI3 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2520 1370 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 2480 1400 0 0 {name=l214 lab=O3}
C {lab_pin.sym} 2520 1430 0 0 {name=l215 lab=I3}
C {lab_pin.sym} 2520 1400 0 0 {name=l216 lab=VDD}
T {1 fin: complement of O3 for the decodes} 2560 1380 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 400 1600 0 0 {name=NNI3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 1570 0 0 {name=l217 lab=I3}
C {lab_pin.sym} 380 1600 0 0 {name=l218 lab=O3}
C {lab_pin.sym} 420 1630 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 420 1600 0 0 {name=l220 lab=VSS}
T {1 fin: as the PMOS beside it} 460 1580 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 820 1600 0 0 {name=NPI4 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 840 1570 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 800 1600 0 0 {name=l222 lab=O4}
C {lab_pin.sym} 840 1630 0 0 {name=l223 lab=I4}
C {lab_pin.sym} 840 1600 0 0 {name=l224 lab=VDD}
T {1 fin: complement of O4 for the decodes} 880 1580 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1240 1600 0 0 {name=NNI4 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1260 1570 0 0 {name=l225 lab=I4}
C {lab_pin.sym} 1220 1600 0 0 {name=l226 lab=O4}
C {lab_pin.sym} 1260 1630 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 1260 1600 0 0 {name=l228 lab=VSS}
T {1 fin: as the PMOS beside it} 1300 1580 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1660 1600 0 0 {name=NNM1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1680 1570 0 0 {name=l229 lab=MCB}
C {lab_pin.sym} 1640 1600 0 0 {name=l230 lab=O0}
C {lab_pin.sym} 1680 1630 0 0 {name=l231 lab=M1}
C {lab_pin.sym} 1680 1600 0 0 {name=l232 lab=VSS}
T {2 fins: three in series} 1720 1580 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2080 1600 0 0 {name=NNM2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2100 1570 0 0 {name=l233 lab=M1}
C {lab_pin.sym} 2060 1600 0 0 {name=l234 lab=I4}
C {lab_pin.sym} 2100 1630 0 0 {name=l235 lab=M2}
C {lab_pin.sym} 2100 1600 0 0 {name=l236 lab=VSS}
T {2 fins: states 1 to 4 when NSEL2} 2140 1580 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2500 1600 0 0 {name=NNM3 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2520 1570 0 0 {name=l237 lab=M2}
C {lab_pin.sym} 2480 1600 0 0 {name=l238 lab=NSEL2}
C {lab_pin.sym} 2520 1630 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 2520 1600 0 0 {name=l240 lab=VSS}
T {2 fins: static select at the foot} 2560 1580 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 400 1800 0 0 {name=NNM4 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 1770 0 0 {name=l241 lab=MCB}
C {lab_pin.sym} 380 1800 0 0 {name=l242 lab=I0}
C {lab_pin.sym} 420 1830 0 0 {name=l243 lab=M3}
C {lab_pin.sym} 420 1800 0 0 {name=l244 lab=VSS}
T {2 fins: states 9 and 0 when NSEL1} 460 1780 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 820 1800 0 0 {name=NNM5 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 840 1770 0 0 {name=l245 lab=M3}
C {lab_pin.sym} 800 1800 0 0 {name=l246 lab=O3}
C {lab_pin.sym} 840 1830 0 0 {name=l247 lab=M4}
C {lab_pin.sym} 840 1800 0 0 {name=l248 lab=VSS}
T {2 fins: series with NNM4} 880 1780 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1240 1800 0 0 {name=NNM6 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1260 1770 0 0 {name=l249 lab=M4}
C {lab_pin.sym} 1220 1800 0 0 {name=l250 lab=NSEL1}
C {lab_pin.sym} 1260 1830 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 1260 1800 0 0 {name=l252 lab=VSS}
T {2 fins: static select at the foot} 1300 1780 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1660 1800 0 0 {name=NNM7 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1680 1770 0 0 {name=l253 lab=MCB}
C {lab_pin.sym} 1640 1800 0 0 {name=l254 lab=I2}
C {lab_pin.sym} 1680 1830 0 0 {name=l255 lab=M5}
C {lab_pin.sym} 1680 1800 0 0 {name=l256 lab=VSS}
T {2 fins: state 8 when NSEL0} 1720 1780 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2080 1800 0 0 {name=NNM8 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2100 1770 0 0 {name=l257 lab=M5}
C {lab_pin.sym} 2060 1800 0 0 {name=l258 lab=I3}
C {lab_pin.sym} 2100 1830 0 0 {name=l259 lab=M6}
C {lab_pin.sym} 2100 1800 0 0 {name=l260 lab=VSS}
T {2 fins: series with NNM7} 2140 1780 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2500 1800 0 0 {name=NNM9 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2520 1770 0 0 {name=l261 lab=M6}
C {lab_pin.sym} 2480 1800 0 0 {name=l262 lab=NSEL0}
C {lab_pin.sym} 2520 1830 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 2520 1800 0 0 {name=l264 lab=VSS}
T {2 fins: static select at the foot} 2560 1780 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 400 2000 0 0 {name=NPM1 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 420 1970 0 0 {name=l265 lab=VDD}
C {lab_pin.sym} 380 2000 0 0 {name=l266 lab=O0}
C {lab_pin.sym} 420 2030 0 0 {name=l267 lab=M7}
C {lab_pin.sym} 420 2000 0 0 {name=l268 lab=VDD}
T {3 fins: three in series} 460 1980 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 820 2000 0 0 {name=NPM2 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 840 1970 0 0 {name=l269 lab=VDD}
C {lab_pin.sym} 800 2000 0 0 {name=l270 lab=I4}
C {lab_pin.sym} 840 2030 0 0 {name=l271 lab=M7}
C {lab_pin.sym} 840 2000 0 0 {name=l272 lab=VDD}
T {3 fins: as NPM1} 880 1980 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1240 2000 0 0 {name=NPM3 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1260 1970 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 1220 2000 0 0 {name=l274 lab=NSEL2}
C {lab_pin.sym} 1260 2030 0 0 {name=l275 lab=M7}
C {lab_pin.sym} 1260 2000 0 0 {name=l276 lab=VDD}
T {3 fins: as NPM1} 1300 1980 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1660 2000 0 0 {name=NPM4 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1680 1970 0 0 {name=l277 lab=M7}
C {lab_pin.sym} 1640 2000 0 0 {name=l278 lab=I0}
C {lab_pin.sym} 1680 2030 0 0 {name=l279 lab=M8}
C {lab_pin.sym} 1680 2000 0 0 {name=l280 lab=VDD}
T {3 fins: as NPM1} 1720 1980 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2080 2000 0 0 {name=NPM5 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 2100 1970 0 0 {name=l281 lab=M7}
C {lab_pin.sym} 2060 2000 0 0 {name=l282 lab=O3}
C {lab_pin.sym} 2100 2030 0 0 {name=l283 lab=M8}
C {lab_pin.sym} 2100 2000 0 0 {name=l284 lab=VDD}
T {3 fins: as NPM1} 2140 1980 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2500 2000 0 0 {name=NPM6 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 2520 1970 0 0 {name=l285 lab=M7}
C {lab_pin.sym} 2480 2000 0 0 {name=l286 lab=NSEL1}
C {lab_pin.sym} 2520 2030 0 0 {name=l287 lab=M8}
C {lab_pin.sym} 2520 2000 0 0 {name=l288 lab=VDD}
T {3 fins: as NPM1} 2560 1980 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 400 2200 0 0 {name=NPM7 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 420 2170 0 0 {name=l289 lab=M8}
C {lab_pin.sym} 380 2200 0 0 {name=l290 lab=I2}
C {lab_pin.sym} 420 2230 0 0 {name=l291 lab=MCB}
C {lab_pin.sym} 420 2200 0 0 {name=l292 lab=VDD}
T {3 fins: as NPM1} 460 2180 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 820 2200 0 0 {name=NPM8 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 840 2170 0 0 {name=l293 lab=M8}
C {lab_pin.sym} 800 2200 0 0 {name=l294 lab=I3}
C {lab_pin.sym} 840 2230 0 0 {name=l295 lab=MCB}
C {lab_pin.sym} 840 2200 0 0 {name=l296 lab=VDD}
T {3 fins: as NPM1} 880 2180 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1240 2200 0 0 {name=NPM9 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1260 2170 0 0 {name=l297 lab=M8}
C {lab_pin.sym} 1220 2200 0 0 {name=l298 lab=NSEL0}
C {lab_pin.sym} 1260 2230 0 0 {name=l299 lab=MCB}
C {lab_pin.sym} 1260 2200 0 0 {name=l300 lab=VDD}
T {3 fins: as NPM1} 1300 2180 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1660 2200 0 0 {name=NPMC model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1680 2170 0 0 {name=l301 lab=VDD}
C {lab_pin.sym} 1640 2200 0 0 {name=l302 lab=MCB}
C {lab_pin.sym} 1680 2230 0 0 {name=l303 lab=MC}
C {lab_pin.sym} 1680 2200 0 0 {name=l304 lab=VDD}
T {2 fins: drives the prescaler AND input} 1720 2180 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2080 2200 0 0 {name=NNMC model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2100 2170 0 0 {name=l305 lab=MC}
C {lab_pin.sym} 2060 2200 0 0 {name=l306 lab=MCB}
C {lab_pin.sym} 2100 2230 0 0 {name=l307 lab=VSS}
C {lab_pin.sym} 2100 2200 0 0 {name=l308 lab=VSS}
T {2 fins: as the PMOS beside it} 2140 2180 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2500 2200 0 0 {name=NPD1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2520 2170 0 0 {name=l309 lab=VDD}
C {lab_pin.sym} 2480 2200 0 0 {name=l310 lab=O3}
C {lab_pin.sym} 2520 2230 0 0 {name=l311 lab=DIVB}
C {lab_pin.sym} 2520 2200 0 0 {name=l312 lab=VDD}
T {1 fin: DIVB is light} 2560 2180 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 400 2400 0 0 {name=NPD2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 2370 0 0 {name=l313 lab=VDD}
C {lab_pin.sym} 380 2400 0 0 {name=l314 lab=O4}
C {lab_pin.sym} 420 2430 0 0 {name=l315 lab=DIVB}
C {lab_pin.sym} 420 2400 0 0 {name=l316 lab=VDD}
T {1 fin: DIVB is light} 460 2380 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 820 2400 0 0 {name=NND1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 840 2370 0 0 {name=l317 lab=DIVB}
C {lab_pin.sym} 800 2400 0 0 {name=l318 lab=O3}
C {lab_pin.sym} 840 2430 0 0 {name=l319 lab=D1}
C {lab_pin.sym} 840 2400 0 0 {name=l320 lab=VSS}
T {2 fins: two in series} 880 2380 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1240 2400 0 0 {name=NND2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1260 2370 0 0 {name=l321 lab=D1}
C {lab_pin.sym} 1220 2400 0 0 {name=l322 lab=O4}
C {lab_pin.sym} 1260 2430 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} 1260 2400 0 0 {name=l324 lab=VSS}
T {2 fins: series with NND1} 1300 2380 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1660 2400 0 0 {name=NPD3 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1680 2370 0 0 {name=l325 lab=VDD}
C {lab_pin.sym} 1640 2400 0 0 {name=l326 lab=DIVB}
C {lab_pin.sym} 1680 2430 0 0 {name=l327 lab=DIV}
C {lab_pin.sym} 1680 2400 0 0 {name=l328 lab=VDD}
T {3 fins: DIV into the detector and the switch timing} 1720 2380 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2080 2400 0 0 {name=NND3 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2100 2370 0 0 {name=l329 lab=DIV}
C {lab_pin.sym} 2060 2400 0 0 {name=l330 lab=DIVB}
C {lab_pin.sym} 2100 2430 0 0 {name=l331 lab=VSS}
C {lab_pin.sym} 2100 2400 0 0 {name=l332 lab=VSS}
T {2 fins: as the PMOS beside it} 2140 2380 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2500 2400 0 0 {name=NPT1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2520 2370 0 0 {name=l333 lab=VDD}
C {lab_pin.sym} 2480 2400 0 0 {name=l334 lab=I0}
C {lab_pin.sym} 2520 2430 0 0 {name=l335 lab=TCEB}
C {lab_pin.sym} 2520 2400 0 0 {name=l336 lab=VDD}
T {1 fin: TCEB is light} 2560 2380 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 400 2600 0 0 {name=NPT2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 2570 0 0 {name=l337 lab=VDD}
C {lab_pin.sym} 380 2600 0 0 {name=l338 lab=I3}
C {lab_pin.sym} 420 2630 0 0 {name=l339 lab=TCEB}
C {lab_pin.sym} 420 2600 0 0 {name=l340 lab=VDD}
T {1 fin: TCEB is light} 460 2580 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 820 2600 0 0 {name=NNT1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 840 2570 0 0 {name=l341 lab=TCEB}
C {lab_pin.sym} 800 2600 0 0 {name=l342 lab=I0}
C {lab_pin.sym} 840 2630 0 0 {name=l343 lab=T1}
C {lab_pin.sym} 840 2600 0 0 {name=l344 lab=VSS}
T {2 fins: two in series} 880 2580 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1240 2600 0 0 {name=NNT2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1260 2570 0 0 {name=l345 lab=T1}
C {lab_pin.sym} 1220 2600 0 0 {name=l346 lab=I3}
C {lab_pin.sym} 1260 2630 0 0 {name=l347 lab=VSS}
C {lab_pin.sym} 1260 2600 0 0 {name=l348 lab=VSS}
T {2 fins: series with NNT1} 1300 2580 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1660 2600 0 0 {name=NPT3 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1680 2570 0 0 {name=l349 lab=VDD}
C {lab_pin.sym} 1640 2600 0 0 {name=l350 lab=TCEB}
C {lab_pin.sym} 1680 2630 0 0 {name=l351 lab=TCE}
C {lab_pin.sym} 1680 2600 0 0 {name=l352 lab=VDD}
T {2 fins: TCE into the switch timing} 1720 2580 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 2080 2600 0 0 {name=NNT3 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2100 2570 0 0 {name=l353 lab=TCE}
C {lab_pin.sym} 2060 2600 0 0 {name=l354 lab=TCEB}
C {lab_pin.sym} 2100 2630 0 0 {name=l355 lab=VSS}
C {lab_pin.sym} 2100 2600 0 0 {name=l356 lab=VSS}
T {2 fins: as the PMOS beside it} 2140 2580 0 0 0.15 0.15 {}
C {capa.sym} 400 3200 0 0 {name=CW1 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 400 3170 0 0 {name=l357 lab=A0}
C {lab_pin.sym} 400 3230 0 0 {name=l358 lab=VSS}
C {capa.sym} 560 3200 0 0 {name=CW2 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 560 3170 0 0 {name=l359 lab=A1}
C {lab_pin.sym} 560 3230 0 0 {name=l360 lab=VSS}
C {capa.sym} 720 3200 0 0 {name=CW3 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 720 3170 0 0 {name=l361 lab=A2}
C {lab_pin.sym} 720 3230 0 0 {name=l362 lab=VSS}
C {capa.sym} 880 3200 0 0 {name=CW4 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 880 3170 0 0 {name=l363 lab=A3}
C {lab_pin.sym} 880 3230 0 0 {name=l364 lab=VSS}
C {capa.sym} 1040 3200 0 0 {name=CW5 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1040 3170 0 0 {name=l365 lab=A4}
C {lab_pin.sym} 1040 3230 0 0 {name=l366 lab=VSS}
C {capa.sym} 1200 3200 0 0 {name=CW6 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1200 3170 0 0 {name=l367 lab=B0}
C {lab_pin.sym} 1200 3230 0 0 {name=l368 lab=VSS}
C {capa.sym} 1360 3200 0 0 {name=CW7 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1360 3170 0 0 {name=l369 lab=C0}
C {lab_pin.sym} 1360 3230 0 0 {name=l370 lab=VSS}
C {capa.sym} 1520 3200 0 0 {name=CW8 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1520 3170 0 0 {name=l371 lab=C1}
C {lab_pin.sym} 1520 3230 0 0 {name=l372 lab=VSS}
C {capa.sym} 1680 3200 0 0 {name=CW9 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1680 3170 0 0 {name=l373 lab=C2}
C {lab_pin.sym} 1680 3230 0 0 {name=l374 lab=VSS}
C {capa.sym} 1840 3200 0 0 {name=CW10 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1840 3170 0 0 {name=l375 lab=C3}
C {lab_pin.sym} 1840 3230 0 0 {name=l376 lab=VSS}
C {capa.sym} 2000 3200 0 0 {name=CW11 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 2000 3170 0 0 {name=l377 lab=C4}
C {lab_pin.sym} 2000 3230 0 0 {name=l378 lab=VSS}
C {capa.sym} 2160 3200 0 0 {name=CW12 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 2160 3170 0 0 {name=l379 lab=D1}
C {lab_pin.sym} 2160 3230 0 0 {name=l380 lab=VSS}
C {capa.sym} 400 3360 0 0 {name=CW13 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 400 3330 0 0 {name=l381 lab=DIV}
C {lab_pin.sym} 400 3390 0 0 {name=l382 lab=VSS}
C {capa.sym} 560 3360 0 0 {name=CW14 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 560 3330 0 0 {name=l383 lab=DIVB}
C {lab_pin.sym} 560 3390 0 0 {name=l384 lab=VSS}
C {capa.sym} 720 3360 0 0 {name=CW15 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 720 3330 0 0 {name=l385 lab=E0}
C {lab_pin.sym} 720 3390 0 0 {name=l386 lab=VSS}
C {capa.sym} 880 3360 0 0 {name=CW16 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 880 3330 0 0 {name=l387 lab=E1}
C {lab_pin.sym} 880 3390 0 0 {name=l388 lab=VSS}
C {capa.sym} 1040 3360 0 0 {name=CW17 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1040 3330 0 0 {name=l389 lab=E2}
C {lab_pin.sym} 1040 3390 0 0 {name=l390 lab=VSS}
C {capa.sym} 1200 3360 0 0 {name=CW18 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1200 3330 0 0 {name=l391 lab=E3}
C {lab_pin.sym} 1200 3390 0 0 {name=l392 lab=VSS}
C {capa.sym} 1360 3360 0 0 {name=CW19 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1360 3330 0 0 {name=l393 lab=E4}
C {lab_pin.sym} 1360 3390 0 0 {name=l394 lab=VSS}
C {capa.sym} 1520 3360 0 0 {name=CW20 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1520 3330 0 0 {name=l395 lab=I0}
C {lab_pin.sym} 1520 3390 0 0 {name=l396 lab=VSS}
C {capa.sym} 1680 3360 0 0 {name=CW21 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1680 3330 0 0 {name=l397 lab=I2}
C {lab_pin.sym} 1680 3390 0 0 {name=l398 lab=VSS}
C {capa.sym} 1840 3360 0 0 {name=CW22 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1840 3330 0 0 {name=l399 lab=I3}
C {lab_pin.sym} 1840 3390 0 0 {name=l400 lab=VSS}
C {capa.sym} 2000 3360 0 0 {name=CW23 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 2000 3330 0 0 {name=l401 lab=I4}
C {lab_pin.sym} 2000 3390 0 0 {name=l402 lab=VSS}
C {capa.sym} 2160 3360 0 0 {name=CW24 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 2160 3330 0 0 {name=l403 lab=M1}
C {lab_pin.sym} 2160 3390 0 0 {name=l404 lab=VSS}
C {capa.sym} 400 3520 0 0 {name=CW25 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 400 3490 0 0 {name=l405 lab=M2}
C {lab_pin.sym} 400 3550 0 0 {name=l406 lab=VSS}
C {capa.sym} 560 3520 0 0 {name=CW26 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 560 3490 0 0 {name=l407 lab=M3}
C {lab_pin.sym} 560 3550 0 0 {name=l408 lab=VSS}
C {capa.sym} 720 3520 0 0 {name=CW27 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 720 3490 0 0 {name=l409 lab=M4}
C {lab_pin.sym} 720 3550 0 0 {name=l410 lab=VSS}
C {capa.sym} 880 3520 0 0 {name=CW28 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 880 3490 0 0 {name=l411 lab=M5}
C {lab_pin.sym} 880 3550 0 0 {name=l412 lab=VSS}
C {capa.sym} 1040 3520 0 0 {name=CW29 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1040 3490 0 0 {name=l413 lab=M6}
C {lab_pin.sym} 1040 3550 0 0 {name=l414 lab=VSS}
C {capa.sym} 1200 3520 0 0 {name=CW30 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1200 3490 0 0 {name=l415 lab=M7}
C {lab_pin.sym} 1200 3550 0 0 {name=l416 lab=VSS}
C {capa.sym} 1360 3520 0 0 {name=CW31 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1360 3490 0 0 {name=l417 lab=M8}
C {lab_pin.sym} 1360 3550 0 0 {name=l418 lab=VSS}
C {capa.sym} 1520 3520 0 0 {name=CW32 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1520 3490 0 0 {name=l419 lab=MC}
C {lab_pin.sym} 1520 3550 0 0 {name=l420 lab=VSS}
C {capa.sym} 1680 3520 0 0 {name=CW33 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1680 3490 0 0 {name=l421 lab=MCB}
C {lab_pin.sym} 1680 3550 0 0 {name=l422 lab=VSS}
C {capa.sym} 1840 3520 0 0 {name=CW34 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1840 3490 0 0 {name=l423 lab=O0}
C {lab_pin.sym} 1840 3550 0 0 {name=l424 lab=VSS}
C {capa.sym} 2000 3520 0 0 {name=CW35 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 2000 3490 0 0 {name=l425 lab=O1}
C {lab_pin.sym} 2000 3550 0 0 {name=l426 lab=VSS}
C {capa.sym} 2160 3520 0 0 {name=CW36 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 2160 3490 0 0 {name=l427 lab=O2}
C {lab_pin.sym} 2160 3550 0 0 {name=l428 lab=VSS}
C {capa.sym} 400 3680 0 0 {name=CW37 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 400 3650 0 0 {name=l429 lab=O3}
C {lab_pin.sym} 400 3710 0 0 {name=l430 lab=VSS}
C {capa.sym} 560 3680 0 0 {name=CW38 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 560 3650 0 0 {name=l431 lab=O4}
C {lab_pin.sym} 560 3710 0 0 {name=l432 lab=VSS}
C {capa.sym} 720 3680 0 0 {name=CW39 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 720 3650 0 0 {name=l433 lab=RSTB}
C {lab_pin.sym} 720 3710 0 0 {name=l434 lab=VSS}
C {capa.sym} 880 3680 0 0 {name=CW40 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 880 3650 0 0 {name=l435 lab=T1}
C {lab_pin.sym} 880 3710 0 0 {name=l436 lab=VSS}
C {capa.sym} 1040 3680 0 0 {name=CW41 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1040 3650 0 0 {name=l437 lab=TCE}
C {lab_pin.sym} 1040 3710 0 0 {name=l438 lab=VSS}
C {capa.sym} 1200 3680 0 0 {name=CW42 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1200 3650 0 0 {name=l439 lab=TCEB}
C {lab_pin.sym} 1200 3710 0 0 {name=l440 lab=VSS}
C {capa.sym} 1360 3680 0 0 {name=CW43 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1360 3650 0 0 {name=l441 lab=X0}
C {lab_pin.sym} 1360 3710 0 0 {name=l442 lab=VSS}
C {capa.sym} 1520 3680 0 0 {name=CW44 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1520 3650 0 0 {name=l443 lab=X1}
C {lab_pin.sym} 1520 3710 0 0 {name=l444 lab=VSS}
C {capa.sym} 1680 3680 0 0 {name=CW45 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1680 3650 0 0 {name=l445 lab=X2}
C {lab_pin.sym} 1680 3710 0 0 {name=l446 lab=VSS}
C {capa.sym} 1840 3680 0 0 {name=CW46 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1840 3650 0 0 {name=l447 lab=X3}
C {lab_pin.sym} 1840 3710 0 0 {name=l448 lab=VSS}
C {capa.sym} 2000 3680 0 0 {name=CW47 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 2000 3650 0 0 {name=l449 lab=X4}
C {lab_pin.sym} 2000 3710 0 0 {name=l450 lab=VSS}
C {capa.sym} 2160 3680 0 0 {name=CW48 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 2160 3650 0 0 {name=l451 lab=Y0}
C {lab_pin.sym} 2160 3710 0 0 {name=l452 lab=VSS}
C {capa.sym} 400 3840 0 0 {name=CW49 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 400 3810 0 0 {name=l453 lab=Y1}
C {lab_pin.sym} 400 3870 0 0 {name=l454 lab=VSS}
C {capa.sym} 560 3840 0 0 {name=CW50 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 560 3810 0 0 {name=l455 lab=Y2}
C {lab_pin.sym} 560 3870 0 0 {name=l456 lab=VSS}
C {capa.sym} 720 3840 0 0 {name=CW51 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 720 3810 0 0 {name=l457 lab=Y3}
C {lab_pin.sym} 720 3870 0 0 {name=l458 lab=VSS}
C {capa.sym} 880 3840 0 0 {name=CW52 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 880 3810 0 0 {name=l459 lab=Y4}
C {lab_pin.sym} 880 3870 0 0 {name=l460 lab=VSS}
C {asap7_pfet.sym} 400 2800 0 0 {name=NP06 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 2770 0 0 {name=l461 lab=VDD}
C {lab_pin.sym} 380 2800 0 0 {name=l462 lab=I0}
C {lab_pin.sym} 420 2830 0 0 {name=l463 lab=G0}
C {lab_pin.sym} 420 2800 0 0 {name=l464 lab=VDD}
T {2 fins: as NP01} 460 2780 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 820 2800 0 0 {name=NP07 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 840 2770 0 0 {name=l465 lab=VDD}
C {lab_pin.sym} 800 2800 0 0 {name=l466 lab=I3}
C {lab_pin.sym} 840 2830 0 0 {name=l467 lab=G0}
C {lab_pin.sym} 840 2800 0 0 {name=l468 lab=VDD}
T {2 fins: as NP01} 880 2780 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1240 2800 0 0 {name=NN07 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1260 2770 0 0 {name=l469 lab=X0}
C {lab_pin.sym} 1220 2800 0 0 {name=l470 lab=I0}
C {lab_pin.sym} 1260 2830 0 0 {name=l471 lab=F0}
C {lab_pin.sym} 1260 2800 0 0 {name=l472 lab=VSS}
T {2 fins: as NN01} 1300 2780 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1660 2800 0 0 {name=NN08 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1680 2770 0 0 {name=l473 lab=F0}
C {lab_pin.sym} 1640 2800 0 0 {name=l474 lab=I3}
C {lab_pin.sym} 1680 2830 0 0 {name=l475 lab=B0}
C {lab_pin.sym} 1680 2800 0 0 {name=l476 lab=VSS}
T {2 fins: series with NN07} 1720 2780 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2080 2800 0 0 {name=NPK1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2100 2770 0 0 {name=l477 lab=VDD}
C {lab_pin.sym} 2060 2800 0 0 {name=l478 lab=RSTB}
C {lab_pin.sym} 2100 2830 0 0 {name=l479 lab=Y1}
C {lab_pin.sym} 2100 2800 0 0 {name=l480 lab=VDD}
T {1 fin: holds Y1 in reset, X1 is low} 2140 2780 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2500 2800 0 0 {name=NPK2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2520 2770 0 0 {name=l481 lab=VDD}
C {lab_pin.sym} 2480 2800 0 0 {name=l482 lab=RSTB}
C {lab_pin.sym} 2520 2830 0 0 {name=l483 lab=X2}
C {lab_pin.sym} 2520 2800 0 0 {name=l484 lab=VDD}
T {1 fin: holds X2 in reset, O1 is low} 2560 2780 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 400 3000 0 0 {name=NPK3 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 2970 0 0 {name=l485 lab=VDD}
C {lab_pin.sym} 380 3000 0 0 {name=l486 lab=RSTB}
C {lab_pin.sym} 420 3030 0 0 {name=l487 lab=Y3}
C {lab_pin.sym} 420 3000 0 0 {name=l488 lab=VDD}
T {1 fin: holds Y3 in reset, X3 is low} 460 2980 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 820 3000 0 0 {name=NPK4 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 840 2970 0 0 {name=l489 lab=VDD}
C {lab_pin.sym} 800 3000 0 0 {name=l490 lab=RSTB}
C {lab_pin.sym} 840 3030 0 0 {name=l491 lab=X4}
C {lab_pin.sym} 840 3000 0 0 {name=l492 lab=VDD}
T {1 fin: holds X4 in reset, O3 is low} 880 2980 0 0 0.15 0.15 {}
C {capa.sym} 1040 3840 0 0 {name=CW53 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1040 3810 0 0 {name=l493 lab=G0}
C {lab_pin.sym} 1040 3870 0 0 {name=l494 lab=VSS}
C {capa.sym} 1200 3840 0 0 {name=CW54 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1200 3810 0 0 {name=l495 lab=F0}
C {lab_pin.sym} 1200 3870 0 0 {name=l496 lab=VSS}
T {The five inverting flip-flops form a Johnson ring of ten states k, with J0..J4 = O0, not O1, O2, not O3, O4.} 0 4400 0 0 0.2 0.2 {}
T {Stage 0 takes not O4 and not (I0 and I3), that is J0 = not J4 and (J0 or not J3). The ten states are unchanged,} 0 4440 0 0 0.2 0.2 {}
T {and each of the 22 others reaches them within ten CK2 cycles (three from all stages low).} 0 4480 0 0 0.2 0.2 {}
T {DIV is decoded in state 9 and TCE in states 6 to 8. MC stays low in states 5 to 7, so the three CK2} 0 4520 0 0 0.2 0.2 {}
T {cycles before DIV and the cycles after a reset release are always divide by 2.} 0 4560 0 0 0.2 0.2 {}
T {MC in state k stretches state k+1: NSEL2 selects states 1 to 4, NSEL1 states 9 and 0, NSEL0 state 8.} 0 4600 0 0 0.2 0.2 {}
T {RST forces state 5 through the keepers while the prescaler holds CK2 high, so every node has a DC state in reset.} 0 4640 0 0 0.2 0.2 {}
