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
C {lab_pin.sym} 860 0 0 0 {name=l10010 lab=vf}
C {lab_pin.sym} 900 30 0 1 {name=l10011 lab=n2s}
C {lab_pin.sym} 900 0 0 1 {name=l10012 lab=VSS}
T {input pair, reference side} 840 50 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 880 130 0 0 {name=N2B model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 900 100 0 1 {name=l10013 lab=n2s}
C {lab_pin.sym} 860 130 0 0 {name=l10014 lab=vf}
C {lab_pin.sym} 900 160 0 1 {name=l10015 lab=t}
C {lab_pin.sym} 900 130 0 1 {name=l10016 lab=VSS}
T {stacked with N2A} 840 180 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1100 0 0 0 {name=NL1A model=pmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 1120 -30 0 1 {name=l10017 lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l10018 lab=d}
C {lab_pin.sym} 1120 30 0 1 {name=l10019 lab=nl1s}
C {lab_pin.sym} 1120 0 0 1 {name=l10020 lab=VDD}
T {2 x 64 fins: pass density at 80 uA} 1060 50 0 0 0.15 0.15 {}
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
T {matches NL1A} 1280 50 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1320 130 0 0 {name=NL2B model=pmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 1340 100 0 1 {name=l10029 lab=nl2s}
C {lab_pin.sym} 1300 130 0 0 {name=l10030 lab=d}
C {lab_pin.sym} 1340 160 0 1 {name=l10031 lab=g}
C {lab_pin.sym} 1340 130 0 1 {name=l10032 lab=VDD}
T {stacked with NL2A} 1280 180 0 0 0.15 0.15 {}
T {pass device and decoupling} 0 210 0 0 0.3 0.3 {}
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
T {reference filter and its start-up bypass} 0 700 0 0 0.3 0.3 {}
C {res.sym} 0 800 0 0 {name=RF value="'160k*rscale'"}
C {lab_pin.sym} 0 770 0 1 {name=lf1 lab=V_REG}
C {lab_pin.sym} 0 830 0 1 {name=lf2 lab=vf}
T {160k with CF: pole at 0.5 MHz, keeps the bias noise off VRING} -40 850 0 0 0.15 0.15 {}
C {capa.sym} 220 800 0 0 {name=CF value="'2p*cscale'" m=1}
C {lab_pin.sym} 220 770 0 1 {name=lf3 lab=vf}
C {lab_pin.sym} 220 830 0 1 {name=lf4 lab=VSS}
T {2 pF: filter pole with RF} 180 850 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 440 800 0 0 {name=NBYN model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 460 770 0 1 {name=lf5 lab=V_REG}
C {lab_pin.sym} 420 800 0 0 {name=lf6 lab=FAST}
C {lab_pin.sym} 460 830 0 1 {name=lf7 lab=vf}
C {lab_pin.sym} 460 800 0 1 {name=lf8 lab=VSS}
T {8 fins: shorts RF while FAST, VRING starts in 30 ns} 400 850 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 660 800 0 0 {name=NBYP model=pmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 680 770 0 1 {name=lf9 lab=V_REG}
C {lab_pin.sym} 640 800 0 0 {name=lf10 lab=FASTB}
C {lab_pin.sym} 680 830 0 1 {name=lf11 lab=vf}
C {lab_pin.sym} 680 800 0 1 {name=lf12 lab=VDD}
T {8 fins: passes the 0.45 V reference} 620 850 0 0 0.15 0.15 {}
C {res.sym} 880 800 0 0 {name=RT value="'200k*rscale'"}
C {lab_pin.sym} 880 770 0 1 {name=lf13 lab=EN}
C {lab_pin.sym} 880 830 0 1 {name=lf14 lab=et}
T {200k with CT: bypass opens 70 ns after EN} 840 850 0 0 0.15 0.15 {}
C {capa.sym} 1100 800 0 0 {name=CT value="'0.5p*cscale'" m=1}
C {lab_pin.sym} 1100 770 0 1 {name=lf15 lab=et}
C {lab_pin.sym} 1100 830 0 1 {name=lf16 lab=VSS}
T {0.5 pF: start-up timer} 1060 850 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 1000 0 0 {name=NTIP model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 970 0 1 {name=lf17 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=lf18 lab=et}
C {lab_pin.sym} 20 1030 0 1 {name=lf19 lab=FAST}
C {lab_pin.sym} 20 1000 0 1 {name=lf20 lab=VDD}
T {timer inverter} -40 1050 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 220 1000 0 0 {name=NTIN model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 240 970 0 1 {name=lf21 lab=FAST}
C {lab_pin.sym} 200 1000 0 0 {name=lf22 lab=et}
C {lab_pin.sym} 240 1030 0 1 {name=lf23 lab=VSS}
C {lab_pin.sym} 240 1000 0 1 {name=lf24 lab=VSS}
T {timer inverter} 180 1050 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 440 1000 0 0 {name=NTBP model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 460 970 0 1 {name=lf25 lab=VDD}
C {lab_pin.sym} 420 1000 0 0 {name=lf26 lab=FAST}
C {lab_pin.sym} 460 1030 0 1 {name=lf27 lab=FASTB}
C {lab_pin.sym} 460 1000 0 1 {name=lf28 lab=VDD}
T {bypass gate driver} 400 1050 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 660 1000 0 0 {name=NTBN model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 680 970 0 1 {name=lf29 lab=FASTB}
C {lab_pin.sym} 640 1000 0 0 {name=lf30 lab=FAST}
C {lab_pin.sym} 680 1030 0 1 {name=lf31 lab=VSS}
C {lab_pin.sym} 680 1000 0 1 {name=lf32 lab=VSS}
T {bypass gate driver} 620 1050 0 0 0.15 0.15 {}
C {capa.sym} 1080 520 0 0 {name=CW10 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1080 490 0 1 {name=lf40 lab=vf}
C {lab_pin.sym} 1080 550 0 1 {name=lf41 lab=VSS}
C {capa.sym} 1200 520 0 0 {name=CW11 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1200 490 0 1 {name=lf42 lab=et}
C {lab_pin.sym} 1200 550 0 1 {name=lf43 lab=VSS}
C {capa.sym} 1320 520 0 0 {name=CW12 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1320 490 0 1 {name=lf44 lab=FAST}
C {lab_pin.sym} 1320 550 0 1 {name=lf45 lab=VSS}
C {capa.sym} 1440 520 0 0 {name=CW13 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 1440 490 0 1 {name=lf46 lab=FASTB}
C {lab_pin.sym} 1440 550 0 1 {name=lf47 lab=VSS}
