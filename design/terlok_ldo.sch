v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
terlok_ldo.sch   ring supply regulator
============================================} 0 -400 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=V_REG}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=IB_OTA}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=EN}
C {opin.sym} -300 -200 0 0 {name=p6 lab=VRING}
T {amplifier} 0 -90 0 0 0.3 0.3 {}
C {asap7_nfet.sym} 0 0 0 0 {name=NDI model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB_OTA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB_OTA}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {diode for IB_OTA, 4 fins} -40 50 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 220 0 0 0 {name=NT model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=t}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=IB_OTA}
C {lab_pin.sym} 240 30 0 1 {name=l7 lab=xe}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=VSS}
T {tail 4x IB_OTA: gate pole above the UGF} 180 50 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 440 0 0 0 {name=NTE model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 460 -30 0 1 {name=l9 lab=xe}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 460 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 460 0 0 1 {name=l12 lab=VSS}
T {EN low: amplifier off} 400 50 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 660 0 0 0 {name=N1 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 680 -30 0 1 {name=l13 lab=d}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=VRING}
C {lab_pin.sym} 680 30 0 1 {name=l15 lab=t}
C {lab_pin.sym} 680 0 0 1 {name=l16 lab=VSS}
T {input pair, feedback side} 620 50 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 880 0 0 0 {name=N2 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 900 -30 0 1 {name=l17 lab=g}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=V_REG}
C {lab_pin.sym} 900 30 0 1 {name=l19 lab=t}
C {lab_pin.sym} 900 0 0 1 {name=l20 lab=VSS}
T {input pair, reference side} 840 50 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1100 0 0 0 {name=NL1 model=pmos_slvt nfin=32 l=20n}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=d}
C {lab_pin.sym} 1120 30 0 1 {name=l23 lab=d}
C {lab_pin.sym} 1120 0 0 1 {name=l24 lab=VDD}
T {32 fins: pass density at 80 uA, offset under 10 mV} 1060 50 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1320 0 0 0 {name=NL2 model=pmos_slvt nfin=32 l=20n}
C {lab_pin.sym} 1340 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1300 0 0 0 {name=l26 lab=d}
C {lab_pin.sym} 1340 30 0 1 {name=l27 lab=g}
C {lab_pin.sym} 1340 0 0 1 {name=l28 lab=VDD}
T {matches NL1} 1280 50 0 0 0.15 0.15 {}
T {pass device and decoupling} 0 170 0 0 0.3 0.3 {}
C {asap7_pfet.sym} 0 260 0 0 {name=NP model=pmos_slvt nfin=256 l=20n}
C {lab_pin.sym} 20 230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l30 lab=g}
C {lab_pin.sym} 20 290 0 1 {name=l31 lab=VRING}
C {lab_pin.sym} 20 260 0 1 {name=l32 lab=VDD}
T {256 fins: weak inversion at 300 uA, 115 mV drop} -40 310 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 220 260 0 0 {name=NEN model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 240 230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 200 260 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 240 290 0 1 {name=l35 lab=g}
C {lab_pin.sym} 240 260 0 1 {name=l36 lab=VDD}
T {EN low: pass off} 180 310 0 0 0.15 0.15 {}
C {capa.sym} 440 260 0 0 {name=CL value="'100p*cscale'" m=1}
C {lab_pin.sym} 440 230 0 1 {name=l37 lab=VRING}
C {lab_pin.sym} 440 290 0 1 {name=l38 lab=VSS}
T {100 pF: output pole dominant, 0.5 mV ripple} 400 310 0 0 0.15 0.15 {}
T {wire loads} 0 430 0 0 0.3 0.3 {}
C {capa.sym} 0 520 0 0 {name=CW1 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 0 490 0 1 {name=l39 lab=t}
C {lab_pin.sym} 0 550 0 1 {name=l40 lab=VSS}
C {capa.sym} 120 520 0 0 {name=CW2 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 120 490 0 1 {name=l41 lab=xe}
C {lab_pin.sym} 120 550 0 1 {name=l42 lab=VSS}
C {capa.sym} 240 520 0 0 {name=CW3 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 240 490 0 1 {name=l43 lab=d}
C {lab_pin.sym} 240 550 0 1 {name=l44 lab=VSS}
C {capa.sym} 360 520 0 0 {name=CW4 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 360 490 0 1 {name=l45 lab=g}
C {lab_pin.sym} 360 550 0 1 {name=l46 lab=VSS}
C {capa.sym} 480 520 0 0 {name=CW5 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 480 490 0 1 {name=l47 lab=VRING}
C {lab_pin.sym} 480 550 0 1 {name=l48 lab=VSS}
