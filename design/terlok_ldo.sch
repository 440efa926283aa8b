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
T {start-up timer reset while EN is low} 0 1090 0 0 0.3 0.3 {}
C {asap7_pfet.sym} 0 1180 0 0 {name=NTDP model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 1150 0 1 {name=ltd1 lab=VDD}
C {lab_pin.sym} -20 1180 0 0 {name=ltd2 lab=EN}
C {lab_pin.sym} 20 1210 0 1 {name=ltd3 lab=enb}
C {lab_pin.sym} 20 1180 0 1 {name=ltd4 lab=VDD}
T {EN inverter} -40 1230 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 220 1180 0 0 {name=NTDN model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 240 1150 0 1 {name=ltd5 lab=enb}
C {lab_pin.sym} 200 1180 0 0 {name=ltd6 lab=EN}
C {lab_pin.sym} 240 1210 0 1 {name=ltd7 lab=VSS}
C {lab_pin.sym} 240 1180 0 1 {name=ltd8 lab=VSS}
T {EN inverter} 180 1230 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 440 1180 0 0 {name=NTD model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 460 1150 0 1 {name=ltd9 lab=et}
C {lab_pin.sym} 420 1180 0 0 {name=ltd10 lab=enb}
C {lab_pin.sym} 460 1210 0 1 {name=ltd11 lab=VSS}
C {lab_pin.sym} 460 1180 0 1 {name=ltd12 lab=VSS}
T {empties the timer within 10 ns of EN falling} 400 1230 0 0 0.15 0.15 {}
C {capa.sym} 660 1180 0 0 {name=CW14 value="'cwire*wire_scale*cscale'" m=1}
C {lab_pin.sym} 660 1150 0 1 {name=ltd13 lab=enb}
C {lab_pin.sym} 660 1210 0 1 {name=ltd14 lab=VSS}
T {amplifier devices as unit arrays, so that the draws average} 0 1310 0 0 0.3 0.3 {}
C {asap7_nfet.sym} 0 1400 0 0 {name=N1A1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 1370 0 1 {name=lz1 lab=d}
C {lab_pin.sym} -20 1400 0 0 {name=lz2 lab=VRING}
C {lab_pin.sym} 20 1430 0 1 {name=lz3 lab=n1s}
C {lab_pin.sym} 20 1400 0 1 {name=lz4 lab=VSS}
T {N1A, 4 x 4 fins: input pair, feedback side} -40 1450 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 220 1400 0 0 {name=N1A2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 240 1370 0 1 {name=lz5 lab=d}
C {lab_pin.sym} 200 1400 0 0 {name=lz6 lab=VRING}
C {lab_pin.sym} 240 1430 0 1 {name=lz7 lab=n1s}
C {lab_pin.sym} 240 1400 0 1 {name=lz8 lab=VSS}
T {unit of N1A} 180 1450 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 440 1400 0 0 {name=N1A3 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 460 1370 0 1 {name=lz9 lab=d}
C {lab_pin.sym} 420 1400 0 0 {name=lz10 lab=VRING}
C {lab_pin.sym} 460 1430 0 1 {name=lz11 lab=n1s}
C {lab_pin.sym} 460 1400 0 1 {name=lz12 lab=VSS}
T {unit of N1A} 400 1450 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 660 1400 0 0 {name=N1A4 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 680 1370 0 1 {name=lz13 lab=d}
C {lab_pin.sym} 640 1400 0 0 {name=lz14 lab=VRING}
C {lab_pin.sym} 680 1430 0 1 {name=lz15 lab=n1s}
C {lab_pin.sym} 680 1400 0 1 {name=lz16 lab=VSS}
T {unit of N1A} 620 1450 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 880 1400 0 0 {name=N1B1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 900 1370 0 1 {name=lz17 lab=n1s}
C {lab_pin.sym} 860 1400 0 0 {name=lz18 lab=VRING}
C {lab_pin.sym} 900 1430 0 1 {name=lz19 lab=t}
C {lab_pin.sym} 900 1400 0 1 {name=lz20 lab=VSS}
T {N1B: stacked for gain} 840 1450 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1100 1400 0 0 {name=N1B2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1120 1370 0 1 {name=lz21 lab=n1s}
C {lab_pin.sym} 1080 1400 0 0 {name=lz22 lab=VRING}
C {lab_pin.sym} 1120 1430 0 1 {name=lz23 lab=t}
C {lab_pin.sym} 1120 1400 0 1 {name=lz24 lab=VSS}
T {unit of N1B} 1060 1450 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1320 1400 0 0 {name=N1B3 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1340 1370 0 1 {name=lz25 lab=n1s}
C {lab_pin.sym} 1300 1400 0 0 {name=lz26 lab=VRING}
C {lab_pin.sym} 1340 1430 0 1 {name=lz27 lab=t}
C {lab_pin.sym} 1340 1400 0 1 {name=lz28 lab=VSS}
T {unit of N1B} 1280 1450 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1540 1400 0 0 {name=N1B4 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1560 1370 0 1 {name=lz29 lab=n1s}
C {lab_pin.sym} 1520 1400 0 0 {name=lz30 lab=VRING}
C {lab_pin.sym} 1560 1430 0 1 {name=lz31 lab=t}
C {lab_pin.sym} 1560 1400 0 1 {name=lz32 lab=VSS}
T {unit of N1B} 1500 1450 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1760 1400 0 0 {name=N2A1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1780 1370 0 1 {name=lz33 lab=g}
C {lab_pin.sym} 1740 1400 0 0 {name=lz34 lab=vf}
C {lab_pin.sym} 1780 1430 0 1 {name=lz35 lab=n2s}
C {lab_pin.sym} 1780 1400 0 1 {name=lz36 lab=VSS}
T {N2A, 4 x 4 fins: input pair, reference side} 1720 1450 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1980 1400 0 0 {name=N2A2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 2000 1370 0 1 {name=lz37 lab=g}
C {lab_pin.sym} 1960 1400 0 0 {name=lz38 lab=vf}
C {lab_pin.sym} 2000 1430 0 1 {name=lz39 lab=n2s}
C {lab_pin.sym} 2000 1400 0 1 {name=lz40 lab=VSS}
T {unit of N2A} 1940 1450 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 1660 0 0 {name=N2A3 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 1630 0 1 {name=lz41 lab=g}
C {lab_pin.sym} -20 1660 0 0 {name=lz42 lab=vf}
C {lab_pin.sym} 20 1690 0 1 {name=lz43 lab=n2s}
C {lab_pin.sym} 20 1660 0 1 {name=lz44 lab=VSS}
T {unit of N2A} -40 1710 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 220 1660 0 0 {name=N2A4 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 240 1630 0 1 {name=lz45 lab=g}
C {lab_pin.sym} 200 1660 0 0 {name=lz46 lab=vf}
C {lab_pin.sym} 240 1690 0 1 {name=lz47 lab=n2s}
C {lab_pin.sym} 240 1660 0 1 {name=lz48 lab=VSS}
T {unit of N2A} 180 1710 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 440 1660 0 0 {name=N2B1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 460 1630 0 1 {name=lz49 lab=n2s}
C {lab_pin.sym} 420 1660 0 0 {name=lz50 lab=vf}
C {lab_pin.sym} 460 1690 0 1 {name=lz51 lab=t}
C {lab_pin.sym} 460 1660 0 1 {name=lz52 lab=VSS}
T {N2B: stacked with N2A} 400 1710 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 660 1660 0 0 {name=N2B2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 680 1630 0 1 {name=lz53 lab=n2s}
C {lab_pin.sym} 640 1660 0 0 {name=lz54 lab=vf}
C {lab_pin.sym} 680 1690 0 1 {name=lz55 lab=t}
C {lab_pin.sym} 680 1660 0 1 {name=lz56 lab=VSS}
T {unit of N2B} 620 1710 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 880 1660 0 0 {name=N2B3 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 900 1630 0 1 {name=lz57 lab=n2s}
C {lab_pin.sym} 860 1660 0 0 {name=lz58 lab=vf}
C {lab_pin.sym} 900 1690 0 1 {name=lz59 lab=t}
C {lab_pin.sym} 900 1660 0 1 {name=lz60 lab=VSS}
T {unit of N2B} 840 1710 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1100 1660 0 0 {name=N2B4 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1120 1630 0 1 {name=lz61 lab=n2s}
C {lab_pin.sym} 1080 1660 0 0 {name=lz62 lab=vf}
C {lab_pin.sym} 1120 1690 0 1 {name=lz63 lab=t}
C {lab_pin.sym} 1120 1660 0 1 {name=lz64 lab=VSS}
T {unit of N2B} 1060 1710 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1320 1660 0 0 {name=NL1A1 model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 1340 1630 0 1 {name=lz65 lab=VDD}
C {lab_pin.sym} 1300 1660 0 0 {name=lz66 lab=d}
C {lab_pin.sym} 1340 1690 0 1 {name=lz67 lab=nl1s}
C {lab_pin.sym} 1340 1660 0 1 {name=lz68 lab=VDD}
T {NL1A, 4 x 16 fins: pass density at 80 uA} 1280 1710 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1540 1660 0 0 {name=NL1A2 model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 1560 1630 0 1 {name=lz69 lab=VDD}
C {lab_pin.sym} 1520 1660 0 0 {name=lz70 lab=d}
C {lab_pin.sym} 1560 1690 0 1 {name=lz71 lab=nl1s}
C {lab_pin.sym} 1560 1660 0 1 {name=lz72 lab=VDD}
T {unit of NL1A} 1500 1710 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1760 1660 0 0 {name=NL1A3 model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 1780 1630 0 1 {name=lz73 lab=VDD}
C {lab_pin.sym} 1740 1660 0 0 {name=lz74 lab=d}
C {lab_pin.sym} 1780 1690 0 1 {name=lz75 lab=nl1s}
C {lab_pin.sym} 1780 1660 0 1 {name=lz76 lab=VDD}
T {unit of NL1A} 1720 1710 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1980 1660 0 0 {name=NL1A4 model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 2000 1630 0 1 {name=lz77 lab=VDD}
C {lab_pin.sym} 1960 1660 0 0 {name=lz78 lab=d}
C {lab_pin.sym} 2000 1690 0 1 {name=lz79 lab=nl1s}
C {lab_pin.sym} 2000 1660 0 1 {name=lz80 lab=VDD}
T {unit of NL1A} 1940 1710 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 1920 0 0 {name=NL1B1 model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 20 1890 0 1 {name=lz81 lab=nl1s}
C {lab_pin.sym} -20 1920 0 0 {name=lz82 lab=d}
C {lab_pin.sym} 20 1950 0 1 {name=lz83 lab=d}
C {lab_pin.sym} 20 1920 0 1 {name=lz84 lab=VDD}
T {NL1B: stacked for output resistance} -40 1970 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 220 1920 0 0 {name=NL1B2 model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 240 1890 0 1 {name=lz85 lab=nl1s}
C {lab_pin.sym} 200 1920 0 0 {name=lz86 lab=d}
C {lab_pin.sym} 240 1950 0 1 {name=lz87 lab=d}
C {lab_pin.sym} 240 1920 0 1 {name=lz88 lab=VDD}
T {unit of NL1B} 180 1970 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 440 1920 0 0 {name=NL1B3 model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 460 1890 0 1 {name=lz89 lab=nl1s}
C {lab_pin.sym} 420 1920 0 0 {name=lz90 lab=d}
C {lab_pin.sym} 460 1950 0 1 {name=lz91 lab=d}
C {lab_pin.sym} 460 1920 0 1 {name=lz92 lab=VDD}
T {unit of NL1B} 400 1970 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 660 1920 0 0 {name=NL1B4 model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 680 1890 0 1 {name=lz93 lab=nl1s}
C {lab_pin.sym} 640 1920 0 0 {name=lz94 lab=d}
C {lab_pin.sym} 680 1950 0 1 {name=lz95 lab=d}
C {lab_pin.sym} 680 1920 0 1 {name=lz96 lab=VDD}
T {unit of NL1B} 620 1970 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 880 1920 0 0 {name=NL2A1 model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 900 1890 0 1 {name=lz97 lab=VDD}
C {lab_pin.sym} 860 1920 0 0 {name=lz98 lab=d}
C {lab_pin.sym} 900 1950 0 1 {name=lz99 lab=nl2s}
C {lab_pin.sym} 900 1920 0 1 {name=lz100 lab=VDD}
T {NL2A: matches NL1A} 840 1970 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1100 1920 0 0 {name=NL2A2 model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 1120 1890 0 1 {name=lz101 lab=VDD}
C {lab_pin.sym} 1080 1920 0 0 {name=lz102 lab=d}
C {lab_pin.sym} 1120 1950 0 1 {name=lz103 lab=nl2s}
C {lab_pin.sym} 1120 1920 0 1 {name=lz104 lab=VDD}
T {unit of NL2A} 1060 1970 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1320 1920 0 0 {name=NL2A3 model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 1340 1890 0 1 {name=lz105 lab=VDD}
C {lab_pin.sym} 1300 1920 0 0 {name=lz106 lab=d}
C {lab_pin.sym} 1340 1950 0 1 {name=lz107 lab=nl2s}
C {lab_pin.sym} 1340 1920 0 1 {name=lz108 lab=VDD}
T {unit of NL2A} 1280 1970 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1540 1920 0 0 {name=NL2A4 model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 1560 1890 0 1 {name=lz109 lab=VDD}
C {lab_pin.sym} 1520 1920 0 0 {name=lz110 lab=d}
C {lab_pin.sym} 1560 1950 0 1 {name=lz111 lab=nl2s}
C {lab_pin.sym} 1560 1920 0 1 {name=lz112 lab=VDD}
T {unit of NL2A} 1500 1970 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1760 1920 0 0 {name=NL2B1 model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 1780 1890 0 1 {name=lz113 lab=nl2s}
C {lab_pin.sym} 1740 1920 0 0 {name=lz114 lab=d}
C {lab_pin.sym} 1780 1950 0 1 {name=lz115 lab=g}
C {lab_pin.sym} 1780 1920 0 1 {name=lz116 lab=VDD}
T {NL2B: stacked with NL2A} 1720 1970 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1980 1920 0 0 {name=NL2B2 model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 2000 1890 0 1 {name=lz117 lab=nl2s}
C {lab_pin.sym} 1960 1920 0 0 {name=lz118 lab=d}
C {lab_pin.sym} 2000 1950 0 1 {name=lz119 lab=g}
C {lab_pin.sym} 2000 1920 0 1 {name=lz120 lab=VDD}
T {unit of NL2B} 1940 1970 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 2180 0 0 {name=NL2B3 model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 20 2150 0 1 {name=lz121 lab=nl2s}
C {lab_pin.sym} -20 2180 0 0 {name=lz122 lab=d}
C {lab_pin.sym} 20 2210 0 1 {name=lz123 lab=g}
C {lab_pin.sym} 20 2180 0 1 {name=lz124 lab=VDD}
T {unit of NL2B} -40 2230 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 220 2180 0 0 {name=NL2B4 model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 240 2150 0 1 {name=lz125 lab=nl2s}
C {lab_pin.sym} 200 2180 0 0 {name=lz126 lab=d}
C {lab_pin.sym} 240 2210 0 1 {name=lz127 lab=g}
C {lab_pin.sym} 240 2180 0 1 {name=lz128 lab=VDD}
T {unit of NL2B} 180 2230 0 0 0.15 0.15 {}
