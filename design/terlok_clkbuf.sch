v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
terlok_clkbuf.sch   ring node to full-swing clock
========================================================} -40 -520 0 0 0.3 0.3 {}
C {ipin.sym} -40 -400 0 0 {name=p1 lab=VDD}
C {ipin.sym} 80 -400 0 0 {name=p2 lab=VSS}
C {ipin.sym} 200 -400 0 0 {name=p3 lab=OSC}
C {opin.sym} 320 -400 0 0 {name=p4 lab=CK}
C {capa.sym} 0 0 0 0 {name=CC value="'2f*cscale'" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=OSC}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=X}
T {2 fF: X takes 88 % of the ring
swing, while the ring node sees
only 0.2 fF and 4 uS at 6 GHz} -60 50 0 0 0.2 0.2 {}
C {res.sym} 160 -260 0 0 {name=RF value="'500k*rscale'" m=1}
C {lab_pin.sym} 160 -290 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 160 -230 0 0 {name=l4 lab=X}
T {500 k: biases X at the trip of NP1/NN1,
settling within 3 ns of start-up} 200 -290 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 300 -100 0 0 {name=NP1 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 320 -130 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=X}
C {lab_pin.sym} 320 -70 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 320 -100 0 0 {name=l8 lab=VDD}
C {asap7_nfet.sym} 300 100 0 0 {name=NN1 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 320 70 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 280 100 0 0 {name=l10 lab=X}
C {lab_pin.sym} 320 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l12 lab=VSS}
T {1 fin: rvt P matches rvt N,
trip near VDD/2 at every corner} 360 -130 0 0 0.2 0.2 {}
T {1 fin: least load on X,
about 0.5 fF with Miller} 360 70 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 600 -100 0 0 {name=NP2 model=pmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 620 -130 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 620 -70 0 0 {name=l15 lab=Z}
C {lab_pin.sym} 620 -100 0 0 {name=l16 lab=VDD}
C {asap7_nfet.sym} 600 100 0 0 {name=NN2 model=nmos_rvt nfin=3 l=20n}
C {lab_pin.sym} 620 70 0 0 {name=l17 lab=Z}
C {lab_pin.sym} 580 100 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 620 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l20 lab=VSS}
T {4 fins against 3 N: trip 7 mV above stage 1,
so the chain rests at the rails at DC
(CK high) and the operating point converges} 660 -130 0 0 0.2 0.2 {}
T {3 fins: fan-out 3.4} 660 70 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 900 -100 0 0 {name=NP3 model=pmos_rvt nfin=11 l=20n}
C {lab_pin.sym} 920 -130 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 880 -100 0 0 {name=l22 lab=Z}
C {lab_pin.sym} 920 -70 0 0 {name=l23 lab=W}
C {lab_pin.sym} 920 -100 0 0 {name=l24 lab=VDD}
C {asap7_nfet.sym} 900 100 0 0 {name=NN3 model=nmos_rvt nfin=8 l=20n}
C {lab_pin.sym} 920 70 0 0 {name=l25 lab=W}
C {lab_pin.sym} 880 100 0 0 {name=l26 lab=Z}
C {lab_pin.sym} 920 130 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=l28 lab=VSS}
T {11 fins against 8 N: the same P skew as
stage 2 cancels its rise and fall mismatch
(CK duty 52 % with 8 fins)} 960 -130 0 0 0.2 0.2 {}
T {8 fins: fan-out 3.2} 960 70 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1200 -100 0 0 {name=NP4 model=pmos_rvt nfin=24 l=20n}
C {lab_pin.sym} 1220 -130 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l30 lab=W}
C {lab_pin.sym} 1220 -70 0 0 {name=l31 lab=CK}
C {lab_pin.sym} 1220 -100 0 0 {name=l32 lab=VDD}
C {asap7_nfet.sym} 1200 100 0 0 {name=NN4 model=nmos_rvt nfin=24 l=20n}
C {lab_pin.sym} 1220 70 0 0 {name=l33 lab=CK}
C {lab_pin.sym} 1180 100 0 0 {name=l34 lab=W}
C {lab_pin.sym} 1220 130 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l36 lab=VSS}
T {24 fins: same as NN4,
equal rise and fall} 1260 -130 0 0 0.2 0.2 {}
T {24 fins: 8 ps edges into
about 6 fF of CK load} 1260 70 0 0 0.2 0.2 {}
C {capa.sym} 300 400 0 0 {name=CW1 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 300 370 0 0 {name=l37 lab=X}
C {lab_pin.sym} 300 430 0 0 {name=l38 lab=VSS}
C {capa.sym} 420 400 0 0 {name=CW2 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 420 370 0 0 {name=l39 lab=Y}
C {lab_pin.sym} 420 430 0 0 {name=l40 lab=VSS}
C {capa.sym} 540 400 0 0 {name=CW3 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 540 370 0 0 {name=l41 lab=Z}
C {lab_pin.sym} 540 430 0 0 {name=l42 lab=VSS}
C {capa.sym} 660 400 0 0 {name=CW4 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 660 370 0 0 {name=l43 lab=W}
C {lab_pin.sym} 660 430 0 0 {name=l44 lab=VSS}
C {capa.sym} 780 400 0 0 {name=CW5 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 780 370 0 0 {name=l45 lab=CK}
C {lab_pin.sym} 780 430 0 0 {name=l46 lab=VSS}
