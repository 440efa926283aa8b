v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
terlok_ring.sch   starved three-stage ring with band bank
==========================================================} 0 -900 0 0 0.3 0.3 {}
C {iopin.sym} 0 -760 0 0 {name=p1 lab=VRING}
C {iopin.sym} 120 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} 240 -760 0 0 {name=p3 lab=VC}
C {ipin.sym} 360 -760 0 0 {name=p4 lab=BAND0}
C {ipin.sym} 480 -760 0 0 {name=p5 lab=BAND1}
C {ipin.sym} 600 -760 0 0 {name=p6 lab=BAND2}
C {ipin.sym} 720 -760 0 0 {name=p7 lab=BAND3}
C {opin.sym} 840 -760 0 0 {name=p8 lab=OSC}
T {Band 0 is the slowest: a set BAND bit turns its PMOS switch off, so the plate floats and the
cap drops out. Stage k drives node k+1, and OSC is both the output of stage 2 and the input of stage 0.} 0 -700 0 0 0.2 0.2 {}
T {Stage 0: OSC to N1} 0 -600 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 100 -450 0 0 {name=NP0 model=pmos_slvt nfin=20 l=20n}
C {lab_pin.sym} 120 -480 0 0 {name=l1 lab=VRING}
C {lab_pin.sym} 80 -450 0 0 {name=l2 lab=OSC}
C {lab_pin.sym} 120 -420 0 0 {name=l3 lab=N1}
C {lab_pin.sym} 120 -450 0 0 {name=l4 lab=VRING}
T {20 fins slvt: pull-up that puts band 15 above 7 GHz at ss_hot} 160 -470 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 100 -250 0 0 {name=NA0 model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 120 -280 0 0 {name=l5 lab=N1}
C {lab_pin.sym} 80 -250 0 0 {name=l6 lab=OSC}
C {lab_pin.sym} 120 -220 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -250 0 0 {name=l8 lab=VSS}
T {10 fins lvt: fixed pull-down, with NR it sets G_c near 0.75 /V} 160 -270 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 100 -50 0 0 {name=NR0 model=nmos_rvt nfin=10 l=20n}
C {lab_pin.sym} 120 -80 0 0 {name=l9 lab=N1}
C {lab_pin.sym} 80 -50 0 0 {name=l10 lab=OSC}
C {lab_pin.sym} 120 -20 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 120 -50 0 0 {name=l12 lab=VSS}
T {10 fins rvt: trim between 20 lvt (G_c 0.65 /V) and 20 rvt (0.95 /V)} 160 -70 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 100 150 0 0 {name=NB0 model=nmos_slvt nfin=20 l=20n}
C {lab_pin.sym} 120 120 0 0 {name=l13 lab=N1}
C {lab_pin.sym} 80 150 0 0 {name=l14 lab=OSC}
C {lab_pin.sym} 120 180 0 0 {name=l15 lab=STARVE0}
C {lab_pin.sym} 120 150 0 0 {name=l16 lab=VSS}
T {20 fins slvt: starving branch, stronger than NV over the VC range} 160 130 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 100 350 0 0 {name=NV0 model=nmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 120 320 0 0 {name=l17 lab=STARVE0}
C {lab_pin.sym} 80 350 0 0 {name=l18 lab=VC}
C {lab_pin.sym} 120 380 0 0 {name=l19 lab=STACK0}
C {lab_pin.sym} 120 350 0 0 {name=l20 lab=VSS}
T {20 fins lvt, in series with NU: the VC device,
twice the length for flicker and a flat G_c} 160 330 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 100 550 0 0 {name=NU0 model=nmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 120 520 0 0 {name=l21 lab=STACK0}
C {lab_pin.sym} 80 550 0 0 {name=l22 lab=VC}
C {lab_pin.sym} 120 580 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 120 550 0 0 {name=l24 lab=VSS}
T {20 fins lvt: second gate of the VC device} 160 530 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 100 750 0 0 {name=NK0 model=pmos_slvt nfin=176 l=20n}
C {lab_pin.sym} 120 720 0 0 {name=l25 lab=VRING}
C {lab_pin.sym} 80 750 0 0 {name=l26 lab=N1}
C {lab_pin.sym} 120 780 0 0 {name=l27 lab=VRING}
C {lab_pin.sym} 120 750 0 0 {name=l28 lab=VRING}
T {176 fins: fixed MOS load that centres the bands
and adds to the swing charge for lower noise} 160 730 0 0 0.2 0.2 {}
C {capa.sym} 700 350 0 0 {name=CW1 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 700 320 0 0 {name=l29 lab=N1}
C {lab_pin.sym} 700 380 0 0 {name=l30 lab=VSS}
C {capa.sym} 800 350 0 0 {name=CW2 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 800 320 0 0 {name=l31 lab=STARVE0}
C {lab_pin.sym} 800 380 0 0 {name=l32 lab=VSS}
C {capa.sym} 900 350 0 0 {name=CW3 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 900 320 0 0 {name=l33 lab=STACK0}
C {lab_pin.sym} 900 380 0 0 {name=l34 lab=VSS}
C {asap7_pfet.sym} 1100 -450 0 0 {name=NC00 model=pmos_slvt nfin=41 l=20n}
C {lab_pin.sym} 1120 -480 0 0 {name=l35 lab=PLATE00}
C {lab_pin.sym} 1080 -450 0 0 {name=l36 lab=N1}
C {lab_pin.sym} 1120 -420 0 0 {name=l37 lab=PLATE00}
C {lab_pin.sym} 1120 -450 0 0 {name=l38 lab=PLATE00}
T {41 fins: bit 0 cap, plate as body so that no junction
loads the plate, fins trimmed for binary steps} 1160 -470 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1100 -250 0 0 {name=NS00 model=pmos_lvt nfin=7 l=20n}
C {lab_pin.sym} 1120 -280 0 0 {name=l39 lab=VRING}
C {lab_pin.sym} 1080 -250 0 0 {name=l40 lab=BAND0}
C {lab_pin.sym} 1120 -220 0 0 {name=l41 lab=PLATE00}
C {lab_pin.sym} 1120 -250 0 0 {name=l42 lab=VRING}
T {7 fins lvt: holds the plate at VRING,
off by 0.15 V with BAND high} 1160 -270 0 0 0.2 0.2 {}
C {res.sym} 1500 -250 0 0 {name=RB00 value="'100k*rscale'" m=1}
C {lab_pin.sym} 1500 -280 0 0 {name=l43 lab=VRING}
C {lab_pin.sym} 1500 -220 0 0 {name=l44 lab=PLATE00}
T {100 k: sets the DC level of the floating plate
within 1 ns of a band change} 1540 -190 0 0 0.2 0.2 {}
C {capa.sym} 1600 -250 0 0 {name=CW4 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1600 -280 0 0 {name=l45 lab=PLATE00}
C {lab_pin.sym} 1600 -220 0 0 {name=l46 lab=VSS}
C {asap7_pfet.sym} 1750 -450 0 0 {name=NC01 model=pmos_slvt nfin=84 l=20n}
C {lab_pin.sym} 1770 -480 0 0 {name=l47 lab=PLATE01}
C {lab_pin.sym} 1730 -450 0 0 {name=l48 lab=N1}
C {lab_pin.sym} 1770 -420 0 0 {name=l49 lab=PLATE01}
C {lab_pin.sym} 1770 -450 0 0 {name=l50 lab=PLATE01}
T {84 fins: bit 1 cap, plate as body so that no junction
loads the plate, fins trimmed for binary steps} 1810 -470 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1750 -250 0 0 {name=NS01 model=pmos_lvt nfin=14 l=20n}
C {lab_pin.sym} 1770 -280 0 0 {name=l51 lab=VRING}
C {lab_pin.sym} 1730 -250 0 0 {name=l52 lab=BAND1}
C {lab_pin.sym} 1770 -220 0 0 {name=l53 lab=PLATE01}
C {lab_pin.sym} 1770 -250 0 0 {name=l54 lab=VRING}
T {14 fins lvt: holds the plate at VRING,
off by 0.15 V with BAND high} 1810 -270 0 0 0.2 0.2 {}
C {res.sym} 2150 -250 0 0 {name=RB01 value="'100k*rscale'" m=1}
C {lab_pin.sym} 2150 -280 0 0 {name=l55 lab=VRING}
C {lab_pin.sym} 2150 -220 0 0 {name=l56 lab=PLATE01}
C {capa.sym} 2250 -250 0 0 {name=CW5 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 2250 -280 0 0 {name=l57 lab=PLATE01}
C {lab_pin.sym} 2250 -220 0 0 {name=l58 lab=VSS}
C {asap7_pfet.sym} 1100 200 0 0 {name=NC02 model=pmos_slvt nfin=162 l=20n}
C {lab_pin.sym} 1120 170 0 0 {name=l59 lab=PLATE02}
C {lab_pin.sym} 1080 200 0 0 {name=l60 lab=N1}
C {lab_pin.sym} 1120 230 0 0 {name=l61 lab=PLATE02}
C {lab_pin.sym} 1120 200 0 0 {name=l62 lab=PLATE02}
T {162 fins: bit 2 cap, plate as body so that no junction
loads the plate, fins trimmed for binary steps} 1160 180 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1100 400 0 0 {name=NS02 model=pmos_lvt nfin=26 l=20n}
C {lab_pin.sym} 1120 370 0 0 {name=l63 lab=VRING}
C {lab_pin.sym} 1080 400 0 0 {name=l64 lab=BAND2}
C {lab_pin.sym} 1120 430 0 0 {name=l65 lab=PLATE02}
C {lab_pin.sym} 1120 400 0 0 {name=l66 lab=VRING}
T {26 fins lvt: holds the plate at VRING,
off by 0.15 V with BAND high} 1160 380 0 0 0.2 0.2 {}
C {res.sym} 1500 400 0 0 {name=RB02 value="'100k*rscale'" m=1}
C {lab_pin.sym} 1500 370 0 0 {name=l67 lab=VRING}
C {lab_pin.sym} 1500 430 0 0 {name=l68 lab=PLATE02}
C {capa.sym} 1600 400 0 0 {name=CW6 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l69 lab=PLATE02}
C {lab_pin.sym} 1600 430 0 0 {name=l70 lab=VSS}
C {asap7_pfet.sym} 1750 200 0 0 {name=NC03 model=pmos_slvt nfin=320 l=20n}
C {lab_pin.sym} 1770 170 0 0 {name=l71 lab=PLATE03}
C {lab_pin.sym} 1730 200 0 0 {name=l72 lab=N1}
C {lab_pin.sym} 1770 230 0 0 {name=l73 lab=PLATE03}
C {lab_pin.sym} 1770 200 0 0 {name=l74 lab=PLATE03}
T {320 fins: bit 3 cap, plate as body so that no junction
loads the plate, fins trimmed for binary steps} 1810 180 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1750 400 0 0 {name=NS03 model=pmos_lvt nfin=51 l=20n}
C {lab_pin.sym} 1770 370 0 0 {name=l75 lab=VRING}
C {lab_pin.sym} 1730 400 0 0 {name=l76 lab=BAND3}
C {lab_pin.sym} 1770 430 0 0 {name=l77 lab=PLATE03}
C {lab_pin.sym} 1770 400 0 0 {name=l78 lab=VRING}
T {51 fins lvt: holds the plate at VRING,
off by 0.15 V with BAND high} 1810 380 0 0 0.2 0.2 {}
C {res.sym} 2150 400 0 0 {name=RB03 value="'100k*rscale'" m=1}
C {lab_pin.sym} 2150 370 0 0 {name=l79 lab=VRING}
C {lab_pin.sym} 2150 430 0 0 {name=l80 lab=PLATE03}
C {capa.sym} 2250 400 0 0 {name=CW7 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 2250 370 0 0 {name=l81 lab=PLATE03}
C {lab_pin.sym} 2250 430 0 0 {name=l82 lab=VSS}
T {Stage 1: N1 to N2} 2400 -600 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2500 -450 0 0 {name=NP1 model=pmos_slvt nfin=20 l=20n}
C {lab_pin.sym} 2520 -480 0 0 {name=l83 lab=VRING}
C {lab_pin.sym} 2480 -450 0 0 {name=l84 lab=N1}
C {lab_pin.sym} 2520 -420 0 0 {name=l85 lab=N2}
C {lab_pin.sym} 2520 -450 0 0 {name=l86 lab=VRING}
T {20 fins slvt: pull-up that puts band 15 above 7 GHz at ss_hot} 2560 -470 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2500 -250 0 0 {name=NA1 model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 2520 -280 0 0 {name=l87 lab=N2}
C {lab_pin.sym} 2480 -250 0 0 {name=l88 lab=N1}
C {lab_pin.sym} 2520 -220 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 2520 -250 0 0 {name=l90 lab=VSS}
T {10 fins lvt: fixed pull-down, with NR it sets G_c near 0.75 /V} 2560 -270 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2500 -50 0 0 {name=NR1 model=nmos_rvt nfin=10 l=20n}
C {lab_pin.sym} 2520 -80 0 0 {name=l91 lab=N2}
C {lab_pin.sym} 2480 -50 0 0 {name=l92 lab=N1}
C {lab_pin.sym} 2520 -20 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 2520 -50 0 0 {name=l94 lab=VSS}
T {10 fins rvt: trim between 20 lvt (G_c 0.65 /V) and 20 rvt (0.95 /V)} 2560 -70 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2500 150 0 0 {name=NB1 model=nmos_slvt nfin=20 l=20n}
C {lab_pin.sym} 2520 120 0 0 {name=l95 lab=N2}
C {lab_pin.sym} 2480 150 0 0 {name=l96 lab=N1}
C {lab_pin.sym} 2520 180 0 0 {name=l97 lab=STARVE1}
C {lab_pin.sym} 2520 150 0 0 {name=l98 lab=VSS}
T {20 fins slvt: starving branch, stronger than NV over the VC range} 2560 130 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2500 350 0 0 {name=NV1 model=nmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 2520 320 0 0 {name=l99 lab=STARVE1}
C {lab_pin.sym} 2480 350 0 0 {name=l100 lab=VC}
C {lab_pin.sym} 2520 380 0 0 {name=l101 lab=STACK1}
C {lab_pin.sym} 2520 350 0 0 {name=l102 lab=VSS}
T {20 fins lvt, in series with NU: the VC device,
twice the length for flicker and a flat G_c} 2560 330 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2500 550 0 0 {name=NU1 model=nmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 2520 520 0 0 {name=l103 lab=STACK1}
C {lab_pin.sym} 2480 550 0 0 {name=l104 lab=VC}
C {lab_pin.sym} 2520 580 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 2520 550 0 0 {name=l106 lab=VSS}
T {20 fins lvt: second gate of the VC device} 2560 530 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2500 750 0 0 {name=NK1 model=pmos_slvt nfin=176 l=20n}
C {lab_pin.sym} 2520 720 0 0 {name=l107 lab=VRING}
C {lab_pin.sym} 2480 750 0 0 {name=l108 lab=N2}
C {lab_pin.sym} 2520 780 0 0 {name=l109 lab=VRING}
C {lab_pin.sym} 2520 750 0 0 {name=l110 lab=VRING}
T {176 fins: fixed MOS load that centres the bands
and adds to the swing charge for lower noise} 2560 730 0 0 0.2 0.2 {}
C {capa.sym} 3100 350 0 0 {name=CW8 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 3100 320 0 0 {name=l111 lab=N2}
C {lab_pin.sym} 3100 380 0 0 {name=l112 lab=VSS}
C {capa.sym} 3200 350 0 0 {name=CW9 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 3200 320 0 0 {name=l113 lab=STARVE1}
C {lab_pin.sym} 3200 380 0 0 {name=l114 lab=VSS}
C {capa.sym} 3300 350 0 0 {name=CW10 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 3300 320 0 0 {name=l115 lab=STACK1}
C {lab_pin.sym} 3300 380 0 0 {name=l116 lab=VSS}
C {asap7_pfet.sym} 3500 -450 0 0 {name=NC10 model=pmos_slvt nfin=41 l=20n}
C {lab_pin.sym} 3520 -480 0 0 {name=l117 lab=PLATE10}
C {lab_pin.sym} 3480 -450 0 0 {name=l118 lab=N2}
C {lab_pin.sym} 3520 -420 0 0 {name=l119 lab=PLATE10}
C {lab_pin.sym} 3520 -450 0 0 {name=l120 lab=PLATE10}
T {41 fins: bit 0 cap, plate as body so that no junction
loads the plate, fins trimmed for binary steps} 3560 -470 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 3500 -250 0 0 {name=NS10 model=pmos_lvt nfin=7 l=20n}
C {lab_pin.sym} 3520 -280 0 0 {name=l121 lab=VRING}
C {lab_pin.sym} 3480 -250 0 0 {name=l122 lab=BAND0}
C {lab_pin.sym} 3520 -220 0 0 {name=l123 lab=PLATE10}
C {lab_pin.sym} 3520 -250 0 0 {name=l124 lab=VRING}
T {7 fins lvt: holds the plate at VRING,
off by 0.15 V with BAND high} 3560 -270 0 0 0.2 0.2 {}
C {res.sym} 3900 -250 0 0 {name=RB10 value="'100k*rscale'" m=1}
C {lab_pin.sym} 3900 -280 0 0 {name=l125 lab=VRING}
C {lab_pin.sym} 3900 -220 0 0 {name=l126 lab=PLATE10}
C {capa.sym} 4000 -250 0 0 {name=CW11 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 4000 -280 0 0 {name=l127 lab=PLATE10}
C {lab_pin.sym} 4000 -220 0 0 {name=l128 lab=VSS}
C {asap7_pfet.sym} 4150 -450 0 0 {name=NC11 model=pmos_slvt nfin=84 l=20n}
C {lab_pin.sym} 4170 -480 0 0 {name=l129 lab=PLATE11}
C {lab_pin.sym} 4130 -450 0 0 {name=l130 lab=N2}
C {lab_pin.sym} 4170 -420 0 0 {name=l131 lab=PLATE11}
C {lab_pin.sym} 4170 -450 0 0 {name=l132 lab=PLATE11}
T {84 fins: bit 1 cap, plate as body so that no junction
loads the plate, fins trimmed for binary steps} 4210 -470 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 4150 -250 0 0 {name=NS11 model=pmos_lvt nfin=14 l=20n}
C {lab_pin.sym} 4170 -280 0 0 {name=l133 lab=VRING}
C {lab_pin.sym} 4130 -250 0 0 {name=l134 lab=BAND1}
C {lab_pin.sym} 4170 -220 0 0 {name=l135 lab=PLATE11}
C {lab_pin.sym} 4170 -250 0 0 {name=l136 lab=VRING}
T {14 fins lvt: holds the plate at VRING,
off by 0.15 V with BAND high} 4210 -270 0 0 0.2 0.2 {}
C {res.sym} 4550 -250 0 0 {name=RB11 value="'100k*rscale'" m=1}
C {lab_pin.sym} 4550 -280 0 0 {name=l137 lab=VRING}
C {lab_pin.sym} 4550 -220 0 0 {name=l138 lab=PLATE11}
C {capa.sym} 4650 -250 0 0 {name=CW12 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 4650 -280 0 0 {name=l139 lab=PLATE11}
C {lab_pin.sym} 4650 -220 0 0 {name=l140 lab=VSS}
C {asap7_pfet.sym} 3500 200 0 0 {name=NC12 model=pmos_slvt nfin=162 l=20n}
C {lab_pin.sym} 3520 170 0 0 {name=l141 lab=PLATE12}
C {lab_pin.sym} 3480 200 0 0 {name=l142 lab=N2}
C {lab_pin.sym} 3520 230 0 0 {name=l143 lab=PLATE12}
C {lab_pin.sym} 3520 200 0 0 {name=l144 lab=PLATE12}
T {162 fins: bit 2 cap, plate as body so that no junction
loads the plate, fins trimmed for binary steps} 3560 180 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 3500 400 0 0 {name=NS12 model=pmos_lvt nfin=26 l=20n}
C {lab_pin.sym} 3520 370 0 0 {name=l145 lab=VRING}
C {lab_pin.sym} 3480 400 0 0 {name=l146 lab=BAND2}
C {lab_pin.sym} 3520 430 0 0 {name=l147 lab=PLATE12}
C {lab_pin.sym} 3520 400 0 0 {name=l148 lab=VRING}
T {26 fins lvt: holds the plate at VRING,
off by 0.15 V with BAND high} 3560 380 0 0 0.2 0.2 {}
C {res.sym} 3900 400 0 0 {name=RB12 value="'100k*rscale'" m=1}
C {lab_pin.sym} 3900 370 0 0 {name=l149 lab=VRING}
C {lab_pin.sym} 3900 430 0 0 {name=l150 lab=PLATE12}
C {capa.sym} 4000 400 0 0 {name=CW13 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 4000 370 0 0 {name=l151 lab=PLATE12}
C {lab_pin.sym} 4000 430 0 0 {name=l152 lab=VSS}
C {asap7_pfet.sym} 4150 200 0 0 {name=NC13 model=pmos_slvt nfin=320 l=20n}
C {lab_pin.sym} 4170 170 0 0 {name=l153 lab=PLATE13}
C {lab_pin.sym} 4130 200 0 0 {name=l154 lab=N2}
C {lab_pin.sym} 4170 230 0 0 {name=l155 lab=PLATE13}
C {lab_pin.sym} 4170 200 0 0 {name=l156 lab=PLATE13}
T {320 fins: bit 3 cap, plate as body so that no junction
loads the plate, fins trimmed for binary steps} 4210 180 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 4150 400 0 0 {name=NS13 model=pmos_lvt nfin=51 l=20n}
C {lab_pin.sym} 4170 370 0 0 {name=l157 lab=VRING}
C {lab_pin.sym} 4130 400 0 0 {name=l158 lab=BAND3}
C {lab_pin.sym} 4170 430 0 0 {name=l159 lab=PLATE13}
C {lab_pin.sym} 4170 400 0 0 {name=l160 lab=VRING}
T {51 fins lvt: holds the plate at VRING,
off by 0.15 V with BAND high} 4210 380 0 0 0.2 0.2 {}
C {res.sym} 4550 400 0 0 {name=RB13 value="'100k*rscale'" m=1}
C {lab_pin.sym} 4550 370 0 0 {name=l161 lab=VRING}
C {lab_pin.sym} 4550 430 0 0 {name=l162 lab=PLATE13}
C {capa.sym} 4650 400 0 0 {name=CW14 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 4650 370 0 0 {name=l163 lab=PLATE13}
C {lab_pin.sym} 4650 430 0 0 {name=l164 lab=VSS}
T {Stage 2: N2 to OSC} 4800 -600 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 4900 -450 0 0 {name=NP2 model=pmos_slvt nfin=20 l=20n}
C {lab_pin.sym} 4920 -480 0 0 {name=l165 lab=VRING}
C {lab_pin.sym} 4880 -450 0 0 {name=l166 lab=N2}
C {lab_pin.sym} 4920 -420 0 0 {name=l167 lab=OSC}
C {lab_pin.sym} 4920 -450 0 0 {name=l168 lab=VRING}
T {20 fins slvt: pull-up that puts band 15 above 7 GHz at ss_hot} 4960 -470 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 4900 -250 0 0 {name=NA2 model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 4920 -280 0 0 {name=l169 lab=OSC}
C {lab_pin.sym} 4880 -250 0 0 {name=l170 lab=N2}
C {lab_pin.sym} 4920 -220 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 4920 -250 0 0 {name=l172 lab=VSS}
T {10 fins lvt: fixed pull-down, with NR it sets G_c near 0.75 /V} 4960 -270 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 4900 -50 0 0 {name=NR2 model=nmos_rvt nfin=10 l=20n}
C {lab_pin.sym} 4920 -80 0 0 {name=l173 lab=OSC}
C {lab_pin.sym} 4880 -50 0 0 {name=l174 lab=N2}
C {lab_pin.sym} 4920 -20 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 4920 -50 0 0 {name=l176 lab=VSS}
T {10 fins rvt: trim between 20 lvt (G_c 0.65 /V) and 20 rvt (0.95 /V)} 4960 -70 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 4900 150 0 0 {name=NB2 model=nmos_slvt nfin=20 l=20n}
C {lab_pin.sym} 4920 120 0 0 {name=l177 lab=OSC}
C {lab_pin.sym} 4880 150 0 0 {name=l178 lab=N2}
C {lab_pin.sym} 4920 180 0 0 {name=l179 lab=STARVE2}
C {lab_pin.sym} 4920 150 0 0 {name=l180 lab=VSS}
T {20 fins slvt: starving branch, stronger than NV over the VC range} 4960 130 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 4900 350 0 0 {name=NV2 model=nmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 4920 320 0 0 {name=l181 lab=STARVE2}
C {lab_pin.sym} 4880 350 0 0 {name=l182 lab=VC}
C {lab_pin.sym} 4920 380 0 0 {name=l183 lab=STACK2}
C {lab_pin.sym} 4920 350 0 0 {name=l184 lab=VSS}
T {20 fins lvt, in series with NU: the VC device,
twice the length for flicker and a flat G_c} 4960 330 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 4900 550 0 0 {name=NU2 model=nmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 4920 520 0 0 {name=l185 lab=STACK2}
C {lab_pin.sym} 4880 550 0 0 {name=l186 lab=VC}
C {lab_pin.sym} 4920 580 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 4920 550 0 0 {name=l188 lab=VSS}
T {20 fins lvt: second gate of the VC device} 4960 530 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 4900 750 0 0 {name=NK2 model=pmos_slvt nfin=176 l=20n}
C {lab_pin.sym} 4920 720 0 0 {name=l189 lab=VRING}
C {lab_pin.sym} 4880 750 0 0 {name=l190 lab=OSC}
C {lab_pin.sym} 4920 780 0 0 {name=l191 lab=VRING}
C {lab_pin.sym} 4920 750 0 0 {name=l192 lab=VRING}
T {176 fins: fixed MOS load that centres the bands
and adds to the swing charge for lower noise} 4960 730 0 0 0.2 0.2 {}
C {capa.sym} 5500 350 0 0 {name=CW15 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 5500 320 0 0 {name=l193 lab=OSC}
C {lab_pin.sym} 5500 380 0 0 {name=l194 lab=VSS}
C {capa.sym} 5600 350 0 0 {name=CW16 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 5600 320 0 0 {name=l195 lab=STARVE2}
C {lab_pin.sym} 5600 380 0 0 {name=l196 lab=VSS}
C {capa.sym} 5700 350 0 0 {name=CW17 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 5700 320 0 0 {name=l197 lab=STACK2}
C {lab_pin.sym} 5700 380 0 0 {name=l198 lab=VSS}
C {asap7_pfet.sym} 5900 -450 0 0 {name=NC20 model=pmos_slvt nfin=41 l=20n}
C {lab_pin.sym} 5920 -480 0 0 {name=l199 lab=PLATE20}
C {lab_pin.sym} 5880 -450 0 0 {name=l200 lab=OSC}
C {lab_pin.sym} 5920 -420 0 0 {name=l201 lab=PLATE20}
C {lab_pin.sym} 5920 -450 0 0 {name=l202 lab=PLATE20}
T {41 fins: bit 0 cap, plate as body so that no junction
loads the plate, fins trimmed for binary steps} 5960 -470 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 5900 -250 0 0 {name=NS20 model=pmos_lvt nfin=7 l=20n}
C {lab_pin.sym} 5920 -280 0 0 {name=l203 lab=VRING}
C {lab_pin.sym} 5880 -250 0 0 {name=l204 lab=BAND0}
C {lab_pin.sym} 5920 -220 0 0 {name=l205 lab=PLATE20}
C {lab_pin.sym} 5920 -250 0 0 {name=l206 lab=VRING}
T {7 fins lvt: holds the plate at VRING,
off by 0.15 V with BAND high} 5960 -270 0 0 0.2 0.2 {}
C {res.sym} 6300 -250 0 0 {name=RB20 value="'100k*rscale'" m=1}
C {lab_pin.sym} 6300 -280 0 0 {name=l207 lab=VRING}
C {lab_pin.sym} 6300 -220 0 0 {name=l208 lab=PLATE20}
C {capa.sym} 6400 -250 0 0 {name=CW18 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 6400 -280 0 0 {name=l209 lab=PLATE20}
C {lab_pin.sym} 6400 -220 0 0 {name=l210 lab=VSS}
C {asap7_pfet.sym} 6550 -450 0 0 {name=NC21 model=pmos_slvt nfin=84 l=20n}
C {lab_pin.sym} 6570 -480 0 0 {name=l211 lab=PLATE21}
C {lab_pin.sym} 6530 -450 0 0 {name=l212 lab=OSC}
C {lab_pin.sym} 6570 -420 0 0 {name=l213 lab=PLATE21}
C {lab_pin.sym} 6570 -450 0 0 {name=l214 lab=PLATE21}
T {84 fins: bit 1 cap, plate as body so that no junction
loads the plate, fins trimmed for binary steps} 6610 -470 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 6550 -250 0 0 {name=NS21 model=pmos_lvt nfin=14 l=20n}
C {lab_pin.sym} 6570 -280 0 0 {name=l215 lab=VRING}
C {lab_pin.sym} 6530 -250 0 0 {name=l216 lab=BAND1}
C {lab_pin.sym} 6570 -220 0 0 {name=l217 lab=PLATE21}
C {lab_pin.sym} 6570 -250 0 0 {name=l218 lab=VRING}
T {14 fins lvt: holds the plate at VRING,
off by 0.15 V with BAND high} 6610 -270 0 0 0.2 0.2 {}
C {res.sym} 6950 -250 0 0 {name=RB21 value="'100k*rscale'" m=1}
C {lab_pin.sym} 6950 -280 0 0 {name=l219 lab=VRING}
C {lab_pin.sym} 6950 -220 0 0 {name=l220 lab=PLATE21}
C {capa.sym} 7050 -250 0 0 {name=CW19 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 7050 -280 0 0 {name=l221 lab=PLATE21}
C {lab_pin.sym} 7050 -220 0 0 {name=l222 lab=VSS}
C {asap7_pfet.sym} 5900 200 0 0 {name=NC22 model=pmos_slvt nfin=162 l=20n}
C {lab_pin.sym} 5920 170 0 0 {name=l223 lab=PLATE22}
C {lab_pin.sym} 5880 200 0 0 {name=l224 lab=OSC}
C {lab_pin.sym} 5920 230 0 0 {name=l225 lab=PLATE22}
C {lab_pin.sym} 5920 200 0 0 {name=l226 lab=PLATE22}
T {162 fins: bit 2 cap, plate as body so that no junction
loads the plate, fins trimmed for binary steps} 5960 180 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 5900 400 0 0 {name=NS22 model=pmos_lvt nfin=26 l=20n}
C {lab_pin.sym} 5920 370 0 0 {name=l227 lab=VRING}
C {lab_pin.sym} 5880 400 0 0 {name=l228 lab=BAND2}
C {lab_pin.sym} 5920 430 0 0 {name=l229 lab=PLATE22}
C {lab_pin.sym} 5920 400 0 0 {name=l230 lab=VRING}
T {26 fins lvt: holds the plate at VRING,
off by 0.15 V with BAND high} 5960 380 0 0 0.2 0.2 {}
C {res.sym} 6300 400 0 0 {name=RB22 value="'100k*rscale'" m=1}
C {lab_pin.sym} 6300 370 0 0 {name=l231 lab=VRING}
C {lab_pin.sym} 6300 430 0 0 {name=l232 lab=PLATE22}
C {capa.sym} 6400 400 0 0 {name=CW20 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 6400 370 0 0 {name=l233 lab=PLATE22}
C {lab_pin.sym} 6400 430 0 0 {name=l234 lab=VSS}
C {asap7_pfet.sym} 6550 200 0 0 {name=NC23 model=pmos_slvt nfin=320 l=20n}
C {lab_pin.sym} 6570 170 0 0 {name=l235 lab=PLATE23}
C {lab_pin.sym} 6530 200 0 0 {name=l236 lab=OSC}
C {lab_pin.sym} 6570 230 0 0 {name=l237 lab=PLATE23}
C {lab_pin.sym} 6570 200 0 0 {name=l238 lab=PLATE23}
T {320 fins: bit 3 cap, plate as body so that no junction
loads the plate, fins trimmed for binary steps} 6610 180 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 6550 400 0 0 {name=NS23 model=pmos_lvt nfin=51 l=20n}
C {lab_pin.sym} 6570 370 0 0 {name=l239 lab=VRING}
C {lab_pin.sym} 6530 400 0 0 {name=l240 lab=BAND3}
C {lab_pin.sym} 6570 430 0 0 {name=l241 lab=PLATE23}
C {lab_pin.sym} 6570 400 0 0 {name=l242 lab=VRING}
T {51 fins lvt: holds the plate at VRING,
off by 0.15 V with BAND high} 6610 380 0 0 0.2 0.2 {}
C {res.sym} 6950 400 0 0 {name=RB23 value="'100k*rscale'" m=1}
C {lab_pin.sym} 6950 370 0 0 {name=l243 lab=VRING}
C {lab_pin.sym} 6950 430 0 0 {name=l244 lab=PLATE23}
C {capa.sym} 7050 400 0 0 {name=CW21 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 7050 370 0 0 {name=l245 lab=PLATE23}
C {lab_pin.sym} 7050 430 0 0 {name=l246 lab=VSS}
