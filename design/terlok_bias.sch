v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
terlok_bias.sch   bias currents and reference voltages
============================================} 0 -400 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=EN}
C {opin.sym} -300 -240 0 0 {name=p4 lab=IB_OTA}
C {opin.sym} -300 -220 0 0 {name=p5 lab=IB_PD}
C {opin.sym} -300 -200 0 0 {name=p6 lab=V_REG}
C {opin.sym} -300 -180 0 0 {name=p7 lab=V_RST}
C {opin.sym} -300 -160 0 0 {name=p8 lab=V_MID}
T {core on V_REG, beta multiplier K = 4} 0 -90 0 0 0.3 0.3 {}
C {asap7_nfet.sym} 0 0 0 0 {name=NM1A model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=x1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {4 fins: weak inversion at 2.4 uA} -40 50 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 220 0 0 0 {name=NM1B model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=x1}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 240 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=VSS}
T {stacked as NM2 for equal DIBL} 180 50 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 440 0 0 0 {name=NM2A model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 460 -30 0 1 {name=l9 lab=pb}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 460 30 0 1 {name=l11 lab=x2}
C {lab_pin.sym} 460 0 0 1 {name=l12 lab=VSS}
T {16 fins: K = 4, dV = 45 mV} 400 50 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 660 0 0 0 {name=NM2B model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 680 -30 0 1 {name=l13 lab=x2}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 680 30 0 1 {name=l15 lab=nr}
C {lab_pin.sym} 680 0 0 1 {name=l16 lab=VSS}
T {stack halves the DIBL} 620 50 0 0 0.15 0.15 {}
C {res.sym} 880 0 0 0 {name=R1 value="'20k*rscale'"}
C {lab_pin.sym} 880 -30 0 1 {name=l17 lab=nr}
C {lab_pin.sym} 880 30 0 1 {name=l18 lab=VSS}
T {20k: 2.4 uA core current} 840 50 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1100 0 0 0 {name=NP3A model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1120 -30 0 1 {name=l19 lab=V_REG}
C {lab_pin.sym} 1080 0 0 0 {name=l20 lab=pb}
C {lab_pin.sym} 1120 30 0 1 {name=l21 lab=y3}
C {lab_pin.sym} 1120 0 0 1 {name=l22 lab=V_REG}
T {2 fins, stacked: high ro} 1060 50 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1320 0 0 0 {name=NP3B model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1340 -30 0 1 {name=l23 lab=y3}
C {lab_pin.sym} 1300 0 0 0 {name=l24 lab=pb}
C {lab_pin.sym} 1340 30 0 1 {name=l25 lab=pb}
C {lab_pin.sym} 1340 0 0 1 {name=l26 lab=V_REG}
T {diode of the core mirror} 1280 50 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1540 0 0 0 {name=NP4A model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1560 -30 0 1 {name=l27 lab=V_REG}
C {lab_pin.sym} 1520 0 0 0 {name=l28 lab=pb}
C {lab_pin.sym} 1560 30 0 1 {name=l29 lab=y4}
C {lab_pin.sym} 1560 0 0 1 {name=l30 lab=V_REG}
T {matches NP3A} 1500 50 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1760 0 0 0 {name=NP4B model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1780 -30 0 1 {name=l31 lab=y4}
C {lab_pin.sym} 1740 0 0 0 {name=l32 lab=pb}
C {lab_pin.sym} 1780 30 0 1 {name=l33 lab=nb}
C {lab_pin.sym} 1780 0 0 1 {name=l34 lab=V_REG}
T {matches NP3B} 1720 50 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1980 0 0 0 {name=NS1 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2000 -30 0 1 {name=l35 lab=pb}
C {lab_pin.sym} 1960 0 0 0 {name=l36 lab=pb}
C {lab_pin.sym} 2000 30 0 1 {name=l37 lab=nb}
C {lab_pin.sym} 2000 0 0 1 {name=l38 lab=VSS}
T {core start: off once pb is near nb} 1940 50 0 0 0.15 0.15 {}
T {reference V_X = Vgs + I R, flat over temperature} 0 170 0 0 0.3 0.3 {}
C {asap7_pfet.sym} 0 260 0 0 {name=NP5A model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 230 0 1 {name=l39 lab=V_REG}
C {lab_pin.sym} -20 260 0 0 {name=l40 lab=pb}
C {lab_pin.sym} 20 290 0 1 {name=l41 lab=y5}
C {lab_pin.sym} 20 260 0 1 {name=l42 lab=V_REG}
T {2x core: 4.8 uA} -40 310 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 220 260 0 0 {name=NP5B model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 240 230 0 1 {name=l43 lab=y5}
C {lab_pin.sym} 200 260 0 0 {name=l44 lab=pb}
C {lab_pin.sym} 240 290 0 1 {name=l45 lab=vx}
C {lab_pin.sym} 240 260 0 1 {name=l46 lab=V_REG}
T {stacked as the core} 180 310 0 0 0.15 0.15 {}
C {res.sym} 440 260 0 0 {name=R2 value="'14k*rscale'"}
C {lab_pin.sym} 440 230 0 1 {name=l47 lab=vx}
C {lab_pin.sym} 440 290 0 1 {name=l48 lab=xd}
T {14k: PTAT part cancels the diode slope} 400 310 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 660 260 0 0 {name=ND model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 680 230 0 1 {name=l49 lab=xd}
C {lab_pin.sym} 640 260 0 0 {name=l50 lab=xd}
C {lab_pin.sym} 680 290 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 680 260 0 1 {name=l52 lab=VSS}
T {16 fins: weak inversion, CTAT Vgs} 620 310 0 0 0.15 0.15 {}
T {V_REG regulator, V_REG = V_X (1 + 9.8k/10.2k)} 0 430 0 0 0.3 0.3 {}
C {asap7_nfet.sym} 0 520 0 0 {name=NAT model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 490 0 1 {name=l53 lab=ta}
C {lab_pin.sym} -20 520 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 20 550 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l56 lab=VSS}
T {tail 4.8 uA from the core} -40 570 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 220 520 0 0 {name=NA1 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 240 490 0 1 {name=l57 lab=da}
C {lab_pin.sym} 200 520 0 0 {name=l58 lab=fb}
C {lab_pin.sym} 240 550 0 1 {name=l59 lab=ta}
C {lab_pin.sym} 240 520 0 1 {name=l60 lab=VSS}
T {slvt: input near 0.28 V} 180 570 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 440 520 0 0 {name=NA2 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 460 490 0 1 {name=l61 lab=ga}
C {lab_pin.sym} 420 520 0 0 {name=l62 lab=vx}
C {lab_pin.sym} 460 550 0 1 {name=l63 lab=ta}
C {lab_pin.sym} 460 520 0 1 {name=l64 lab=VSS}
T {slvt: input near 0.28 V} 400 570 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 660 520 0 0 {name=NAL1 model=pmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 680 490 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 640 520 0 0 {name=l66 lab=da}
C {lab_pin.sym} 680 550 0 1 {name=l67 lab=da}
C {lab_pin.sym} 680 520 0 1 {name=l68 lab=VDD}
T {Vsg matches the pass: low offset} 620 570 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 880 520 0 0 {name=NAL2 model=pmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 900 490 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 860 520 0 0 {name=l70 lab=da}
C {lab_pin.sym} 900 550 0 1 {name=l71 lab=ga}
C {lab_pin.sym} 900 520 0 1 {name=l72 lab=VDD}
T {matches NAL1} 840 570 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1100 520 0 0 {name=NAP model=pmos_slvt nfin=48 l=20n}
C {lab_pin.sym} 1120 490 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1080 520 0 0 {name=l74 lab=ga}
C {lab_pin.sym} 1120 550 0 1 {name=l75 lab=V_REG}
C {lab_pin.sym} 1120 520 0 1 {name=l76 lab=VDD}
T {48 fins: saturated at 115 mV drop} 1060 570 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1320 520 0 0 {name=NAEN model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1340 490 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1300 520 0 0 {name=l78 lab=EN}
C {lab_pin.sym} 1340 550 0 1 {name=l79 lab=ga}
C {lab_pin.sym} 1340 520 0 1 {name=l80 lab=VDD}
T {EN low: pass off} 1280 570 0 0 0.15 0.15 {}
C {capa.sym} 1540 520 0 0 {name=CVA value="'20p*cscale'" m=1}
C {lab_pin.sym} 1540 490 0 1 {name=l81 lab=V_REG}
C {lab_pin.sym} 1540 550 0 1 {name=l82 lab=VSS}
T {20 pF: output pole dominant} 1500 570 0 0 0.15 0.15 {}
T {divider with equal time constants, V_MID tap} 0 690 0 0 0.3 0.3 {}
C {res.sym} 0 780 0 0 {name=RDA value="'6.9k*rscale'"}
C {lab_pin.sym} 0 750 0 1 {name=l83 lab=V_REG}
C {lab_pin.sym} 0 810 0 1 {name=l84 lab=V_MID}
T {6.9k: V_MID = 0.36 V} -40 830 0 0 0.15 0.15 {}
C {res.sym} 220 780 0 0 {name=RDM value="'2.9k*rscale'"}
C {lab_pin.sym} 220 750 0 1 {name=l85 lab=V_MID}
C {lab_pin.sym} 220 810 0 1 {name=l86 lab=fb}
T {2.9k} 180 830 0 0 0.15 0.15 {}
C {res.sym} 440 780 0 0 {name=RDB value="'10.2k*rscale'"}
C {lab_pin.sym} 440 750 0 1 {name=l87 lab=fb}
C {lab_pin.sym} 440 810 0 1 {name=l88 lab=VSS}
T {10.2k: 27 uA divider} 400 830 0 0 0.15 0.15 {}
C {capa.sym} 660 780 0 0 {name=CDA value="'2.9p*cscale'" m=1}
C {lab_pin.sym} 660 750 0 1 {name=l89 lab=V_REG}
C {lab_pin.sym} 660 810 0 1 {name=l90 lab=V_MID}
T {20 ns with RDA} 620 830 0 0 0.15 0.15 {}
C {capa.sym} 880 780 0 0 {name=CDM value="'6.9p*cscale'" m=1}
C {lab_pin.sym} 880 750 0 1 {name=l91 lab=V_MID}
C {lab_pin.sym} 880 810 0 1 {name=l92 lab=fb}
T {20 ns with RDM} 840 830 0 0 0.15 0.15 {}
C {capa.sym} 1100 780 0 0 {name=CDB value="'2p*cscale'" m=1}
C {lab_pin.sym} 1100 750 0 1 {name=l93 lab=fb}
C {lab_pin.sym} 1100 810 0 1 {name=l94 lab=VSS}
T {20 ns with RDB} 1060 830 0 0 0.15 0.15 {}
T {start-up} 0 950 0 0 0.3 0.3 {}
C {asap7_pfet.sym} 0 1040 0 0 {name=NSP model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 1010 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=l96 lab=V_REG}
C {lab_pin.sym} 20 1070 0 1 {name=l97 lab=s}
C {lab_pin.sym} 20 1040 0 1 {name=l98 lab=VDD}
T {weak: trip near 0.3 V} -40 1090 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 220 1040 0 0 {name=NSN model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 240 1010 0 1 {name=l99 lab=s}
C {lab_pin.sym} 200 1040 0 0 {name=l100 lab=V_REG}
C {lab_pin.sym} 240 1070 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 240 1040 0 1 {name=l102 lab=VSS}
T {strong: trip near 0.3 V} 180 1090 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 440 1040 0 0 {name=NSA model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 460 1010 0 1 {name=l103 lab=ga}
C {lab_pin.sym} 420 1040 0 0 {name=l104 lab=s}
C {lab_pin.sym} 460 1070 0 1 {name=l105 lab=xs}
C {lab_pin.sym} 460 1040 0 1 {name=l106 lab=VSS}
T {ties ga to V_REG while V_REG is low} 400 1090 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 660 1040 0 0 {name=NSB model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 680 1010 0 1 {name=l107 lab=xs}
C {lab_pin.sym} 640 1040 0 0 {name=l108 lab=EN}
C {lab_pin.sym} 680 1070 0 1 {name=l109 lab=V_REG}
C {lab_pin.sym} 680 1040 0 1 {name=l110 lab=VSS}
T {open while EN is low} 620 1090 0 0 0.15 0.15 {}
T {output currents} 0 1210 0 0 0.3 0.3 {}
C {asap7_nfet.sym} 0 1300 0 0 {name=NOM1 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 1270 0 1 {name=l111 lab=po}
C {lab_pin.sym} -20 1300 0 0 {name=l112 lab=nb}
C {lab_pin.sym} 20 1330 0 1 {name=l113 lab=xo}
C {lab_pin.sym} 20 1300 0 1 {name=l114 lab=VSS}
T {2x core: 4.8 uA} -40 1350 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 220 1300 0 0 {name=NOM2 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 240 1270 0 1 {name=l115 lab=xo}
C {lab_pin.sym} 200 1300 0 0 {name=l116 lab=nb}
C {lab_pin.sym} 240 1330 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 240 1300 0 1 {name=l118 lab=VSS}
T {stacked as the core} 180 1350 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 440 1300 0 0 {name=NOP1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 460 1270 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 420 1300 0 0 {name=l120 lab=po}
C {lab_pin.sym} 460 1330 0 1 {name=l121 lab=yo}
C {lab_pin.sym} 460 1300 0 1 {name=l122 lab=VDD}
T {unit of the output mirror} 400 1350 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 660 1300 0 0 {name=NOP2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 680 1270 0 1 {name=l123 lab=yo}
C {lab_pin.sym} 640 1300 0 0 {name=l124 lab=po}
C {lab_pin.sym} 680 1330 0 1 {name=l125 lab=po}
C {lab_pin.sym} 680 1300 0 1 {name=l126 lab=VDD}
T {unit of the output mirror} 620 1350 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 880 1300 0 0 {name=NOPEN model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 900 1270 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 860 1300 0 0 {name=l128 lab=EN}
C {lab_pin.sym} 900 1330 0 1 {name=l129 lab=po}
C {lab_pin.sym} 900 1300 0 1 {name=l130 lab=VDD}
T {EN low: outputs off} 840 1350 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1100 1300 0 0 {name=NOA1 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1120 1270 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 1080 1300 0 0 {name=l132 lab=po}
C {lab_pin.sym} 1120 1330 0 1 {name=l133 lab=yb}
C {lab_pin.sym} 1120 1300 0 1 {name=l134 lab=VDD}
T {2 units: IB_OTA 9 uA} 1060 1350 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1320 1300 0 0 {name=NOA2 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1340 1270 0 1 {name=l135 lab=yb}
C {lab_pin.sym} 1300 1300 0 0 {name=l136 lab=po}
C {lab_pin.sym} 1340 1330 0 1 {name=l137 lab=IB_OTA}
C {lab_pin.sym} 1340 1300 0 1 {name=l138 lab=VDD}
T {2 units} 1280 1350 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1540 1300 0 0 {name=NOD1 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1560 1270 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1520 1300 0 0 {name=l140 lab=po}
C {lab_pin.sym} 1560 1330 0 1 {name=l141 lab=yp}
C {lab_pin.sym} 1560 1300 0 1 {name=l142 lab=VDD}
T {4 units: IB_PD 18 uA} 1500 1350 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1760 1300 0 0 {name=NOD2 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1780 1270 0 1 {name=l143 lab=yp}
C {lab_pin.sym} 1740 1300 0 0 {name=l144 lab=po}
C {lab_pin.sym} 1780 1330 0 1 {name=l145 lab=IB_PD}
C {lab_pin.sym} 1780 1300 0 1 {name=l146 lab=VDD}
T {4 units} 1720 1350 0 0 0.15 0.15 {}
T {V_RST regulator, V_RST = V_REG (1 + 1k/11k)} 0 1470 0 0 0.3 0.3 {}
C {asap7_nfet.sym} 0 1560 0 0 {name=NRT model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 20 1530 0 1 {name=l147 lab=tr}
C {lab_pin.sym} -20 1560 0 0 {name=l148 lab=nb}
C {lab_pin.sym} 20 1590 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 20 1560 0 1 {name=l150 lab=VSS}
T {tail 9.6 uA: gate slew at start} -40 1610 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 220 1560 0 0 {name=NR1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 240 1530 0 1 {name=l151 lab=dr}
C {lab_pin.sym} 200 1560 0 0 {name=l152 lab=fr}
C {lab_pin.sym} 240 1590 0 1 {name=l153 lab=tr}
C {lab_pin.sym} 240 1560 0 1 {name=l154 lab=VSS}
T {input pair} 180 1610 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 440 1560 0 0 {name=NR2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 460 1530 0 1 {name=l155 lab=gr}
C {lab_pin.sym} 420 1560 0 0 {name=l156 lab=V_REG}
C {lab_pin.sym} 460 1590 0 1 {name=l157 lab=tr}
C {lab_pin.sym} 460 1560 0 1 {name=l158 lab=VSS}
T {input pair} 400 1610 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 660 1560 0 0 {name=NRL1 model=pmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 680 1530 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 640 1560 0 0 {name=l160 lab=dr}
C {lab_pin.sym} 680 1590 0 1 {name=l161 lab=dr}
C {lab_pin.sym} 680 1560 0 1 {name=l162 lab=VDD}
T {density of the pass at light load} 620 1610 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 880 1560 0 0 {name=NRL2 model=pmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 900 1530 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 860 1560 0 0 {name=l164 lab=dr}
C {lab_pin.sym} 900 1590 0 1 {name=l165 lab=gr}
C {lab_pin.sym} 900 1560 0 1 {name=l166 lab=VDD}
T {matches NRL1} 840 1610 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1100 1560 0 0 {name=NRP model=pmos_slvt nfin=128 l=20n}
C {lab_pin.sym} 1120 1530 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 1080 1560 0 0 {name=l168 lab=gr}
C {lab_pin.sym} 1120 1590 0 1 {name=l169 lab=V_RST}
C {lab_pin.sym} 1120 1560 0 1 {name=l170 lab=VDD}
T {128 fins: 100 pF charged in 40 ns} 1060 1610 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1320 1560 0 0 {name=NREN model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1340 1530 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 1300 1560 0 0 {name=l172 lab=EN}
C {lab_pin.sym} 1340 1590 0 1 {name=l173 lab=gr}
C {lab_pin.sym} 1340 1560 0 1 {name=l174 lab=VDD}
T {EN low: pass off} 1280 1610 0 0 0.15 0.15 {}
C {res.sym} 1540 1560 0 0 {name=RRA value="'1k*rscale'"}
C {lab_pin.sym} 1540 1530 0 1 {name=l175 lab=V_RST}
C {lab_pin.sym} 1540 1590 0 1 {name=l176 lab=fr}
T {1k} 1500 1610 0 0 0.15 0.15 {}
C {res.sym} 1760 1560 0 0 {name=RRB value="'11k*rscale'"}
C {lab_pin.sym} 1760 1530 0 1 {name=l177 lab=fr}
C {lab_pin.sym} 1760 1590 0 1 {name=l178 lab=VSS}
T {11k: 50 uA least load} 1720 1610 0 0 0.15 0.15 {}
C {capa.sym} 1980 1560 0 0 {name=CRS value="'100p*cscale'" m=1}
C {lab_pin.sym} 1980 1530 0 1 {name=l179 lab=V_RST}
C {lab_pin.sym} 1980 1590 0 1 {name=l180 lab=VSS}
T {100 pF: 3.5 mV per precharge} 1940 1610 0 0 0.15 0.15 {}
T {wire loads} 0 1730 0 0 0.3 0.3 {}
C {capa.sym} 0 1820 0 0 {name=CW1 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 0 1790 0 1 {name=l181 lab=nb}
C {lab_pin.sym} 0 1850 0 1 {name=l182 lab=VSS}
C {capa.sym} 120 1820 0 0 {name=CW2 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 120 1790 0 1 {name=l183 lab=x1}
C {lab_pin.sym} 120 1850 0 1 {name=l184 lab=VSS}
C {capa.sym} 240 1820 0 0 {name=CW3 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 240 1790 0 1 {name=l185 lab=pb}
C {lab_pin.sym} 240 1850 0 1 {name=l186 lab=VSS}
C {capa.sym} 360 1820 0 0 {name=CW4 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 360 1790 0 1 {name=l187 lab=x2}
C {lab_pin.sym} 360 1850 0 1 {name=l188 lab=VSS}
C {capa.sym} 480 1820 0 0 {name=CW5 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 480 1790 0 1 {name=l189 lab=nr}
C {lab_pin.sym} 480 1850 0 1 {name=l190 lab=VSS}
C {capa.sym} 600 1820 0 0 {name=CW6 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 600 1790 0 1 {name=l191 lab=y3}
C {lab_pin.sym} 600 1850 0 1 {name=l192 lab=VSS}
C {capa.sym} 720 1820 0 0 {name=CW7 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 720 1790 0 1 {name=l193 lab=y4}
C {lab_pin.sym} 720 1850 0 1 {name=l194 lab=VSS}
C {capa.sym} 840 1820 0 0 {name=CW8 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 840 1790 0 1 {name=l195 lab=vx}
C {lab_pin.sym} 840 1850 0 1 {name=l196 lab=VSS}
C {capa.sym} 960 1820 0 0 {name=CW9 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 960 1790 0 1 {name=l197 lab=y5}
C {lab_pin.sym} 960 1850 0 1 {name=l198 lab=VSS}
C {capa.sym} 1080 1820 0 0 {name=CW10 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1080 1790 0 1 {name=l199 lab=xd}
C {lab_pin.sym} 1080 1850 0 1 {name=l200 lab=VSS}
C {capa.sym} 1200 1820 0 0 {name=CW11 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1200 1790 0 1 {name=l201 lab=ta}
C {lab_pin.sym} 1200 1850 0 1 {name=l202 lab=VSS}
C {capa.sym} 1320 1820 0 0 {name=CW12 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1320 1790 0 1 {name=l203 lab=da}
C {lab_pin.sym} 1320 1850 0 1 {name=l204 lab=VSS}
C {capa.sym} 0 1940 0 0 {name=CW13 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 0 1910 0 1 {name=l205 lab=ga}
C {lab_pin.sym} 0 1970 0 1 {name=l206 lab=VSS}
C {capa.sym} 120 1940 0 0 {name=CW14 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 120 1910 0 1 {name=l207 lab=fb}
C {lab_pin.sym} 120 1970 0 1 {name=l208 lab=VSS}
C {capa.sym} 240 1940 0 0 {name=CW15 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 240 1910 0 1 {name=l209 lab=s}
C {lab_pin.sym} 240 1970 0 1 {name=l210 lab=VSS}
C {capa.sym} 360 1940 0 0 {name=CW16 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 360 1910 0 1 {name=l211 lab=xs}
C {lab_pin.sym} 360 1970 0 1 {name=l212 lab=VSS}
C {capa.sym} 480 1940 0 0 {name=CW17 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 480 1910 0 1 {name=l213 lab=xo}
C {lab_pin.sym} 480 1970 0 1 {name=l214 lab=VSS}
C {capa.sym} 600 1940 0 0 {name=CW18 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 600 1910 0 1 {name=l215 lab=po}
C {lab_pin.sym} 600 1970 0 1 {name=l216 lab=VSS}
C {capa.sym} 720 1940 0 0 {name=CW19 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 720 1910 0 1 {name=l217 lab=yo}
C {lab_pin.sym} 720 1970 0 1 {name=l218 lab=VSS}
C {capa.sym} 840 1940 0 0 {name=CW20 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 840 1910 0 1 {name=l219 lab=yb}
C {lab_pin.sym} 840 1970 0 1 {name=l220 lab=VSS}
C {capa.sym} 960 1940 0 0 {name=CW21 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 960 1910 0 1 {name=l221 lab=yp}
C {lab_pin.sym} 960 1970 0 1 {name=l222 lab=VSS}
C {capa.sym} 1080 1940 0 0 {name=CW22 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1080 1910 0 1 {name=l223 lab=tr}
C {lab_pin.sym} 1080 1970 0 1 {name=l224 lab=VSS}
C {capa.sym} 1200 1940 0 0 {name=CW23 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1200 1910 0 1 {name=l225 lab=dr}
C {lab_pin.sym} 1200 1970 0 1 {name=l226 lab=VSS}
C {capa.sym} 1320 1940 0 0 {name=CW24 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1320 1910 0 1 {name=l227 lab=gr}
C {lab_pin.sym} 1320 1970 0 1 {name=l228 lab=VSS}
C {capa.sym} 0 2060 0 0 {name=CW25 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 0 2030 0 1 {name=l229 lab=fr}
C {lab_pin.sym} 0 2090 0 1 {name=l230 lab=VSS}
C {capa.sym} 120 2060 0 0 {name=CW26 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 120 2030 0 1 {name=l231 lab=IB_OTA}
C {lab_pin.sym} 120 2090 0 1 {name=l232 lab=VSS}
C {capa.sym} 240 2060 0 0 {name=CW27 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 240 2030 0 1 {name=l233 lab=IB_PD}
C {lab_pin.sym} 240 2090 0 1 {name=l234 lab=VSS}
C {capa.sym} 360 2060 0 0 {name=CW28 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 360 2030 0 1 {name=l235 lab=V_REG}
C {lab_pin.sym} 360 2090 0 1 {name=l236 lab=VSS}
C {capa.sym} 480 2060 0 0 {name=CW29 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 480 2030 0 1 {name=l237 lab=V_RST}
C {lab_pin.sym} 480 2090 0 1 {name=l238 lab=VSS}
C {capa.sym} 600 2060 0 0 {name=CW30 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 600 2030 0 1 {name=l239 lab=V_MID}
C {lab_pin.sym} 600 2090 0 1 {name=l240 lab=VSS}
