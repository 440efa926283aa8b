v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
terlok_slf.sch   switched-loop filter
============================================} 0 -500 0 0 0.3 0.3 {}
C {iopin.sym} 0 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -340 0 0 {name=p3 lab=VP}
C {opin.sym} 0 -320 0 0 {name=p4 lab=VC}
C {opin.sym} 0 -300 0 0 {name=p5 lab=VI}
C {ipin.sym} 0 -280 0 0 {name=p6 lab=S_P}
C {ipin.sym} 0 -260 0 0 {name=p7 lab=S_I}
C {ipin.sym} 0 -240 0 0 {name=p8 lab=HOLD}
C {ipin.sym} 0 -220 0 0 {name=p9 lab=V_MID}
T {proportional switch SW_P} 260 -70 0 0 0.25 0.25 {}
C {asap7_nfet.sym} 300 0 0 0 {name=NPN model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 320 -30 0 0 {name=l1 lab=VP}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=S_P}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=VC}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=VSS}
T {4 fins: low half of the range, settles C_C in 0.1 ns} 360 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 720 0 0 0 {name=NPP model=pmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 740 -30 0 0 {name=l5 lab=VC}
C {lab_pin.sym} 700 0 0 0 {name=l6 lab=SPB}
C {lab_pin.sym} 740 30 0 0 {name=l7 lab=VP}
C {lab_pin.sym} 740 0 0 0 {name=l8 lab=VDD}
T {4 fins: high half, its charge offsets that of NPN} 780 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1140 0 0 0 {name=NSPN model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1160 -30 0 0 {name=l9 lab=SPB}
C {lab_pin.sym} 1120 0 0 0 {name=l10 lab=S_P}
C {lab_pin.sym} 1160 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1160 0 0 0 {name=l12 lab=VSS}
T {1 fin: SPB one gate after S_P} 1200 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1560 0 0 0 {name=NSPP model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=S_P}
C {lab_pin.sym} 1580 30 0 0 {name=l15 lab=SPB}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=VDD}
T {2 fins: even edges on SPB} 1620 40 0 0 0.15 0.15 {}
T {integral switch SW_I} 260 130 0 0 0.25 0.25 {}
C {asap7_nfet.sym} 300 200 0 0 {name=NIN model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 320 170 0 0 {name=l17 lab=VI}
C {lab_pin.sym} 280 200 0 0 {name=l18 lab=S_I}
C {lab_pin.sym} 320 230 0 0 {name=l19 lab=VC}
C {lab_pin.sym} 320 200 0 0 {name=l20 lab=VSS}
T {2 fins: shares C_C into C_I, tau 40 ps} 360 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 720 200 0 0 {name=NIP model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 740 170 0 0 {name=l21 lab=VC}
C {lab_pin.sym} 700 200 0 0 {name=l22 lab=SIB}
C {lab_pin.sym} 740 230 0 0 {name=l23 lab=VI}
C {lab_pin.sym} 740 200 0 0 {name=l24 lab=VDD}
T {balances NIN} 780 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1140 200 0 0 {name=NSIN model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1160 170 0 0 {name=l25 lab=SIB}
C {lab_pin.sym} 1120 200 0 0 {name=l26 lab=S_I}
C {lab_pin.sym} 1160 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1160 200 0 0 {name=l28 lab=VSS}
T {1 fin: S_I complement} 1200 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1560 200 0 0 {name=NSIP model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1540 200 0 0 {name=l30 lab=S_I}
C {lab_pin.sym} 1580 230 0 0 {name=l31 lab=SIB}
C {lab_pin.sym} 1580 200 0 0 {name=l32 lab=VDD}
T {2 fins: S_I complement} 1620 240 0 0 0.15 0.15 {}
T {hold switches} 260 330 0 0 0.25 0.25 {}
C {asap7_nfet.sym} 300 400 0 0 {name=NHC model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 320 370 0 0 {name=l33 lab=VC}
C {lab_pin.sym} 280 400 0 0 {name=l34 lab=HOLD}
C {lab_pin.sym} 320 430 0 0 {name=l35 lab=V_MID}
C {lab_pin.sym} 320 400 0 0 {name=l36 lab=VSS}
T {V_MID = 0.36 V passes an n switch} 360 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 720 400 0 0 {name=NHI model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 740 370 0 0 {name=l37 lab=VI}
C {lab_pin.sym} 700 400 0 0 {name=l38 lab=HOLD}
C {lab_pin.sym} 740 430 0 0 {name=l39 lab=V_MID}
C {lab_pin.sym} 740 400 0 0 {name=l40 lab=VSS}
T {V_MID = 0.36 V passes an n switch} 780 440 0 0 0.15 0.15 {}
T {capacitors} 260 710 0 0 0.25 0.25 {}
T {wire loads} 260 1110 0 0 0.25 0.25 {}
C {capa.sym} 300 800 0 0 {name=CP value="'1p*cscale'" m=1}
C {lab_pin.sym} 300 770 0 0 {name=l41 lab=VP}
C {lab_pin.sym} 300 830 0 0 {name=l42 lab=VSS}
T {C_P: sets K_PD with I_PD} 320 840 0 0 0.15 0.15 {}
C {capa.sym} 520 800 0 0 {name=CC value="'20f*cscale'" m=1}
C {lab_pin.sym} 520 770 0 0 {name=l43 lab=VC}
C {lab_pin.sym} 520 830 0 0 {name=l44 lab=VSS}
T {C_C: VCO control} 540 840 0 0 0.15 0.15 {}
C {capa.sym} 740 800 0 0 {name=CI value="'1p*cscale'" m=1}
C {lab_pin.sym} 740 770 0 0 {name=l45 lab=VI}
C {lab_pin.sym} 740 830 0 0 {name=l46 lab=VSS}
T {C_I: integral store} 760 840 0 0 0.15 0.15 {}
C {capa.sym} 300 1200 0 0 {name=CW1 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 300 1170 0 0 {name=l47 lab=VC}
C {lab_pin.sym} 300 1230 0 0 {name=l48 lab=VSS}
C {capa.sym} 460 1200 0 0 {name=CW2 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 460 1170 0 0 {name=l49 lab=VI}
C {lab_pin.sym} 460 1230 0 0 {name=l50 lab=VSS}
C {capa.sym} 620 1200 0 0 {name=CW3 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 620 1170 0 0 {name=l51 lab=SPB}
C {lab_pin.sym} 620 1230 0 0 {name=l52 lab=VSS}
C {capa.sym} 780 1200 0 0 {name=CW4 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 780 1170 0 0 {name=l53 lab=SIB}
C {lab_pin.sym} 780 1230 0 0 {name=l54 lab=VSS}
