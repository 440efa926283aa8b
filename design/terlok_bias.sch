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
C {res.sym} 880 0 0 0 {name=R1 value="'20k*rscale'"}
C {lab_pin.sym} 880 -30 0 1 {name=l17 lab=nr}
C {lab_pin.sym} 880 30 0 1 {name=l18 lab=VSS}
T {20k: 2.4 uA core current} 840 50 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1980 0 0 0 {name=NS1 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2000 -30 0 1 {name=l35 lab=pb}
C {lab_pin.sym} 1960 0 0 0 {name=l36 lab=pb}
C {lab_pin.sym} 2000 30 0 1 {name=l37 lab=nb}
C {lab_pin.sym} 2000 0 0 1 {name=l38 lab=VSS}
T {core start: off once pb is near nb} 1940 50 0 0 0.15 0.15 {}
T {V_REG pass device} 0 430 0 0 0.3 0.3 {}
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
C {asap7_nfet.sym} 220 1560 0 0 {name=NR1A model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 240 1530 0 1 {name=l11001 lab=dr}
C {lab_pin.sym} 200 1560 0 0 {name=l11002 lab=fr}
C {lab_pin.sym} 240 1590 0 1 {name=l11003 lab=nr1s}
C {lab_pin.sym} 240 1560 0 1 {name=l11004 lab=VSS}
T {input pair} 180 1610 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 220 1690 0 0 {name=NR1B model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 240 1660 0 1 {name=l11005 lab=nr1s}
C {lab_pin.sym} 200 1690 0 0 {name=l11006 lab=fr}
C {lab_pin.sym} 240 1720 0 1 {name=l11007 lab=tr}
C {lab_pin.sym} 240 1690 0 1 {name=l11008 lab=VSS}
T {stacked for gain} 180 1740 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 440 1560 0 0 {name=NR2A model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 460 1530 0 1 {name=l11009 lab=gr}
C {lab_pin.sym} 420 1560 0 0 {name=l11010 lab=vrf}
C {lab_pin.sym} 460 1590 0 1 {name=l11011 lab=nr2s}
C {lab_pin.sym} 460 1560 0 1 {name=l11012 lab=VSS}
T {input pair} 400 1610 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 440 1690 0 0 {name=NR2B model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 460 1660 0 1 {name=l11013 lab=nr2s}
C {lab_pin.sym} 420 1690 0 0 {name=l11014 lab=vrf}
C {lab_pin.sym} 460 1720 0 1 {name=l11015 lab=tr}
C {lab_pin.sym} 460 1690 0 1 {name=l11016 lab=VSS}
T {stacked with NR2A} 400 1740 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 660 1560 0 0 {name=NRL1A model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 680 1530 0 1 {name=l11017 lab=VDD}
C {lab_pin.sym} 640 1560 0 0 {name=l11018 lab=dr}
C {lab_pin.sym} 680 1590 0 1 {name=l11019 lab=nrl1s}
C {lab_pin.sym} 680 1560 0 1 {name=l11020 lab=VDD}
T {density of the pass at light load} 620 1610 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 660 1690 0 0 {name=NRL1B model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 680 1660 0 1 {name=l11021 lab=nrl1s}
C {lab_pin.sym} 640 1690 0 0 {name=l11022 lab=dr}
C {lab_pin.sym} 680 1720 0 1 {name=l11023 lab=dr}
C {lab_pin.sym} 680 1690 0 1 {name=l11024 lab=VDD}
T {stacked for output resistance} 620 1740 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 880 1560 0 0 {name=NRL2A model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 900 1530 0 1 {name=l11025 lab=VDD}
C {lab_pin.sym} 860 1560 0 0 {name=l11026 lab=dr}
C {lab_pin.sym} 900 1590 0 1 {name=l11027 lab=nrl2s}
C {lab_pin.sym} 900 1560 0 1 {name=l11028 lab=VDD}
T {matches NRL1A} 840 1610 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 880 1690 0 0 {name=NRL2B model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 900 1660 0 1 {name=l11029 lab=nrl2s}
C {lab_pin.sym} 860 1690 0 0 {name=l11030 lab=dr}
C {lab_pin.sym} 900 1720 0 1 {name=l11031 lab=gr}
C {lab_pin.sym} 900 1690 0 1 {name=l11032 lab=VDD}
T {stacked with NRL2A} 840 1740 0 0 0.15 0.15 {}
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
C {lab_pin.sym} 840 1790 0 1 {name=l195 lab=q}
C {lab_pin.sym} 840 1850 0 1 {name=l196 lab=VSS}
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
C {capa.sym} 1320 2060 0 0 {name=CW35 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1320 2030 0 1 {name=l1611 lab=mr}
C {lab_pin.sym} 1320 2090 0 1 {name=l1612 lab=VSS}
C {capa.sym} 0 2180 0 0 {name=CW36 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 0 2150 0 1 {name=l1613 lab=tb}
C {lab_pin.sym} 0 2210 0 1 {name=l1614 lab=VSS}
C {capa.sym} 120 2180 0 0 {name=CW37 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 120 2150 0 1 {name=l1615 lab=db}
C {lab_pin.sym} 120 2210 0 1 {name=l1616 lab=VSS}
C {capa.sym} 240 2180 0 0 {name=CW38 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 240 2150 0 1 {name=l1617 lab=gb}
C {lab_pin.sym} 240 2210 0 1 {name=l1618 lab=VSS}
T {V_MID buffer} 0 2410 0 0 0.3 0.3 {}
C {asap7_nfet.sym} 0 2500 0 0 {name=NBT model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 2470 0 1 {name=l1401 lab=tb}
C {lab_pin.sym} -20 2500 0 0 {name=l1402 lab=nb}
C {lab_pin.sym} 20 2530 0 1 {name=l1403 lab=VSS}
C {lab_pin.sym} 20 2500 0 1 {name=l1404 lab=VSS}
T {tail 4.8 uA from the core} -40 2550 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 220 2500 0 0 {name=NB1A model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 240 2470 0 1 {name=l12001 lab=db}
C {lab_pin.sym} 200 2500 0 0 {name=l12002 lab=V_MID}
C {lab_pin.sym} 240 2530 0 1 {name=l12003 lab=nb1s}
C {lab_pin.sym} 240 2500 0 1 {name=l12004 lab=VSS}
T {input pair, feedback side} 180 2550 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 220 2630 0 0 {name=NB1B model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 240 2600 0 1 {name=l12005 lab=nb1s}
C {lab_pin.sym} 200 2630 0 0 {name=l12006 lab=V_MID}
C {lab_pin.sym} 240 2660 0 1 {name=l12007 lab=tb}
C {lab_pin.sym} 240 2630 0 1 {name=l12008 lab=VSS}
T {stacked for gain} 180 2680 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 440 2500 0 0 {name=NB2A model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 460 2470 0 1 {name=l12009 lab=gb}
C {lab_pin.sym} 420 2500 0 0 {name=l12010 lab=mr}
C {lab_pin.sym} 460 2530 0 1 {name=l12011 lab=nb2s}
C {lab_pin.sym} 460 2500 0 1 {name=l12012 lab=VSS}
T {input pair, tap side} 400 2550 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 440 2630 0 0 {name=NB2B model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 460 2600 0 1 {name=l12013 lab=nb2s}
C {lab_pin.sym} 420 2630 0 0 {name=l12014 lab=mr}
C {lab_pin.sym} 460 2660 0 1 {name=l12015 lab=tb}
C {lab_pin.sym} 460 2630 0 1 {name=l12016 lab=VSS}
T {stacked with NB2A} 400 2680 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 660 2500 0 0 {name=NBL1A model=pmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 680 2470 0 1 {name=l12017 lab=VDD}
C {lab_pin.sym} 640 2500 0 0 {name=l12018 lab=db}
C {lab_pin.sym} 680 2530 0 1 {name=l12019 lab=nbl1s}
C {lab_pin.sym} 680 2500 0 1 {name=l12020 lab=VDD}
T {density of the pass} 620 2550 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 660 2630 0 0 {name=NBL1B model=pmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 680 2600 0 1 {name=l12021 lab=nbl1s}
C {lab_pin.sym} 640 2630 0 0 {name=l12022 lab=db}
C {lab_pin.sym} 680 2660 0 1 {name=l12023 lab=db}
C {lab_pin.sym} 680 2630 0 1 {name=l12024 lab=VDD}
T {stacked for output resistance} 620 2680 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 880 2500 0 0 {name=NBL2A model=pmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 900 2470 0 1 {name=l12025 lab=VDD}
C {lab_pin.sym} 860 2500 0 0 {name=l12026 lab=db}
C {lab_pin.sym} 900 2530 0 1 {name=l12027 lab=nbl2s}
C {lab_pin.sym} 900 2500 0 1 {name=l12028 lab=VDD}
T {matches NBL1A} 840 2550 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 880 2630 0 0 {name=NBL2B model=pmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 900 2600 0 1 {name=l12029 lab=nbl2s}
C {lab_pin.sym} 860 2630 0 0 {name=l12030 lab=db}
C {lab_pin.sym} 900 2660 0 1 {name=l12031 lab=gb}
C {lab_pin.sym} 900 2630 0 1 {name=l12032 lab=VDD}
T {stacked with NBL2A} 840 2680 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1100 2500 0 0 {name=NBP model=pmos_slvt nfin=32 l=20n}
C {lab_pin.sym} 1120 2470 0 1 {name=l1421 lab=VDD}
C {lab_pin.sym} 1080 2500 0 0 {name=l1422 lab=gb}
C {lab_pin.sym} 1120 2530 0 1 {name=l1423 lab=V_MID}
C {lab_pin.sym} 1120 2500 0 1 {name=l1424 lab=VDD}
T {from VDD: hold charge misses V_REG} 1060 2550 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1320 2500 0 0 {name=NBEN model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1340 2470 0 1 {name=l1425 lab=VDD}
C {lab_pin.sym} 1300 2500 0 0 {name=l1426 lab=EN}
C {lab_pin.sym} 1340 2530 0 1 {name=l1427 lab=gb}
C {lab_pin.sym} 1340 2500 0 1 {name=l1428 lab=VDD}
T {EN low: pass off} 1280 2550 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1540 2500 0 0 {name=NBS model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 1560 2470 0 1 {name=l1429 lab=V_MID}
C {lab_pin.sym} 1520 2500 0 0 {name=l1430 lab=nb}
C {lab_pin.sym} 1560 2530 0 1 {name=l1431 lab=VSS}
C {lab_pin.sym} 1560 2500 0 1 {name=l1432 lab=VSS}
T {sink 40 uA: pass gm holds V_MID} 1500 2550 0 0 0.15 0.15 {}
C {capa.sym} 1760 2500 0 0 {name=CBM value="'10p*cscale'" m=1}
C {lab_pin.sym} 1760 2470 0 1 {name=l1433 lab=V_MID}
C {lab_pin.sym} 1760 2530 0 1 {name=l1434 lab=VSS}
T {10 pF: output pole dominant} 1720 2550 0 0 0.15 0.15 {}
C {capa.sym} 600 2180 0 0 {name=CW41 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 600 2150 0 1 {name=l1625 lab=nr1s}
C {lab_pin.sym} 600 2210 0 1 {name=l1626 lab=VSS}
C {capa.sym} 720 2180 0 0 {name=CW42 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 720 2150 0 1 {name=l1627 lab=nr2s}
C {lab_pin.sym} 720 2210 0 1 {name=l1628 lab=VSS}
C {capa.sym} 840 2180 0 0 {name=CW43 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 840 2150 0 1 {name=l1629 lab=nrl1s}
C {lab_pin.sym} 840 2210 0 1 {name=l1630 lab=VSS}
C {capa.sym} 960 2180 0 0 {name=CW44 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 960 2150 0 1 {name=l1631 lab=nrl2s}
C {lab_pin.sym} 960 2210 0 1 {name=l1632 lab=VSS}
C {capa.sym} 1080 2180 0 0 {name=CW45 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1080 2150 0 1 {name=l1633 lab=nb1s}
C {lab_pin.sym} 1080 2210 0 1 {name=l1634 lab=VSS}
C {capa.sym} 1200 2180 0 0 {name=CW46 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1200 2150 0 1 {name=l1635 lab=nb2s}
C {lab_pin.sym} 1200 2210 0 1 {name=l1636 lab=VSS}
C {capa.sym} 1320 2180 0 0 {name=CW47 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1320 2150 0 1 {name=l1637 lab=nbl1s}
C {lab_pin.sym} 1320 2210 0 1 {name=l1638 lab=VSS}
C {capa.sym} 0 2300 0 0 {name=CW48 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 0 2270 0 1 {name=l1639 lab=nbl2s}
C {lab_pin.sym} 0 2330 0 1 {name=l1640 lab=VSS}
T {V_RST reference filter and its start-up bypass} 0 3100 0 0 0.3 0.3 {}
C {res.sym} 0 3200 0 0 {name=RRF value="'200k*rscale'"}
C {lab_pin.sym} 0 3170 0 1 {name=lrf1 lab=V_REG}
C {lab_pin.sym} 0 3230 0 1 {name=lrf2 lab=vrf}
T {200k with CRF: pole at 0.8 MHz, keeps the core noise off V_RST} -40 3250 0 0 0.15 0.15 {}
C {capa.sym} 220 3200 0 0 {name=CRF value="'1p*cscale'" m=1}
C {lab_pin.sym} 220 3170 0 1 {name=lrf3 lab=vrf}
C {lab_pin.sym} 220 3230 0 1 {name=lrf4 lab=VSS}
T {1 pF: filter pole with RRF} 180 3250 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 440 3200 0 0 {name=NRYN model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 460 3170 0 1 {name=lrf7 lab=V_REG}
C {lab_pin.sym} 420 3200 0 0 {name=lrf8 lab=rfast}
C {lab_pin.sym} 460 3230 0 1 {name=lrf9 lab=vrf}
C {lab_pin.sym} 460 3200 0 1 {name=lrf10 lab=VSS}
T {8 fins: shorts RRF while rfast, V_RST starts in 30 ns} 400 3250 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 660 3200 0 0 {name=NRYP model=pmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 680 3170 0 1 {name=lrf11 lab=V_REG}
C {lab_pin.sym} 640 3200 0 0 {name=lrf12 lab=rfastb}
C {lab_pin.sym} 680 3230 0 1 {name=lrf13 lab=vrf}
C {lab_pin.sym} 680 3200 0 1 {name=lrf14 lab=VDD}
T {8 fins: passes the 0.55 V reference} 620 3250 0 0 0.15 0.15 {}
C {res.sym} 880 3200 0 0 {name=RRT value="'200k*rscale'"}
C {lab_pin.sym} 880 3170 0 1 {name=lrf15 lab=EN}
C {lab_pin.sym} 880 3230 0 1 {name=lrf16 lab=ret}
T {200k with CRT: bypass opens 70 ns after EN} 840 3250 0 0 0.15 0.15 {}
C {capa.sym} 1100 3200 0 0 {name=CRT value="'0.5p*cscale'" m=1}
C {lab_pin.sym} 1100 3170 0 1 {name=lrf17 lab=ret}
C {lab_pin.sym} 1100 3230 0 1 {name=lrf18 lab=VSS}
T {0.5 pF: start-up timer} 1060 3250 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 3400 0 0 {name=NRIP model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 3370 0 1 {name=lrf19 lab=VDD}
C {lab_pin.sym} -20 3400 0 0 {name=lrf20 lab=ret}
C {lab_pin.sym} 20 3430 0 1 {name=lrf21 lab=rfast}
C {lab_pin.sym} 20 3400 0 1 {name=lrf22 lab=VDD}
T {timer inverter} -40 3450 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 220 3400 0 0 {name=NRIN model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 240 3370 0 1 {name=lrf23 lab=rfast}
C {lab_pin.sym} 200 3400 0 0 {name=lrf24 lab=ret}
C {lab_pin.sym} 240 3430 0 1 {name=lrf25 lab=VSS}
C {lab_pin.sym} 240 3400 0 1 {name=lrf26 lab=VSS}
T {timer inverter} 180 3450 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 440 3400 0 0 {name=NRBP model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 460 3370 0 1 {name=lrf27 lab=VDD}
C {lab_pin.sym} 420 3400 0 0 {name=lrf28 lab=rfast}
C {lab_pin.sym} 460 3430 0 1 {name=lrf29 lab=rfastb}
C {lab_pin.sym} 460 3400 0 1 {name=lrf30 lab=VDD}
T {bypass gate driver} 400 3450 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 660 3400 0 0 {name=NRBN model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 680 3370 0 1 {name=lrf31 lab=rfastb}
C {lab_pin.sym} 640 3400 0 0 {name=lrf32 lab=rfast}
C {lab_pin.sym} 680 3430 0 1 {name=lrf33 lab=VSS}
C {lab_pin.sym} 680 3400 0 1 {name=lrf34 lab=VSS}
T {bypass gate driver} 620 3450 0 0 0.15 0.15 {}
C {capa.sym} 880 3400 0 0 {name=CW49 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 880 3370 0 1 {name=lrf40 lab=vrf}
C {lab_pin.sym} 880 3430 0 1 {name=lrf41 lab=VSS}
C {capa.sym} 1000 3400 0 0 {name=CW50 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1000 3370 0 1 {name=lrf42 lab=ret}
C {lab_pin.sym} 1000 3430 0 1 {name=lrf43 lab=VSS}
C {capa.sym} 1120 3400 0 0 {name=CW51 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1120 3370 0 1 {name=lrf44 lab=rfast}
C {lab_pin.sym} 1120 3430 0 1 {name=lrf45 lab=VSS}
C {capa.sym} 1240 3400 0 0 {name=CW52 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1240 3370 0 1 {name=lrf46 lab=rfastb}
C {lab_pin.sym} 1240 3430 0 1 {name=lrf47 lab=VSS}
T {start-up timer reset while EN is low} 0 3500 0 0 0.3 0.3 {}
C {asap7_pfet.sym} 0 3590 0 0 {name=NRDP model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 3560 0 1 {name=lrd1 lab=VDD}
C {lab_pin.sym} -20 3590 0 0 {name=lrd2 lab=EN}
C {lab_pin.sym} 20 3620 0 1 {name=lrd3 lab=renb}
C {lab_pin.sym} 20 3590 0 1 {name=lrd4 lab=VDD}
T {EN inverter} -40 3640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 220 3590 0 0 {name=NRDN model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 240 3560 0 1 {name=lrd5 lab=renb}
C {lab_pin.sym} 200 3590 0 0 {name=lrd6 lab=EN}
C {lab_pin.sym} 240 3620 0 1 {name=lrd7 lab=VSS}
C {lab_pin.sym} 240 3590 0 1 {name=lrd8 lab=VSS}
T {EN inverter} 180 3640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 440 3590 0 0 {name=NRD model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 460 3560 0 1 {name=lrd9 lab=ret}
C {lab_pin.sym} 420 3590 0 0 {name=lrd10 lab=renb}
C {lab_pin.sym} 460 3620 0 1 {name=lrd11 lab=VSS}
C {lab_pin.sym} 460 3590 0 1 {name=lrd12 lab=VSS}
T {empties the timer within 10 ns of EN falling} 400 3640 0 0 0.15 0.15 {}
C {capa.sym} 660 3590 0 0 {name=CW54 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 660 3560 0 1 {name=lrd13 lab=renb}
C {lab_pin.sym} 660 3620 0 1 {name=lrd14 lab=VSS}
T {beta-multiplier devices as unit arrays, so that the draws average} 0 3710 0 0 0.3 0.3 {}
C {asap7_nfet.sym} 0 3800 0 0 {name=NM1A1 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 3770 0 1 {name=lz1 lab=nb}
C {lab_pin.sym} -20 3800 0 0 {name=lz2 lab=nb}
C {lab_pin.sym} 20 3830 0 1 {name=lz3 lab=x1}
C {lab_pin.sym} 20 3800 0 1 {name=lz4 lab=VSS}
T {NM1A, 4 x 1 fin: weak inversion at 2.4 uA} -40 3850 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 220 3800 0 0 {name=NM1A2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 240 3770 0 1 {name=lz5 lab=nb}
C {lab_pin.sym} 200 3800 0 0 {name=lz6 lab=nb}
C {lab_pin.sym} 240 3830 0 1 {name=lz7 lab=x1}
C {lab_pin.sym} 240 3800 0 1 {name=lz8 lab=VSS}
T {unit of NM1A} 180 3850 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 440 3800 0 0 {name=NM1A3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 460 3770 0 1 {name=lz9 lab=nb}
C {lab_pin.sym} 420 3800 0 0 {name=lz10 lab=nb}
C {lab_pin.sym} 460 3830 0 1 {name=lz11 lab=x1}
C {lab_pin.sym} 460 3800 0 1 {name=lz12 lab=VSS}
T {unit of NM1A} 400 3850 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 660 3800 0 0 {name=NM1A4 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 680 3770 0 1 {name=lz13 lab=nb}
C {lab_pin.sym} 640 3800 0 0 {name=lz14 lab=nb}
C {lab_pin.sym} 680 3830 0 1 {name=lz15 lab=x1}
C {lab_pin.sym} 680 3800 0 1 {name=lz16 lab=VSS}
T {unit of NM1A} 620 3850 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 880 3800 0 0 {name=NM1B1 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 900 3770 0 1 {name=lz17 lab=x1}
C {lab_pin.sym} 860 3800 0 0 {name=lz18 lab=nb}
C {lab_pin.sym} 900 3830 0 1 {name=lz19 lab=VSS}
C {lab_pin.sym} 900 3800 0 1 {name=lz20 lab=VSS}
T {NM1B: stacked as NM2 for equal DIBL} 840 3850 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1100 3800 0 0 {name=NM1B2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1120 3770 0 1 {name=lz21 lab=x1}
C {lab_pin.sym} 1080 3800 0 0 {name=lz22 lab=nb}
C {lab_pin.sym} 1120 3830 0 1 {name=lz23 lab=VSS}
C {lab_pin.sym} 1120 3800 0 1 {name=lz24 lab=VSS}
T {unit of NM1B} 1060 3850 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1320 3800 0 0 {name=NM1B3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1340 3770 0 1 {name=lz25 lab=x1}
C {lab_pin.sym} 1300 3800 0 0 {name=lz26 lab=nb}
C {lab_pin.sym} 1340 3830 0 1 {name=lz27 lab=VSS}
C {lab_pin.sym} 1340 3800 0 1 {name=lz28 lab=VSS}
T {unit of NM1B} 1280 3850 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1540 3800 0 0 {name=NM1B4 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1560 3770 0 1 {name=lz29 lab=x1}
C {lab_pin.sym} 1520 3800 0 0 {name=lz30 lab=nb}
C {lab_pin.sym} 1560 3830 0 1 {name=lz31 lab=VSS}
C {lab_pin.sym} 1560 3800 0 1 {name=lz32 lab=VSS}
T {unit of NM1B} 1500 3850 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1760 3800 0 0 {name=NM2A1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1780 3770 0 1 {name=lz33 lab=pb}
C {lab_pin.sym} 1740 3800 0 0 {name=lz34 lab=nb}
C {lab_pin.sym} 1780 3830 0 1 {name=lz35 lab=x2}
C {lab_pin.sym} 1780 3800 0 1 {name=lz36 lab=VSS}
T {NM2A, 4 x 4 fins: K = 4, dV = 45 mV} 1720 3850 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1980 3800 0 0 {name=NM2A2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 2000 3770 0 1 {name=lz37 lab=pb}
C {lab_pin.sym} 1960 3800 0 0 {name=lz38 lab=nb}
C {lab_pin.sym} 2000 3830 0 1 {name=lz39 lab=x2}
C {lab_pin.sym} 2000 3800 0 1 {name=lz40 lab=VSS}
T {unit of NM2A} 1940 3850 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 4060 0 0 {name=NM2A3 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 4030 0 1 {name=lz41 lab=pb}
C {lab_pin.sym} -20 4060 0 0 {name=lz42 lab=nb}
C {lab_pin.sym} 20 4090 0 1 {name=lz43 lab=x2}
C {lab_pin.sym} 20 4060 0 1 {name=lz44 lab=VSS}
T {unit of NM2A} -40 4110 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 220 4060 0 0 {name=NM2A4 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 240 4030 0 1 {name=lz45 lab=pb}
C {lab_pin.sym} 200 4060 0 0 {name=lz46 lab=nb}
C {lab_pin.sym} 240 4090 0 1 {name=lz47 lab=x2}
C {lab_pin.sym} 240 4060 0 1 {name=lz48 lab=VSS}
T {unit of NM2A} 180 4110 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 440 4060 0 0 {name=NM2B1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 460 4030 0 1 {name=lz49 lab=x2}
C {lab_pin.sym} 420 4060 0 0 {name=lz50 lab=nb}
C {lab_pin.sym} 460 4090 0 1 {name=lz51 lab=nr}
C {lab_pin.sym} 460 4060 0 1 {name=lz52 lab=VSS}
T {NM2B: stack halves the DIBL} 400 4110 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 660 4060 0 0 {name=NM2B2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 680 4030 0 1 {name=lz53 lab=x2}
C {lab_pin.sym} 640 4060 0 0 {name=lz54 lab=nb}
C {lab_pin.sym} 680 4090 0 1 {name=lz55 lab=nr}
C {lab_pin.sym} 680 4060 0 1 {name=lz56 lab=VSS}
T {unit of NM2B} 620 4110 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 880 4060 0 0 {name=NM2B3 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 900 4030 0 1 {name=lz57 lab=x2}
C {lab_pin.sym} 860 4060 0 0 {name=lz58 lab=nb}
C {lab_pin.sym} 900 4090 0 1 {name=lz59 lab=nr}
C {lab_pin.sym} 900 4060 0 1 {name=lz60 lab=VSS}
T {unit of NM2B} 840 4110 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1100 4060 0 0 {name=NM2B4 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1120 4030 0 1 {name=lz61 lab=x2}
C {lab_pin.sym} 1080 4060 0 0 {name=lz62 lab=nb}
C {lab_pin.sym} 1120 4090 0 1 {name=lz63 lab=nr}
C {lab_pin.sym} 1120 4060 0 1 {name=lz64 lab=VSS}
T {unit of NM2B} 1060 4110 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1320 4060 0 0 {name=NP3A1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1340 4030 0 1 {name=lz65 lab=V_REG}
C {lab_pin.sym} 1300 4060 0 0 {name=lz66 lab=pb}
C {lab_pin.sym} 1340 4090 0 1 {name=lz67 lab=y3}
C {lab_pin.sym} 1340 4060 0 1 {name=lz68 lab=V_REG}
T {NP3A, 2 x 1 fin, stacked: high ro} 1280 4110 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1540 4060 0 0 {name=NP3A2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1560 4030 0 1 {name=lz69 lab=V_REG}
C {lab_pin.sym} 1520 4060 0 0 {name=lz70 lab=pb}
C {lab_pin.sym} 1560 4090 0 1 {name=lz71 lab=y3}
C {lab_pin.sym} 1560 4060 0 1 {name=lz72 lab=V_REG}
T {unit of NP3A} 1500 4110 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1760 4060 0 0 {name=NP3B1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1780 4030 0 1 {name=lz73 lab=y3}
C {lab_pin.sym} 1740 4060 0 0 {name=lz74 lab=pb}
C {lab_pin.sym} 1780 4090 0 1 {name=lz75 lab=pb}
C {lab_pin.sym} 1780 4060 0 1 {name=lz76 lab=V_REG}
T {NP3B: diode of the core mirror} 1720 4110 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1980 4060 0 0 {name=NP3B2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2000 4030 0 1 {name=lz77 lab=y3}
C {lab_pin.sym} 1960 4060 0 0 {name=lz78 lab=pb}
C {lab_pin.sym} 2000 4090 0 1 {name=lz79 lab=pb}
C {lab_pin.sym} 2000 4060 0 1 {name=lz80 lab=V_REG}
T {unit of NP3B} 1940 4110 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 4320 0 0 {name=NP4A1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 4290 0 1 {name=lz81 lab=V_REG}
C {lab_pin.sym} -20 4320 0 0 {name=lz82 lab=pb}
C {lab_pin.sym} 20 4350 0 1 {name=lz83 lab=y4}
C {lab_pin.sym} 20 4320 0 1 {name=lz84 lab=V_REG}
T {NP4A: matches NP3A} -40 4370 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 220 4320 0 0 {name=NP4A2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 240 4290 0 1 {name=lz85 lab=V_REG}
C {lab_pin.sym} 200 4320 0 0 {name=lz86 lab=pb}
C {lab_pin.sym} 240 4350 0 1 {name=lz87 lab=y4}
C {lab_pin.sym} 240 4320 0 1 {name=lz88 lab=V_REG}
T {unit of NP4A} 180 4370 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 440 4320 0 0 {name=NP4B1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 460 4290 0 1 {name=lz89 lab=y4}
C {lab_pin.sym} 420 4320 0 0 {name=lz90 lab=pb}
C {lab_pin.sym} 460 4350 0 1 {name=lz91 lab=nb}
C {lab_pin.sym} 460 4320 0 1 {name=lz92 lab=V_REG}
T {NP4B: matches NP3B} 400 4370 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 660 4320 0 0 {name=NP4B2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 680 4290 0 1 {name=lz93 lab=y4}
C {lab_pin.sym} 640 4320 0 0 {name=lz94 lab=pb}
C {lab_pin.sym} 680 4350 0 1 {name=lz95 lab=nb}
C {lab_pin.sym} 680 4320 0 1 {name=lz96 lab=V_REG}
T {unit of NP4B} 620 4370 0 0 0.15 0.15 {}
T {reference: V_REG = Vgs(NQ) (RDA + RDM + RDB)/RDB} 0 4490 0 0 0.3 0.3 {}
C {res.sym} 0 4580 0 0 {name=RQ value="'10k*rscale'"}
C {lab_pin.sym} 0 4550 0 1 {name=lz97 lab=VDD}
C {lab_pin.sym} 0 4610 0 1 {name=lz98 lab=q}
T {10k: 32 uA, the Vsg of NQP across it} -40 4630 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 220 4580 0 0 {name=NQ1 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 240 4550 0 1 {name=lz99 lab=q}
C {lab_pin.sym} 200 4580 0 0 {name=lz100 lab=fb}
C {lab_pin.sym} 240 4610 0 1 {name=lz101 lab=VSS}
C {lab_pin.sym} 240 4580 0 1 {name=lz102 lab=VSS}
T {NQ, 6 x 1 fin: at 5.3 uA/fin the drift cancels the card and rscale shifts at ss_hot and ff_cold} 180 4630 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 440 4580 0 0 {name=NQ2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 460 4550 0 1 {name=lz103 lab=q}
C {lab_pin.sym} 420 4580 0 0 {name=lz104 lab=fb}
C {lab_pin.sym} 460 4610 0 1 {name=lz105 lab=VSS}
C {lab_pin.sym} 460 4580 0 1 {name=lz106 lab=VSS}
T {unit of NQ, the draws average} 400 4630 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 660 4580 0 0 {name=NQ3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 680 4550 0 1 {name=lz107 lab=q}
C {lab_pin.sym} 640 4580 0 0 {name=lz108 lab=fb}
C {lab_pin.sym} 680 4610 0 1 {name=lz109 lab=VSS}
C {lab_pin.sym} 680 4580 0 1 {name=lz110 lab=VSS}
T {unit of NQ, the draws average} 620 4630 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 880 4580 0 0 {name=NQ4 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 900 4550 0 1 {name=lz111 lab=q}
C {lab_pin.sym} 860 4580 0 0 {name=lz112 lab=fb}
C {lab_pin.sym} 900 4610 0 1 {name=lz113 lab=VSS}
C {lab_pin.sym} 900 4580 0 1 {name=lz114 lab=VSS}
T {unit of NQ, the draws average} 840 4630 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1100 4580 0 0 {name=NQ5 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1120 4550 0 1 {name=lz115 lab=q}
C {lab_pin.sym} 1080 4580 0 0 {name=lz116 lab=fb}
C {lab_pin.sym} 1120 4610 0 1 {name=lz117 lab=VSS}
C {lab_pin.sym} 1120 4580 0 1 {name=lz118 lab=VSS}
T {unit of NQ, the draws average} 1060 4630 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1320 4580 0 0 {name=NQ6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1340 4550 0 1 {name=lz119 lab=q}
C {lab_pin.sym} 1300 4580 0 0 {name=lz120 lab=fb}
C {lab_pin.sym} 1340 4610 0 1 {name=lz121 lab=VSS}
C {lab_pin.sym} 1340 4580 0 1 {name=lz122 lab=VSS}
T {unit of NQ, the draws average} 1280 4630 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1540 4580 0 0 {name=NQP1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1560 4550 0 1 {name=lz123 lab=VDD}
C {lab_pin.sym} 1520 4580 0 0 {name=lz124 lab=q}
C {lab_pin.sym} 1560 4610 0 1 {name=lz125 lab=ga}
C {lab_pin.sym} 1560 4580 0 1 {name=lz126 lab=VDD}
T {NQP, 4 x 1 fin: second stage, its Vsg sets the NQ current} 1500 4630 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1760 4580 0 0 {name=NQP2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1780 4550 0 1 {name=lz127 lab=VDD}
C {lab_pin.sym} 1740 4580 0 0 {name=lz128 lab=q}
C {lab_pin.sym} 1780 4610 0 1 {name=lz129 lab=ga}
C {lab_pin.sym} 1780 4580 0 1 {name=lz130 lab=VDD}
T {unit of NQP} 1720 4630 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1980 4580 0 0 {name=NQP3 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2000 4550 0 1 {name=lz131 lab=VDD}
C {lab_pin.sym} 1960 4580 0 0 {name=lz132 lab=q}
C {lab_pin.sym} 2000 4610 0 1 {name=lz133 lab=ga}
C {lab_pin.sym} 2000 4580 0 1 {name=lz134 lab=VDD}
T {unit of NQP} 1940 4630 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 4840 0 0 {name=NQP4 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 4810 0 1 {name=lz135 lab=VDD}
C {lab_pin.sym} -20 4840 0 0 {name=lz136 lab=q}
C {lab_pin.sym} 20 4870 0 1 {name=lz137 lab=ga}
C {lab_pin.sym} 20 4840 0 1 {name=lz138 lab=VDD}
T {unit of NQP} -40 4890 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 220 4840 0 0 {name=NQS11 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 240 4810 0 1 {name=lz139 lab=ga}
C {lab_pin.sym} 200 4840 0 0 {name=lz140 lab=nb}
C {lab_pin.sym} 240 4870 0 1 {name=lz141 lab=xq}
C {lab_pin.sym} 240 4840 0 1 {name=lz142 lab=VSS}
T {NQS1, 4 x 4 fins: NQP load 4x core, 9.6 uA, does not follow VDD} 180 4890 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 440 4840 0 0 {name=NQS12 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 460 4810 0 1 {name=lz143 lab=ga}
C {lab_pin.sym} 420 4840 0 0 {name=lz144 lab=nb}
C {lab_pin.sym} 460 4870 0 1 {name=lz145 lab=xq}
C {lab_pin.sym} 460 4840 0 1 {name=lz146 lab=VSS}
T {unit of NQS1} 400 4890 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 660 4840 0 0 {name=NQS13 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 680 4810 0 1 {name=lz147 lab=ga}
C {lab_pin.sym} 640 4840 0 0 {name=lz148 lab=nb}
C {lab_pin.sym} 680 4870 0 1 {name=lz149 lab=xq}
C {lab_pin.sym} 680 4840 0 1 {name=lz150 lab=VSS}
T {unit of NQS1} 620 4890 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 880 4840 0 0 {name=NQS14 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 900 4810 0 1 {name=lz151 lab=ga}
C {lab_pin.sym} 860 4840 0 0 {name=lz152 lab=nb}
C {lab_pin.sym} 900 4870 0 1 {name=lz153 lab=xq}
C {lab_pin.sym} 900 4840 0 1 {name=lz154 lab=VSS}
T {unit of NQS1} 840 4890 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1100 4840 0 0 {name=NQS21 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1120 4810 0 1 {name=lz155 lab=xq}
C {lab_pin.sym} 1080 4840 0 0 {name=lz156 lab=nb}
C {lab_pin.sym} 1120 4870 0 1 {name=lz157 lab=VSS}
C {lab_pin.sym} 1120 4840 0 1 {name=lz158 lab=VSS}
T {NQS2: stacked for output resistance} 1060 4890 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1320 4840 0 0 {name=NQS22 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1340 4810 0 1 {name=lz159 lab=xq}
C {lab_pin.sym} 1300 4840 0 0 {name=lz160 lab=nb}
C {lab_pin.sym} 1340 4870 0 1 {name=lz161 lab=VSS}
C {lab_pin.sym} 1340 4840 0 1 {name=lz162 lab=VSS}
T {unit of NQS2} 1280 4890 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1540 4840 0 0 {name=NQS23 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1560 4810 0 1 {name=lz163 lab=xq}
C {lab_pin.sym} 1520 4840 0 0 {name=lz164 lab=nb}
C {lab_pin.sym} 1560 4870 0 1 {name=lz165 lab=VSS}
C {lab_pin.sym} 1560 4840 0 1 {name=lz166 lab=VSS}
T {unit of NQS2} 1500 4890 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1760 4840 0 0 {name=NQS24 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1780 4810 0 1 {name=lz167 lab=xq}
C {lab_pin.sym} 1740 4840 0 0 {name=lz168 lab=nb}
C {lab_pin.sym} 1780 4870 0 1 {name=lz169 lab=VSS}
C {lab_pin.sym} 1780 4840 0 1 {name=lz170 lab=VSS}
T {unit of NQS2} 1720 4890 0 0 0.15 0.15 {}
C {capa.sym} 1980 4840 0 0 {name=CW53 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1980 4810 0 1 {name=lz171 lab=xq}
C {lab_pin.sym} 1980 4870 0 1 {name=lz172 lab=VSS}
T {} 1940 4890 0 0 0.15 0.15 {}
T {feedback divider, mr and fb share one time constant} 0 5010 0 0 0.3 0.3 {}
C {res.sym} 0 5100 0 0 {name=RDA value="'6.9k*rscale'"}
C {lab_pin.sym} 0 5070 0 1 {name=lz173 lab=V_REG}
C {lab_pin.sym} 0 5130 0 1 {name=lz174 lab=mr}
T {6.9k: tap mr at 0.36 V} -40 5150 0 0 0.15 0.15 {}
C {res.sym} 220 5100 0 0 {name=RDM value="'0.78k*rscale'"}
C {lab_pin.sym} 220 5070 0 1 {name=lz175 lab=mr}
C {lab_pin.sym} 220 5130 0 1 {name=lz176 lab=fb}
T {0.78k: tap fb at 0.34 V} 180 5150 0 0 0.15 0.15 {}
C {res.sym} 440 5100 0 0 {name=RDB value="'12.32k*rscale'"}
C {lab_pin.sym} 440 5070 0 1 {name=lz177 lab=fb}
C {lab_pin.sym} 440 5130 0 1 {name=lz178 lab=VSS}
T {12.32k: 27 uA divider} 400 5150 0 0 0.15 0.15 {}
C {capa.sym} 660 5100 0 0 {name=CDA value="'2.9p*cscale'" m=1}
C {lab_pin.sym} 660 5070 0 1 {name=lz179 lab=V_REG}
C {lab_pin.sym} 660 5130 0 1 {name=lz180 lab=mr}
T {20 ns with RDA} 620 5150 0 0 0.15 0.15 {}
C {capa.sym} 880 5100 0 0 {name=CDB value="'1.53p*cscale'" m=1}
C {lab_pin.sym} 880 5070 0 1 {name=lz181 lab=mr}
C {lab_pin.sym} 880 5130 0 1 {name=lz182 lab=VSS}
T {20 ns with RDM and RDB} 840 5150 0 0 0.15 0.15 {}
