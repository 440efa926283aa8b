v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
terlok_pd.sch   charge-sampling phase detector
============================================} 0 -500 0 0 0.3 0.3 {}
C {iopin.sym} 0 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -340 0 0 {name=p3 lab=REF}
C {ipin.sym} 0 -320 0 0 {name=p4 lab=DIV}
C {ipin.sym} 0 -300 0 0 {name=p5 lab=S_R}
C {ipin.sym} 0 -280 0 0 {name=p6 lab=S_P}
C {ipin.sym} 0 -260 0 0 {name=p7 lab=IB_PD}
C {ipin.sym} 0 -240 0 0 {name=p8 lab=V_RST}
C {opin.sym} 0 -220 0 0 {name=p9 lab=VP}
T {bias replica and sink} 260 -70 0 0 0.25 0.25 {}
C {asap7_nfet.sym} 300 0 0 0 {name=NBSW model=nmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 320 -30 0 0 {name=l1 lab=IB_PD}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=XREP}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=VSS}
T {3 fins: NON at 1/32, sets X of the replica} 360 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 720 200 0 0 {name=NON model=nmos_slvt nfin=96 l=20n}
C {lab_pin.sym} 740 170 0 0 {name=l21 lab=VP}
C {lab_pin.sym} 700 200 0 0 {name=l22 lab=WIN}
C {lab_pin.sym} 740 230 0 0 {name=l23 lab=X}
C {lab_pin.sym} 740 200 0 0 {name=l24 lab=VSS}
T {96 fins: saturated to VP = 0.42 V, 60 mV drop at 0.2 V} 780 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1140 200 0 0 {name=NDUMP model=nmos_slvt nfin=96 l=20n}
C {lab_pin.sym} 1160 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1120 200 0 0 {name=l26 lab=WINB}
C {lab_pin.sym} 1160 230 0 0 {name=l27 lab=X}
C {lab_pin.sym} 1160 200 0 0 {name=l28 lab=VSS}
T {twin of NON: keeps X still while idle} 1200 240 0 0 0.15 0.15 {}
T {precharge} 260 330 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 300 400 0 0 {name=NPRE model=pmos_slvt nfin=320 l=20n}
C {lab_pin.sym} 320 370 0 0 {name=l29 lab=V_RST}
C {lab_pin.sym} 280 400 0 0 {name=l30 lab=SRB}
C {lab_pin.sym} 320 430 0 0 {name=l31 lab=VP}
C {lab_pin.sym} 320 400 0 0 {name=l32 lab=VDD}
T {320 fins: 34 ohm at ss_hot, 0.1 mV residue in 0.5 ns} 360 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 720 400 0 0 {name=NSRN model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 740 370 0 0 {name=l33 lab=SRB}
C {lab_pin.sym} 700 400 0 0 {name=l34 lab=S_R}
C {lab_pin.sym} 740 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 740 400 0 0 {name=l36 lab=VSS}
T {10 fins: precharge gate on in 20 ps} 780 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1140 400 0 0 {name=NSRP model=pmos_lvt nfin=15 l=20n}
C {lab_pin.sym} 1160 370 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1120 400 0 0 {name=l38 lab=S_R}
C {lab_pin.sym} 1160 430 0 0 {name=l39 lab=SRB}
C {lab_pin.sym} 1160 400 0 0 {name=l40 lab=VDD}
T {15 fins: release edge of the precharge} 1200 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1560 400 0 0 {name=NDUM model=pmos_slvt nfin=160 l=20n}
C {lab_pin.sym} 1580 370 0 0 {name=l41 lab=VP}
C {lab_pin.sym} 1540 400 0 0 {name=l42 lab=SRD}
C {lab_pin.sym} 1580 430 0 0 {name=l43 lab=VP}
C {lab_pin.sym} 1580 400 0 0 {name=l44 lab=VDD}
T {160 fins: half of NPRE, takes back its release charge} 1620 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 300 600 0 0 {name=NSDN model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 320 570 0 0 {name=l45 lab=SRD}
C {lab_pin.sym} 280 600 0 0 {name=l46 lab=SRB}
C {lab_pin.sym} 320 630 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l48 lab=VSS}
T {dummy gate falls as NPRE opens} 360 640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 720 600 0 0 {name=NSDP model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 740 570 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 700 600 0 0 {name=l50 lab=SRB}
C {lab_pin.sym} 740 630 0 0 {name=l51 lab=SRD}
C {lab_pin.sym} 740 600 0 0 {name=l52 lab=VDD}
T {dummy gate, after SRB} 780 640 0 0 0.15 0.15 {}
T {reference edge delay} 260 730 0 0 0.25 0.25 {}
C {asap7_nfet.sym} 300 800 0 0 {name=NR1N model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 320 770 0 0 {name=l53 lab=REFB}
C {lab_pin.sym} 280 800 0 0 {name=l54 lab=REF}
C {lab_pin.sym} 320 830 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 320 800 0 0 {name=l56 lab=VSS}
T {small input load on REF} 360 840 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 720 800 0 0 {name=NR1P model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 740 770 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 700 800 0 0 {name=l58 lab=REF}
C {lab_pin.sym} 740 830 0 0 {name=l59 lab=REFB}
C {lab_pin.sym} 740 800 0 0 {name=l60 lab=VDD}
T {balanced trip point} 780 840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1140 800 0 0 {name=ND1N model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1160 770 0 0 {name=l61 lab=DLY1}
C {lab_pin.sym} 1120 800 0 0 {name=l62 lab=REFB}
C {lab_pin.sym} 1160 830 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1160 800 0 0 {name=l64 lab=VSS}
T {slow inverter: pulse width} 1200 840 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1560 800 0 0 {name=ND1P model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1580 770 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1540 800 0 0 {name=l66 lab=REFB}
C {lab_pin.sym} 1580 830 0 0 {name=l67 lab=DLY1}
C {lab_pin.sym} 1580 800 0 0 {name=l68 lab=VDD}
T {slow inverter: pulse width} 1620 840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 300 1000 0 0 {name=ND2N model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 320 970 0 0 {name=l69 lab=REFD}
C {lab_pin.sym} 280 1000 0 0 {name=l70 lab=DLY1}
C {lab_pin.sym} 320 1030 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 320 1000 0 0 {name=l72 lab=VSS}
T {ends the REF pulse} 360 1040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 720 1000 0 0 {name=ND2P model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 740 970 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 700 1000 0 0 {name=l74 lab=DLY1}
C {lab_pin.sym} 740 1030 0 0 {name=l75 lab=REFD}
C {lab_pin.sym} 740 1000 0 0 {name=l76 lab=VDD}
T {ends the REF pulse} 780 1040 0 0 0.15 0.15 {}
T {REF-first latch} 260 1130 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 300 1200 0 0 {name=NRPRE model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 320 1170 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 280 1200 0 0 {name=l78 lab=SRB}
C {lab_pin.sym} 320 1230 0 0 {name=l79 lab=RARM}
C {lab_pin.sym} 320 1200 0 0 {name=l80 lab=VDD}
T {1 fin: idle arm, with NRTM} 360 1240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 720 1200 0 0 {name=NRSA model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 740 1170 0 0 {name=l81 lab=NR}
C {lab_pin.sym} 700 1200 0 0 {name=l82 lab=REF}
C {lab_pin.sym} 740 1230 0 0 {name=l83 lab=PSTACK}
C {lab_pin.sym} 740 1200 0 0 {name=l84 lab=VSS}
T {REF edge pulse, upper} 780 1240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1140 1200 0 0 {name=NRSB model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1160 1170 0 0 {name=l85 lab=PSTACK}
C {lab_pin.sym} 1120 1200 0 0 {name=l86 lab=REFD}
C {lab_pin.sym} 1160 1230 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1160 1200 0 0 {name=l88 lab=VSS}
T {REF edge pulse, lower} 1200 1240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1560 1200 0 0 {name=NRSP model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 1170 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1540 1200 0 0 {name=l90 lab=SPB}
C {lab_pin.sym} 1580 1230 0 0 {name=l91 lab=SARM}
C {lab_pin.sym} 1580 1200 0 0 {name=l92 lab=VDD}
T {1 fin: S_P re-arms NR in 0.1 ns} 1620 1240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 300 1400 0 0 {name=NRIN model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 320 1370 0 0 {name=l93 lab=REFSEEN}
C {lab_pin.sym} 280 1400 0 0 {name=l94 lab=NR}
C {lab_pin.sym} 320 1430 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 320 1400 0 0 {name=l96 lab=VSS}
T {latch output} 360 1440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 720 1400 0 0 {name=NRIP model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 740 1370 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 700 1400 0 0 {name=l98 lab=NR}
C {lab_pin.sym} 740 1430 0 0 {name=l99 lab=REFSEEN}
C {lab_pin.sym} 740 1400 0 0 {name=l100 lab=VDD}
T {latch output} 780 1440 0 0 0.15 0.15 {}
T {DIV latch} 260 1530 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 300 1600 0 0 {name=NDPRE model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 320 1570 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 280 1600 0 0 {name=l102 lab=SRB}
C {lab_pin.sym} 320 1630 0 0 {name=l103 lab=ND}
C {lab_pin.sym} 320 1600 0 0 {name=l104 lab=VDD}
T {arms the latch while S_R is high} 360 1640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 720 1600 0 0 {name=NDDIV model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 740 1570 0 0 {name=l105 lab=ND}
C {lab_pin.sym} 700 1600 0 0 {name=l106 lab=DIV}
C {lab_pin.sym} 740 1630 0 0 {name=l107 lab=DSTACK}
C {lab_pin.sym} 740 1600 0 0 {name=l108 lab=VSS}
T {start edge: DIV sets the latch} 780 1640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1140 1600 0 0 {name=NDARM model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1160 1570 0 0 {name=l109 lab=DSTACK}
C {lab_pin.sym} 1120 1600 0 0 {name=l110 lab=SRB}
C {lab_pin.sym} 1160 1630 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1160 1600 0 0 {name=l112 lab=VSS}
T {no window while S_R precharges} 1200 1640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1560 1600 0 0 {name=NDIN model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 1570 0 0 {name=l113 lab=DIVSEEN}
C {lab_pin.sym} 1540 1600 0 0 {name=l114 lab=ND}
C {lab_pin.sym} 1580 1630 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1580 1600 0 0 {name=l116 lab=VSS}
T {latch output} 1620 1640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 300 1800 0 0 {name=NDIP model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 320 1770 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 280 1800 0 0 {name=l118 lab=ND}
C {lab_pin.sym} 320 1830 0 0 {name=l119 lab=DIVSEEN}
C {lab_pin.sym} 320 1800 0 0 {name=l120 lab=VDD}
T {latch output} 360 1840 0 0 0.15 0.15 {}
T {window drivers} 260 1930 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 300 2000 0 0 {name=NWPA model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 320 1970 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 280 2000 0 0 {name=l122 lab=ND}
C {lab_pin.sym} 320 2030 0 0 {name=l123 lab=WSTACK}
C {lab_pin.sym} 320 2000 0 0 {name=l124 lab=VDD}
T {NOR pull-up, two in series} 360 2040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 720 2000 0 0 {name=NWPB model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 740 1970 0 0 {name=l125 lab=WSTACK}
C {lab_pin.sym} 700 2000 0 0 {name=l126 lab=REFSEEN}
C {lab_pin.sym} 740 2030 0 0 {name=l127 lab=WIN}
C {lab_pin.sym} 740 2000 0 0 {name=l128 lab=VDD}
T {NOR pull-up} 780 2040 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1140 2000 0 0 {name=NWNA model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1160 1970 0 0 {name=l129 lab=WIN}
C {lab_pin.sym} 1120 2000 0 0 {name=l130 lab=ND}
C {lab_pin.sym} 1160 2030 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1160 2000 0 0 {name=l132 lab=VSS}
T {NOR pull-down} 1200 2040 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1560 2000 0 0 {name=NWNB model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1580 1970 0 0 {name=l133 lab=WIN}
C {lab_pin.sym} 1540 2000 0 0 {name=l134 lab=REFSEEN}
C {lab_pin.sym} 1580 2030 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1580 2000 0 0 {name=l136 lab=VSS}
T {stop edge into the 96-fin gate} 1620 2040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 300 2200 0 0 {name=NBPA model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 320 2170 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 280 2200 0 0 {name=l138 lab=DIVSEEN}
C {lab_pin.sym} 320 2230 0 0 {name=l139 lab=WINB}
C {lab_pin.sym} 320 2200 0 0 {name=l140 lab=VDD}
T {NAND pull-up} 360 2240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 720 2200 0 0 {name=NBPB model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 740 2170 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 700 2200 0 0 {name=l142 lab=NR}
C {lab_pin.sym} 740 2230 0 0 {name=l143 lab=WINB}
C {lab_pin.sym} 740 2200 0 0 {name=l144 lab=VDD}
T {NAND pull-up, dump turns on} 780 2240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1140 2200 0 0 {name=NBNA model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1160 2170 0 0 {name=l145 lab=WINB}
C {lab_pin.sym} 1120 2200 0 0 {name=l146 lab=DIVSEEN}
C {lab_pin.sym} 1160 2230 0 0 {name=l147 lab=BSTACK}
C {lab_pin.sym} 1160 2200 0 0 {name=l148 lab=VSS}
T {NAND pull-down, two in series} 1200 2240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1560 2200 0 0 {name=NBNB model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1580 2170 0 0 {name=l149 lab=BSTACK}
C {lab_pin.sym} 1540 2200 0 0 {name=l150 lab=NR}
C {lab_pin.sym} 1580 2230 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1580 2200 0 0 {name=l152 lab=VSS}
T {NAND pull-down} 1620 2240 0 0 0.15 0.15 {}
T {wire loads} 260 2910 0 0 0.25 0.25 {}
C {capa.sym} 300 3000 0 0 {name=CW1 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 300 2970 0 0 {name=l153 lab=VP}
C {lab_pin.sym} 300 3030 0 0 {name=l154 lab=VSS}
C {capa.sym} 460 3000 0 0 {name=CW2 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 460 2970 0 0 {name=l155 lab=X}
C {lab_pin.sym} 460 3030 0 0 {name=l156 lab=VSS}
C {capa.sym} 620 3000 0 0 {name=CW3 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 620 2970 0 0 {name=l157 lab=XREP}
C {lab_pin.sym} 620 3030 0 0 {name=l158 lab=VSS}
C {capa.sym} 780 3000 0 0 {name=CW4 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 780 2970 0 0 {name=l159 lab=MREP}
C {lab_pin.sym} 780 3030 0 0 {name=l160 lab=VSS}
C {capa.sym} 940 3000 0 0 {name=CW5 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 940 2970 0 0 {name=l161 lab=MSINK}
C {lab_pin.sym} 940 3030 0 0 {name=l162 lab=VSS}
C {capa.sym} 1100 3000 0 0 {name=CW6 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1100 2970 0 0 {name=l163 lab=SRB}
C {lab_pin.sym} 1100 3030 0 0 {name=l164 lab=VSS}
C {capa.sym} 1260 3000 0 0 {name=CW7 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1260 2970 0 0 {name=l165 lab=SRD}
C {lab_pin.sym} 1260 3030 0 0 {name=l166 lab=VSS}
C {capa.sym} 1420 3000 0 0 {name=CW8 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1420 2970 0 0 {name=l167 lab=REFB}
C {lab_pin.sym} 1420 3030 0 0 {name=l168 lab=VSS}
C {capa.sym} 300 3120 0 0 {name=CW9 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 300 3090 0 0 {name=l169 lab=DLY1}
C {lab_pin.sym} 300 3150 0 0 {name=l170 lab=VSS}
C {capa.sym} 460 3120 0 0 {name=CW10 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 460 3090 0 0 {name=l171 lab=REFD}
C {lab_pin.sym} 460 3150 0 0 {name=l172 lab=VSS}
C {capa.sym} 620 3120 0 0 {name=CW11 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 620 3090 0 0 {name=l173 lab=NR}
C {lab_pin.sym} 620 3150 0 0 {name=l174 lab=VSS}
C {capa.sym} 780 3120 0 0 {name=CW12 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 780 3090 0 0 {name=l175 lab=PSTACK}
C {lab_pin.sym} 780 3150 0 0 {name=l176 lab=VSS}
C {capa.sym} 940 3120 0 0 {name=CW13 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 940 3090 0 0 {name=l177 lab=REFSEEN}
C {lab_pin.sym} 940 3150 0 0 {name=l178 lab=VSS}
C {capa.sym} 1100 3120 0 0 {name=CW14 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1100 3090 0 0 {name=l179 lab=ND}
C {lab_pin.sym} 1100 3150 0 0 {name=l180 lab=VSS}
C {capa.sym} 1260 3120 0 0 {name=CW15 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1260 3090 0 0 {name=l181 lab=DSTACK}
C {lab_pin.sym} 1260 3150 0 0 {name=l182 lab=VSS}
C {capa.sym} 1420 3120 0 0 {name=CW16 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1420 3090 0 0 {name=l183 lab=DIVSEEN}
C {lab_pin.sym} 1420 3150 0 0 {name=l184 lab=VSS}
C {capa.sym} 300 3240 0 0 {name=CW17 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 300 3210 0 0 {name=l185 lab=WSTACK}
C {lab_pin.sym} 300 3270 0 0 {name=l186 lab=VSS}
C {capa.sym} 460 3240 0 0 {name=CW18 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 460 3210 0 0 {name=l187 lab=WIN}
C {lab_pin.sym} 460 3270 0 0 {name=l188 lab=VSS}
C {capa.sym} 620 3240 0 0 {name=CW19 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 620 3210 0 0 {name=l189 lab=BSTACK}
C {lab_pin.sym} 620 3270 0 0 {name=l190 lab=VSS}
C {capa.sym} 780 3240 0 0 {name=CW20 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 780 3210 0 0 {name=l191 lab=WINB}
C {lab_pin.sym} 780 3270 0 0 {name=l192 lab=VSS}
T {REF capture after S_P} 260 3530 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 300 3600 0 0 {name=NRTM model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 320 3570 0 0 {name=l193 lab=RARM}
C {lab_pin.sym} 280 3600 0 0 {name=l194 lab=TMD}
C {lab_pin.sym} 320 3630 0 0 {name=l195 lab=NR}
C {lab_pin.sym} 320 3600 0 0 {name=l196 lab=VDD}
T {1 fin: idle arm once the timer runs out} 360 3640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 720 3600 0 0 {name=NRSD model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 740 3570 0 0 {name=l197 lab=SARM}
C {lab_pin.sym} 700 3600 0 0 {name=l198 lab=DIVSEEN}
C {lab_pin.sym} 740 3630 0 0 {name=l199 lab=NR}
C {lab_pin.sym} 740 3600 0 0 {name=l200 lab=VDD}
T {1 fin: re-arms only once the window is shut} 780 3640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1140 3600 0 0 {name=NDSP model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1160 3570 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 1120 3600 0 0 {name=l202 lab=SPB}
C {lab_pin.sym} 1160 3630 0 0 {name=l203 lab=ND}
C {lab_pin.sym} 1160 3600 0 0 {name=l204 lab=VDD}
T {2 fins: S_P shuts the window, 12 gate fins on ND} 1200 3640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1560 3600 0 0 {name=NSBN model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 3570 0 0 {name=l205 lab=SPB}
C {lab_pin.sym} 1540 3600 0 0 {name=l206 lab=S_P}
C {lab_pin.sym} 1580 3630 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 1580 3600 0 0 {name=l208 lab=VSS}
T {1 fin: SPB into three gates} 1620 3640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 300 3800 0 0 {name=NSBP model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 320 3770 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 280 3800 0 0 {name=l210 lab=S_P}
C {lab_pin.sym} 320 3830 0 0 {name=l211 lab=SPB}
C {lab_pin.sym} 320 3800 0 0 {name=l212 lab=VDD}
T {2 fins: SPB falls with S_P} 360 3840 0 0 0.15 0.15 {}
T {idle timer} 260 3930 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 300 4000 0 0 {name=NTMP model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 320 3970 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 280 4000 0 0 {name=l214 lab=S_R}
C {lab_pin.sym} 320 4030 0 0 {name=l215 lab=TM}
C {lab_pin.sym} 320 4000 0 0 {name=l216 lab=VDD}
T {2 fins: recharges C_TM within the 2.7 ns that S_R is low} 360 4040 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 720 4000 0 0 {name=NTMN model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 740 3970 0 0 {name=l217 lab=TM}
C {lab_pin.sym} 700 4000 0 0 {name=l218 lab=S_R}
C {lab_pin.sym} 740 4030 0 0 {name=l219 lab=TMS}
C {lab_pin.sym} 740 4000 0 0 {name=l220 lab=VSS}
T {1 fin: timer runs while S_R is high} 780 4040 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1140 4000 0 0 {name=NTMA model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1160 3970 0 0 {name=l221 lab=TMS}
C {lab_pin.sym} 1120 4000 0 0 {name=l222 lab=IB_PD}
C {lab_pin.sym} 1160 4030 0 0 {name=l223 lab=TMT}
C {lab_pin.sym} 1160 4000 0 0 {name=l224 lab=VSS}
T {1 fin, stacked like NBA and NBB: IB_PD/6} 1200 4040 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1560 4000 0 0 {name=NTMB model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 3970 0 0 {name=l225 lab=TMT}
C {lab_pin.sym} 1540 4000 0 0 {name=l226 lab=IB_PD}
C {lab_pin.sym} 1580 4030 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 1580 4000 0 0 {name=l228 lab=VSS}
T {1 fin, stacked like NBA and NBB: IB_PD/6} 1620 4040 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 300 4200 0 0 {name=NTBN model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 320 4170 0 0 {name=l229 lab=TMB}
C {lab_pin.sym} 280 4200 0 0 {name=l230 lab=TM}
C {lab_pin.sym} 320 4230 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 320 4200 0 0 {name=l232 lab=VSS}
T {1 fin: timer buffer} 360 4240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 720 4200 0 0 {name=NTBP model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 740 4170 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 700 4200 0 0 {name=l234 lab=TM}
C {lab_pin.sym} 740 4230 0 0 {name=l235 lab=TMB}
C {lab_pin.sym} 740 4200 0 0 {name=l236 lab=VDD}
T {1 fin: timer buffer} 780 4240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1140 4200 0 0 {name=NTDN model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1160 4170 0 0 {name=l237 lab=TMD}
C {lab_pin.sym} 1120 4200 0 0 {name=l238 lab=TMB}
C {lab_pin.sym} 1160 4230 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 1160 4200 0 0 {name=l240 lab=VSS}
T {1 fin: timer buffer} 1200 4240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1560 4200 0 0 {name=NTDP model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1580 4170 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 1540 4200 0 0 {name=l242 lab=TMB}
C {lab_pin.sym} 1580 4230 0 0 {name=l243 lab=TMD}
C {lab_pin.sym} 1580 4200 0 0 {name=l244 lab=VDD}
T {1 fin: timer buffer} 1620 4240 0 0 0.15 0.15 {}
C {capa.sym} 300 4400 0 0 {name=CTM value="'40f*cscale'" m=1}
C {lab_pin.sym} 300 4370 0 0 {name=l245 lab=TM}
C {lab_pin.sym} 300 4430 0 0 {name=l246 lab=VSS}
T {C_TM: runs out 2.5 ns or more after S_R rises, past the 1.36 ns precharge} 320 4440 0 0 0.15 0.15 {}
T {wire loads, capture and timer} 260 4530 0 0 0.25 0.25 {}
C {capa.sym} 300 4600 0 0 {name=CW21 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 300 4570 0 0 {name=l247 lab=RARM}
C {lab_pin.sym} 300 4630 0 0 {name=l248 lab=VSS}
C {capa.sym} 460 4600 0 0 {name=CW22 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 460 4570 0 0 {name=l249 lab=SARM}
C {lab_pin.sym} 460 4630 0 0 {name=l250 lab=VSS}
C {capa.sym} 620 4600 0 0 {name=CW23 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 620 4570 0 0 {name=l251 lab=SPB}
C {lab_pin.sym} 620 4630 0 0 {name=l252 lab=VSS}
C {capa.sym} 780 4600 0 0 {name=CW24 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 780 4570 0 0 {name=l253 lab=TM}
C {lab_pin.sym} 780 4630 0 0 {name=l254 lab=VSS}
C {capa.sym} 940 4600 0 0 {name=CW25 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 940 4570 0 0 {name=l255 lab=TMS}
C {lab_pin.sym} 940 4630 0 0 {name=l256 lab=VSS}
C {capa.sym} 1100 4600 0 0 {name=CW26 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1100 4570 0 0 {name=l257 lab=TMT}
C {lab_pin.sym} 1100 4630 0 0 {name=l258 lab=VSS}
C {capa.sym} 1260 4600 0 0 {name=CW27 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1260 4570 0 0 {name=l259 lab=TMB}
C {lab_pin.sym} 1260 4630 0 0 {name=l260 lab=VSS}
C {capa.sym} 1420 4600 0 0 {name=CW28 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1420 4570 0 0 {name=l261 lab=TMD}
C {lab_pin.sym} 1420 4630 0 0 {name=l262 lab=VSS}
T {sink gate filter} 0 4800 0 0 0.3 0.3 {}
C {res.sym} 0 4900 0 0 {name=RGS value="'100k*rscale'"}
C {lab_pin.sym} 0 4870 0 1 {name=lgs1 lab=IB_PD}
C {lab_pin.sym} 0 4930 0 1 {name=lgs2 lab=GS}
T {100k with CGS: pole at 0.8 MHz, keeps the bias core noise off the 33x sink} -40 4950 0 0 0.15 0.15 {}
C {capa.sym} 220 4900 0 0 {name=CGS value="'2p*cscale'" m=1}
C {lab_pin.sym} 220 4870 0 1 {name=lgs3 lab=GS}
C {lab_pin.sym} 220 4930 0 1 {name=lgs4 lab=VSS}
T {2 pF: filter pole with RGS, settled 1 us after EN} 180 4950 0 0 0.15 0.15 {}
C {capa.sym} 440 4900 0 0 {name=CW29 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 440 4870 0 1 {name=lgs5 lab=GS}
C {lab_pin.sym} 440 4930 0 1 {name=lgs6 lab=VSS}
T {mirror unit arrays} 260 5130 0 0 0.25 0.25 {}
T {six 1-fin units a level: 3.3 uA per fin, Vdsat near 0.1 V} 260 5160 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 300 5240 0 0 {name=NBA1 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 320 5210 0 0 {name=lba1d lab=XREP}
C {lab_pin.sym} 280 5240 0 0 {name=lba1g lab=IB_PD}
C {lab_pin.sym} 320 5270 0 0 {name=lba1s lab=MREP}
C {lab_pin.sym} 320 5240 0 0 {name=lba1b lab=VSS}
C {asap7_nfet.sym} 300 5400 0 0 {name=NBB1 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 320 5370 0 0 {name=lbb1d lab=MREP}
C {lab_pin.sym} 280 5400 0 0 {name=lbb1g lab=IB_PD}
C {lab_pin.sym} 320 5430 0 0 {name=lbb1s lab=VSS}
C {lab_pin.sym} 320 5400 0 0 {name=lbb1b lab=VSS}
C {asap7_nfet.sym} 520 5240 0 0 {name=NBA2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 5210 0 0 {name=lba2d lab=XREP}
C {lab_pin.sym} 500 5240 0 0 {name=lba2g lab=IB_PD}
C {lab_pin.sym} 540 5270 0 0 {name=lba2s lab=MREP}
C {lab_pin.sym} 540 5240 0 0 {name=lba2b lab=VSS}
C {asap7_nfet.sym} 520 5400 0 0 {name=NBB2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 5370 0 0 {name=lbb2d lab=MREP}
C {lab_pin.sym} 500 5400 0 0 {name=lbb2g lab=IB_PD}
C {lab_pin.sym} 540 5430 0 0 {name=lbb2s lab=VSS}
C {lab_pin.sym} 540 5400 0 0 {name=lbb2b lab=VSS}
C {asap7_nfet.sym} 740 5240 0 0 {name=NBA3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 760 5210 0 0 {name=lba3d lab=XREP}
C {lab_pin.sym} 720 5240 0 0 {name=lba3g lab=IB_PD}
C {lab_pin.sym} 760 5270 0 0 {name=lba3s lab=MREP}
C {lab_pin.sym} 760 5240 0 0 {name=lba3b lab=VSS}
C {asap7_nfet.sym} 740 5400 0 0 {name=NBB3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 760 5370 0 0 {name=lbb3d lab=MREP}
C {lab_pin.sym} 720 5400 0 0 {name=lbb3g lab=IB_PD}
C {lab_pin.sym} 760 5430 0 0 {name=lbb3s lab=VSS}
C {lab_pin.sym} 760 5400 0 0 {name=lbb3b lab=VSS}
C {asap7_nfet.sym} 960 5240 0 0 {name=NBA4 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 5210 0 0 {name=lba4d lab=XREP}
C {lab_pin.sym} 940 5240 0 0 {name=lba4g lab=IB_PD}
C {lab_pin.sym} 980 5270 0 0 {name=lba4s lab=MREP}
C {lab_pin.sym} 980 5240 0 0 {name=lba4b lab=VSS}
C {asap7_nfet.sym} 960 5400 0 0 {name=NBB4 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 5370 0 0 {name=lbb4d lab=MREP}
C {lab_pin.sym} 940 5400 0 0 {name=lbb4g lab=IB_PD}
C {lab_pin.sym} 980 5430 0 0 {name=lbb4s lab=VSS}
C {lab_pin.sym} 980 5400 0 0 {name=lbb4b lab=VSS}
C {asap7_nfet.sym} 1180 5240 0 0 {name=NBA5 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1200 5210 0 0 {name=lba5d lab=XREP}
C {lab_pin.sym} 1160 5240 0 0 {name=lba5g lab=IB_PD}
C {lab_pin.sym} 1200 5270 0 0 {name=lba5s lab=MREP}
C {lab_pin.sym} 1200 5240 0 0 {name=lba5b lab=VSS}
C {asap7_nfet.sym} 1180 5400 0 0 {name=NBB5 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1200 5370 0 0 {name=lbb5d lab=MREP}
C {lab_pin.sym} 1160 5400 0 0 {name=lbb5g lab=IB_PD}
C {lab_pin.sym} 1200 5430 0 0 {name=lbb5s lab=VSS}
C {lab_pin.sym} 1200 5400 0 0 {name=lbb5b lab=VSS}
C {asap7_nfet.sym} 1400 5240 0 0 {name=NBA6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1420 5210 0 0 {name=lba6d lab=XREP}
C {lab_pin.sym} 1380 5240 0 0 {name=lba6g lab=IB_PD}
C {lab_pin.sym} 1420 5270 0 0 {name=lba6s lab=MREP}
C {lab_pin.sym} 1420 5240 0 0 {name=lba6b lab=VSS}
C {asap7_nfet.sym} 1400 5400 0 0 {name=NBB6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1420 5370 0 0 {name=lbb6d lab=MREP}
C {lab_pin.sym} 1380 5400 0 0 {name=lbb6g lab=IB_PD}
C {lab_pin.sym} 1420 5430 0 0 {name=lbb6s lab=VSS}
C {lab_pin.sym} 1420 5400 0 0 {name=lbb6b lab=VSS}
T {sink: 8 units of 25 fins a level, 33.3 x the diode, mean window current 32 x IB_PD} 260 5560 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 300 5640 0 0 {name=NSA1 model=nmos_lvt nfin=25 l=20n}
C {lab_pin.sym} 320 5610 0 0 {name=lsa1d lab=X}
C {lab_pin.sym} 280 5640 0 0 {name=lsa1g lab=GS}
C {lab_pin.sym} 320 5670 0 0 {name=lsa1s lab=MSINK}
C {lab_pin.sym} 320 5640 0 0 {name=lsa1b lab=VSS}
C {asap7_nfet.sym} 300 5800 0 0 {name=NSB1 model=nmos_lvt nfin=25 l=20n}
C {lab_pin.sym} 320 5770 0 0 {name=lsb1d lab=MSINK}
C {lab_pin.sym} 280 5800 0 0 {name=lsb1g lab=GS}
C {lab_pin.sym} 320 5830 0 0 {name=lsb1s lab=VSS}
C {lab_pin.sym} 320 5800 0 0 {name=lsb1b lab=VSS}
C {asap7_nfet.sym} 520 5640 0 0 {name=NSA2 model=nmos_lvt nfin=25 l=20n}
C {lab_pin.sym} 540 5610 0 0 {name=lsa2d lab=X}
C {lab_pin.sym} 500 5640 0 0 {name=lsa2g lab=GS}
C {lab_pin.sym} 540 5670 0 0 {name=lsa2s lab=MSINK}
C {lab_pin.sym} 540 5640 0 0 {name=lsa2b lab=VSS}
C {asap7_nfet.sym} 520 5800 0 0 {name=NSB2 model=nmos_lvt nfin=25 l=20n}
C {lab_pin.sym} 540 5770 0 0 {name=lsb2d lab=MSINK}
C {lab_pin.sym} 500 5800 0 0 {name=lsb2g lab=GS}
C {lab_pin.sym} 540 5830 0 0 {name=lsb2s lab=VSS}
C {lab_pin.sym} 540 5800 0 0 {name=lsb2b lab=VSS}
C {asap7_nfet.sym} 740 5640 0 0 {name=NSA3 model=nmos_lvt nfin=25 l=20n}
C {lab_pin.sym} 760 5610 0 0 {name=lsa3d lab=X}
C {lab_pin.sym} 720 5640 0 0 {name=lsa3g lab=GS}
C {lab_pin.sym} 760 5670 0 0 {name=lsa3s lab=MSINK}
C {lab_pin.sym} 760 5640 0 0 {name=lsa3b lab=VSS}
C {asap7_nfet.sym} 740 5800 0 0 {name=NSB3 model=nmos_lvt nfin=25 l=20n}
C {lab_pin.sym} 760 5770 0 0 {name=lsb3d lab=MSINK}
C {lab_pin.sym} 720 5800 0 0 {name=lsb3g lab=GS}
C {lab_pin.sym} 760 5830 0 0 {name=lsb3s lab=VSS}
C {lab_pin.sym} 760 5800 0 0 {name=lsb3b lab=VSS}
C {asap7_nfet.sym} 960 5640 0 0 {name=NSA4 model=nmos_lvt nfin=25 l=20n}
C {lab_pin.sym} 980 5610 0 0 {name=lsa4d lab=X}
C {lab_pin.sym} 940 5640 0 0 {name=lsa4g lab=GS}
C {lab_pin.sym} 980 5670 0 0 {name=lsa4s lab=MSINK}
C {lab_pin.sym} 980 5640 0 0 {name=lsa4b lab=VSS}
C {asap7_nfet.sym} 960 5800 0 0 {name=NSB4 model=nmos_lvt nfin=25 l=20n}
C {lab_pin.sym} 980 5770 0 0 {name=lsb4d lab=MSINK}
C {lab_pin.sym} 940 5800 0 0 {name=lsb4g lab=GS}
C {lab_pin.sym} 980 5830 0 0 {name=lsb4s lab=VSS}
C {lab_pin.sym} 980 5800 0 0 {name=lsb4b lab=VSS}
C {asap7_nfet.sym} 1180 5640 0 0 {name=NSA5 model=nmos_lvt nfin=25 l=20n}
C {lab_pin.sym} 1200 5610 0 0 {name=lsa5d lab=X}
C {lab_pin.sym} 1160 5640 0 0 {name=lsa5g lab=GS}
C {lab_pin.sym} 1200 5670 0 0 {name=lsa5s lab=MSINK}
C {lab_pin.sym} 1200 5640 0 0 {name=lsa5b lab=VSS}
C {asap7_nfet.sym} 1180 5800 0 0 {name=NSB5 model=nmos_lvt nfin=25 l=20n}
C {lab_pin.sym} 1200 5770 0 0 {name=lsb5d lab=MSINK}
C {lab_pin.sym} 1160 5800 0 0 {name=lsb5g lab=GS}
C {lab_pin.sym} 1200 5830 0 0 {name=lsb5s lab=VSS}
C {lab_pin.sym} 1200 5800 0 0 {name=lsb5b lab=VSS}
C {asap7_nfet.sym} 1400 5640 0 0 {name=NSA6 model=nmos_lvt nfin=25 l=20n}
C {lab_pin.sym} 1420 5610 0 0 {name=lsa6d lab=X}
C {lab_pin.sym} 1380 5640 0 0 {name=lsa6g lab=GS}
C {lab_pin.sym} 1420 5670 0 0 {name=lsa6s lab=MSINK}
C {lab_pin.sym} 1420 5640 0 0 {name=lsa6b lab=VSS}
C {asap7_nfet.sym} 1400 5800 0 0 {name=NSB6 model=nmos_lvt nfin=25 l=20n}
C {lab_pin.sym} 1420 5770 0 0 {name=lsb6d lab=MSINK}
C {lab_pin.sym} 1380 5800 0 0 {name=lsb6g lab=GS}
C {lab_pin.sym} 1420 5830 0 0 {name=lsb6s lab=VSS}
C {lab_pin.sym} 1420 5800 0 0 {name=lsb6b lab=VSS}
C {asap7_nfet.sym} 1620 5640 0 0 {name=NSA7 model=nmos_lvt nfin=25 l=20n}
C {lab_pin.sym} 1640 5610 0 0 {name=lsa7d lab=X}
C {lab_pin.sym} 1600 5640 0 0 {name=lsa7g lab=GS}
C {lab_pin.sym} 1640 5670 0 0 {name=lsa7s lab=MSINK}
C {lab_pin.sym} 1640 5640 0 0 {name=lsa7b lab=VSS}
C {asap7_nfet.sym} 1620 5800 0 0 {name=NSB7 model=nmos_lvt nfin=25 l=20n}
C {lab_pin.sym} 1640 5770 0 0 {name=lsb7d lab=MSINK}
C {lab_pin.sym} 1600 5800 0 0 {name=lsb7g lab=GS}
C {lab_pin.sym} 1640 5830 0 0 {name=lsb7s lab=VSS}
C {lab_pin.sym} 1640 5800 0 0 {name=lsb7b lab=VSS}
C {asap7_nfet.sym} 1840 5640 0 0 {name=NSA8 model=nmos_lvt nfin=25 l=20n}
C {lab_pin.sym} 1860 5610 0 0 {name=lsa8d lab=X}
C {lab_pin.sym} 1820 5640 0 0 {name=lsa8g lab=GS}
C {lab_pin.sym} 1860 5670 0 0 {name=lsa8s lab=MSINK}
C {lab_pin.sym} 1860 5640 0 0 {name=lsa8b lab=VSS}
C {asap7_nfet.sym} 1840 5800 0 0 {name=NSB8 model=nmos_lvt nfin=25 l=20n}
C {lab_pin.sym} 1860 5770 0 0 {name=lsb8d lab=MSINK}
C {lab_pin.sym} 1820 5800 0 0 {name=lsb8g lab=GS}
C {lab_pin.sym} 1860 5830 0 0 {name=lsb8s lab=VSS}
C {lab_pin.sym} 1860 5800 0 0 {name=lsb8b lab=VSS}
T {stacked gate: output resistance for the 0.2 V end} 260 5860 0 0 0.15 0.15 {}
