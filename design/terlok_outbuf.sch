v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
terlok_outbuf.sch   serializer clock driver
========================================================} -40 -520 0 0 0.3 0.3 {}
C {ipin.sym} -40 -400 0 0 {name=p1 lab=VDD}
C {ipin.sym} 80 -400 0 0 {name=p2 lab=VSS}
C {ipin.sym} 200 -400 0 0 {name=p3 lab=CK}
C {opin.sym} 320 -400 0 0 {name=p4 lab=CLK_OUT}
C {asap7_pfet.sym} 300 -100 0 0 {name=NP1 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 320 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 320 -70 0 0 {name=l3 lab=A}
C {lab_pin.sym} 320 -100 0 0 {name=l4 lab=VDD}
C {asap7_nfet.sym} 300 100 0 0 {name=NN1 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 320 70 0 0 {name=l5 lab=A}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 320 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l8 lab=VSS}
T {2 fins: same as NN1,
rise and fall match} 360 -130 0 0 0.2 0.2 {}
T {2 fins: 0.2 fF on CK} 360 70 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 600 -100 0 0 {name=NP2 model=pmos_rvt nfin=6 l=20n}
C {lab_pin.sym} 620 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l10 lab=A}
C {lab_pin.sym} 620 -70 0 0 {name=l11 lab=B}
C {lab_pin.sym} 620 -100 0 0 {name=l12 lab=VDD}
C {asap7_nfet.sym} 600 100 0 0 {name=NN2 model=nmos_rvt nfin=6 l=20n}
C {lab_pin.sym} 620 70 0 0 {name=l13 lab=B}
C {lab_pin.sym} 580 100 0 0 {name=l14 lab=A}
C {lab_pin.sym} 620 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l16 lab=VSS}
T {6 fins: same as NN2} 660 -130 0 0 0.2 0.2 {}
T {6 fins: fan-out 3.7} 660 70 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 900 -100 0 0 {name=NP3 model=pmos_rvt nfin=16 l=20n}
C {lab_pin.sym} 920 -130 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 880 -100 0 0 {name=l18 lab=B}
C {lab_pin.sym} 920 -70 0 0 {name=l19 lab=C}
C {lab_pin.sym} 920 -100 0 0 {name=l20 lab=VDD}
C {asap7_nfet.sym} 900 100 0 0 {name=NN3 model=nmos_rvt nfin=16 l=20n}
C {lab_pin.sym} 920 70 0 0 {name=l21 lab=C}
C {lab_pin.sym} 880 100 0 0 {name=l22 lab=B}
C {lab_pin.sym} 920 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=l24 lab=VSS}
T {16 fins: same as NN3} 960 -130 0 0 0.2 0.2 {}
T {16 fins: fan-out 2.9} 960 70 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1200 -100 0 0 {name=NP4 model=pmos_rvt nfin=56 l=20n}
C {lab_pin.sym} 1220 -130 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l26 lab=C}
C {lab_pin.sym} 1220 -70 0 0 {name=l27 lab=CLK_OUT}
C {lab_pin.sym} 1220 -100 0 0 {name=l28 lab=VDD}
C {asap7_nfet.sym} 1200 100 0 0 {name=NN4 model=nmos_rvt nfin=56 l=20n}
C {lab_pin.sym} 1220 70 0 0 {name=l29 lab=CLK_OUT}
C {lab_pin.sym} 1180 100 0 0 {name=l30 lab=C}
C {lab_pin.sym} 1220 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l32 lab=VSS}
T {56 fins: same as NN4} 1260 -130 0 0 0.2 0.2 {}
T {56 fins: fan-out 3.6 from stage 3,
3.8 into 20 fF at cscale 1.15} 1260 70 0 0 0.2 0.2 {}
C {capa.sym} 300 400 0 0 {name=CW1 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 300 370 0 0 {name=l33 lab=A}
C {lab_pin.sym} 300 430 0 0 {name=l34 lab=VSS}
C {capa.sym} 420 400 0 0 {name=CW2 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 420 370 0 0 {name=l35 lab=B}
C {lab_pin.sym} 420 430 0 0 {name=l36 lab=VSS}
C {capa.sym} 540 400 0 0 {name=CW3 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 540 370 0 0 {name=l37 lab=C}
C {lab_pin.sym} 540 430 0 0 {name=l38 lab=VSS}
C {capa.sym} 660 400 0 0 {name=CW4 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 660 370 0 0 {name=l39 lab=CLK_OUT}
C {lab_pin.sym} 660 430 0 0 {name=l40 lab=VSS}
