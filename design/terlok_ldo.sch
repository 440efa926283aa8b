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
C {asap7_nfet.sym} 660 0 0 0 {name=N1A model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 680 -30 0 1 {name=l20001 lab=d}
C {lab_pin.sym} 640 0 0 0 {name=l20002 lab=VRING}
C {lab_pin.sym} 680 30 0 1 {name=l20003 lab=n1s}
C {lab_pin.sym} 680 0 0 1 {name=l20004 lab=VSS}
T {input pair, feedback side} 620 50 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 660 130 0 0 {name=N1B model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 680 100 0 1 {name=l20005 lab=n1s}
C {lab_pin.sym} 640 130 0 0 {name=l20006 lab=VRING}
C {lab_pin.sym} 680 160 0 1 {name=l20007 lab=t}
C {lab_pin.sym} 680 130 0 1 {name=l20008 lab=VSS}
T {stacked for gain} 620 180 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 880 0 0 0 {name=N2A model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 900 -30 0 1 {name=l20009 lab=g}
C {lab_pin.sym} 860 0 0 0 {name=l10010 lab=V_REG}
C {lab_pin.sym} 900 30 0 1 {name=l10011 lab=n2s}
C {lab_pin.sym} 900 0 0 1 {name=l10012 lab=VSS}
T {input pair, reference side} 840 50 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 880 130 0 0 {name=N2B model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 900 100 0 1 {name=l10013 lab=n2s}
C {lab_pin.sym} 860 130 0 0 {name=l10014 lab=V_REG}
C {lab_pin.sym} 900 160 0 1 {name=l10015 lab=t}
C {lab_pin.sym} 900 130 0 1 {name=l10016 lab=VSS}
T {stacked with N2A} 840 180 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1100 0 0 0 {name=NL1A model=pmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 1120 -30 0 1 {name=l10017 lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l10018 lab=d}
C {lab_pin.sym} 1120 30 0 1 {name=l10019 lab=nl1s}
C {lab_pin.sym} 1120 0 0 1 {name=l10020 lab=VDD}
T {32 fins: pass density at 80 uA, offset under 10 mV} 1060 50 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1100 130 0 0 {name=NL1B model=pmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 1120 100 0 1 {name=l10021 lab=nl1s}
C {lab_pin.sym} 1080 130 0 0 {name=l10022 lab=d}
C {lab_pin.sym} 1120 160 0 1 {name=l10023 lab=d}
C {lab_pin.sym} 1120 130 0 1 {name=l10024 lab=VDD}
T {stacked for output resistance} 1060 180 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1320 0 0 0 {name=NL2A model=pmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 1340 -30 0 1 {name=l10025 lab=VDD}
C {lab_pin.sym} 1300 0 0 0 {name=l10026 lab=d}
C {lab_pin.sym} 1340 30 0 1 {name=l10027 lab=nl2s}
C {lab_pin.sym} 1340 0 0 1 {name=l10028 lab=VDD}
T {matches NL1} 1280 50 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1320 130 0 0 {name=NL2B model=pmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 1340 100 0 1 {name=l10029 lab=nl2s}
C {lab_pin.sym} 1300 130 0 0 {name=l10030 lab=d}
C {lab_pin.sym} 1340 160 0 1 {name=l10031 lab=g}
C {lab_pin.sym} 1340 130 0 1 {name=l10032 lab=VDD}
T {stacked with NL2A} 1280 180 0 0 0.15 0.15 {}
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
C {capa.sym} 600 520 0 0 {name=CW6 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 600 490 0 1 {name=l49 lab=n1s}
C {lab_pin.sym} 600 550 0 1 {name=l50 lab=VSS}
C {capa.sym} 720 520 0 0 {name=CW7 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 720 490 0 1 {name=l51 lab=n2s}
C {lab_pin.sym} 720 550 0 1 {name=l52 lab=VSS}
C {capa.sym} 840 520 0 0 {name=CW8 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 840 490 0 1 {name=l53 lab=nl1s}
C {lab_pin.sym} 840 550 0 1 {name=l54 lab=VSS}
C {capa.sym} 960 520 0 0 {name=CW9 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 960 490 0 1 {name=l55 lab=nl2s}
C {lab_pin.sym} 960 550 0 1 {name=l56 lab=VSS}
