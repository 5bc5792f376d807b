v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=ilad}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=cal7}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=cal6}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=cal5}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=cal4}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=cal3}
C {devices/ipin.sym} -400 -440 0 0 {name=p9 lab=cal2}
C {devices/ipin.sym} -400 -420 0 0 {name=p10 lab=cal1}
C {devices/ipin.sym} -400 -400 0 0 {name=p11 lab=cal0}
C {devices/opin.sym} -400 -380 0 0 {name=p12 lab=tap_hi}
C {devices/opin.sym} -400 -360 0 0 {name=p13 lab=tap_lo}
T {cal_ladder: calibration-charge ladder. I_lad = 100 nA flows INTO ilad (from the bias block's PMOS mirror;
ideal in the inject bench) and down 256 equal rhigh units to vss: node k sits k x 0.8 mV above vss at tt.
tap_hi = node 16(a+1), tap_lo = node 16-b for cal = 16a+b (a = cal[7:4], b = cal[3:0]), so
V(tap_hi) - V(tap_lo) = cal x 0.8 mV. Two binary NMOS pass trees pick the taps (every tap is below 0.3 V, so
NMOS alone conduct with Vgs >= 0.78 V at vdd = 1.08 V); the complements are made by the inverters here.
No static current besides I_lad; the taps carry no DC current.} -400 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R[255:0] w=0.5e-6 l=2.37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p14 lab=ilad,n[255:1]}
C {devices/lab_pin.sym} 0 30 0 0 {name=p15 lab=n[255:1],vss}
T {R[255:0] w/l = 0.5u/2.37u: 7.99 kOhm each at tt (1360 ohm/sq, weff = w - 40 nm, plus the heads; measured, res_typ),
so 100 nA x 8 kOhm = 0.8 mV a unit; 256 separate units for independent mismatch draws;
top node 256 = ilad sits at 205 mV tt, ~290 mV ss_cold (wcs +25 %, tc1 at -30 C +13 %)} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MPI[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=p16 lab=vdd}
C {devices/lab_pin.sym} 180 -400 0 0 {name=p17 lab=cal7,cal6,cal5,cal4,cal3,cal2,cal1,cal0}
C {devices/lab_pin.sym} 220 -370 0 1 {name=p18 lab=cal7b,cal6b,cal5b,cal4b,cal3b,cal2b,cal1b,cal0b}
C {devices/lab_pin.sym} 220 -400 0 1 {name=p19 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MNI[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=p20 lab=cal7b,cal6b,cal5b,cal4b,cal3b,cal2b,cal1b,cal0b}
C {devices/lab_pin.sym} 180 -300 0 0 {name=p21 lab=cal7,cal6,cal5,cal4,cal3,cal2,cal1,cal0}
C {devices/lab_pin.sym} 220 -270 0 1 {name=p22 lab=vss}
C {devices/lab_pin.sym} 220 -300 0 1 {name=p23 lab=vss}
T {MPI/MNI 0.3u/0.13u: complements of cal[7:0]; the code changes only while strobe is low,
so small, slow static CMOS inverters suffice; no static current} 250 -420 0 0 0.2 0.2 {}
T {tap_hi tree, selects node 16(a+1): level 1 on cal4, 2 on cal5, 3 on cal6, 4 on cal7} 380 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MH1E[7:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=p24 lab=n[240],n[208],n[176],n[144],n[112],n[80],n[48],n[16]}
C {devices/lab_pin.sym} 380 0 0 0 {name=p25 lab=cal4b}
C {devices/lab_pin.sym} 420 30 0 1 {name=p26 lab=h1[7:0]}
C {devices/lab_pin.sym} 420 0 0 1 {name=p27 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MH1O[7:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=p28 lab=ilad,n[224],n[192],n[160],n[128],n[96],n[64],n[32]}
C {devices/lab_pin.sym} 380 200 0 0 {name=p29 lab=cal4}
C {devices/lab_pin.sym} 420 230 0 1 {name=p30 lab=h1[7:0]}
C {devices/lab_pin.sym} 420 200 0 1 {name=p31 lab=vss}
T {all pass devices 0.15u/0.13u (the least device): Ron ~12 kOhm at Vgs - Vt = 0.28 V (ss_cold),
four in series ~50 kOhm against a ladder node of up to 2.9 MOhm (< 2 % of the tap's RC).
Least size because the ON gates leak into the ladder at ff_hot (1.32 V, 70 C, measured one switch,
Vs = Vd = 0.1 V): 0.3u/0.2u 121 pA, 0.3u/0.13u 28 pA, 0.15u/0.13u 5.3 pA; 30 ON gates of 0.3u/0.2u
gave 0.88 LSB of DNL at ff_hot. OFF devices leak 18 pA at 10 mV and 71 pA at 120 mV (ff_hot) and
leave 0.13 LSB of DNL there; longer or wider devices leak more in this kit} 380 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MH2E[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=p32 lab=h1[6],h1[4],h1[2],h1[0]}
C {devices/lab_pin.sym} 580 0 0 0 {name=p33 lab=cal5b}
C {devices/lab_pin.sym} 620 30 0 1 {name=p34 lab=h2[3:0]}
C {devices/lab_pin.sym} 620 0 0 1 {name=p35 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MH2O[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=p36 lab=h1[7],h1[5],h1[3],h1[1]}
C {devices/lab_pin.sym} 580 200 0 0 {name=p37 lab=cal5}
C {devices/lab_pin.sym} 620 230 0 1 {name=p38 lab=h2[3:0]}
C {devices/lab_pin.sym} 620 200 0 1 {name=p39 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MH3E[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=p40 lab=h2[2],h2[0]}
C {devices/lab_pin.sym} 780 0 0 0 {name=p41 lab=cal6b}
C {devices/lab_pin.sym} 820 30 0 1 {name=p42 lab=h3[1:0]}
C {devices/lab_pin.sym} 820 0 0 1 {name=p43 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MH3O[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=p44 lab=h2[3],h2[1]}
C {devices/lab_pin.sym} 780 200 0 0 {name=p45 lab=cal6}
C {devices/lab_pin.sym} 820 230 0 1 {name=p46 lab=h3[1:0]}
C {devices/lab_pin.sym} 820 200 0 1 {name=p47 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MH4E l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=p48 lab=h3[0]}
C {devices/lab_pin.sym} 980 0 0 0 {name=p49 lab=cal7b}
C {devices/lab_pin.sym} 1020 30 0 1 {name=p50 lab=tap_hi}
C {devices/lab_pin.sym} 1020 0 0 1 {name=p51 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MH4O l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=p52 lab=h3[1]}
C {devices/lab_pin.sym} 980 200 0 0 {name=p53 lab=cal7}
C {devices/lab_pin.sym} 1020 230 0 1 {name=p54 lab=tap_hi}
C {devices/lab_pin.sym} 1020 200 0 1 {name=p55 lab=vss}
T {tap_lo tree, selects node 16-b: level 1 on cal0, 2 on cal1, 3 on cal2, 4 on cal3} 380 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=ML1E[7:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=p56 lab=n[2],n[4],n[6],n[8],n[10],n[12],n[14],n[16]}
C {devices/lab_pin.sym} 380 500 0 0 {name=p57 lab=cal0b}
C {devices/lab_pin.sym} 420 530 0 1 {name=p58 lab=l1[7:0]}
C {devices/lab_pin.sym} 420 500 0 1 {name=p59 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=ML1O[7:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 1 {name=p60 lab=n[1],n[3],n[5],n[7],n[9],n[11],n[13],n[15]}
C {devices/lab_pin.sym} 380 700 0 0 {name=p61 lab=cal0}
C {devices/lab_pin.sym} 420 730 0 1 {name=p62 lab=l1[7:0]}
C {devices/lab_pin.sym} 420 700 0 1 {name=p63 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=ML2E[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=p64 lab=l1[6],l1[4],l1[2],l1[0]}
C {devices/lab_pin.sym} 580 500 0 0 {name=p65 lab=cal1b}
C {devices/lab_pin.sym} 620 530 0 1 {name=p66 lab=l2[3:0]}
C {devices/lab_pin.sym} 620 500 0 1 {name=p67 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=ML2O[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 1 {name=p68 lab=l1[7],l1[5],l1[3],l1[1]}
C {devices/lab_pin.sym} 580 700 0 0 {name=p69 lab=cal1}
C {devices/lab_pin.sym} 620 730 0 1 {name=p70 lab=l2[3:0]}
C {devices/lab_pin.sym} 620 700 0 1 {name=p71 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=ML3E[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=p72 lab=l2[2],l2[0]}
C {devices/lab_pin.sym} 780 500 0 0 {name=p73 lab=cal2b}
C {devices/lab_pin.sym} 820 530 0 1 {name=p74 lab=l3[1:0]}
C {devices/lab_pin.sym} 820 500 0 1 {name=p75 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=ML3O[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 1 {name=p76 lab=l2[3],l2[1]}
C {devices/lab_pin.sym} 780 700 0 0 {name=p77 lab=cal2}
C {devices/lab_pin.sym} 820 730 0 1 {name=p78 lab=l3[1:0]}
C {devices/lab_pin.sym} 820 700 0 1 {name=p79 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=ML4E l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 1 {name=p80 lab=l3[0]}
C {devices/lab_pin.sym} 980 500 0 0 {name=p81 lab=cal3b}
C {devices/lab_pin.sym} 1020 530 0 1 {name=p82 lab=tap_lo}
C {devices/lab_pin.sym} 1020 500 0 1 {name=p83 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=ML4O l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 1 {name=p84 lab=l3[1]}
C {devices/lab_pin.sym} 980 700 0 0 {name=p85 lab=cal3}
C {devices/lab_pin.sym} 1020 730 0 1 {name=p86 lab=tap_lo}
C {devices/lab_pin.sym} 1020 700 0 1 {name=p87 lab=vss}
