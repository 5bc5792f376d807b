v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {thr_dac: 6-bit binary current-steering threshold DAC. Each unit (PMOS 0.5/40, ~10 nA) is a separate instance
so that each has its own mismatch draw; bit k has 2^k units. A set bit steers its units into ith_p (into the
disc's ith pin, the top of its vref-side load); a clear bit leaves its units without a drain path, so they carry no current (the
code is static: the global threshold code). The supply current is the set units plus the diode. Inputs thr5..thr0 are 0/vdd CMOS levels.
Bias: ib_thr = 43 nA drawn OUT of the cell from the diode of 5 units (the bias block sinks it), so one unit
carries ib_thr / 5 = 9 nA. Output: ith_p sources code x 10 nA (about code x 1.3 mV of threshold at sh_out, tt; thr_code 13 gives
trip16 = 39.4 mV, thresh bench).} -1200 -900 0 0 0.25 0.25 {}
C {devices/iopin.sym} -1200 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1200 -470 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1200 -440 0 0 {name=p3 lab=thr5}
C {devices/ipin.sym} -1200 -410 0 0 {name=p4 lab=thr4}
C {devices/ipin.sym} -1200 -380 0 0 {name=p5 lab=thr3}
C {devices/ipin.sym} -1200 -350 0 0 {name=p6 lab=thr2}
C {devices/ipin.sym} -1200 -320 0 0 {name=p7 lab=thr1}
C {devices/ipin.sym} -1200 -290 0 0 {name=p8 lab=thr0}
C {devices/iopin.sym} -1200 -260 0 0 {name=p9 lab=ib_thr}
C {devices/opin.sym} -1200 -230 0 0 {name=p10 lab=ith_p}
T {ib_thr: 43 nA flows out of this pin. ith_p: code x 10 nA flows out of this pin into the disc} -1160 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 0 0 0 {name=MD[5:1] l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -30 0 1 {name=lds lab=vdd}
C {devices/lab_pin.sym} -820 0 0 0 {name=ldg lab=ib_thr}
C {devices/lab_pin.sym} -780 30 0 1 {name=ldd lab=ib_thr}
C {devices/lab_pin.sym} -780 0 0 1 {name=ldb lab=vdd}
T {5 x 0.5/40: diode of five units, 43 nA; 20 um2 each (sigma dI/I ~0.65 %), gm/I ~13} -740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=MU5[32:1] l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l5s lab=vdd}
C {devices/lab_pin.sym} -420 0 0 0 {name=l5g lab=ib_thr}
C {devices/lab_pin.sym} -380 30 0 1 {name=l5d lab=d[5]}
C {devices/lab_pin.sym} -380 0 0 1 {name=l5b lab=vdd}
T {32 units: bit 5} -340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 200 0 0 {name=MU4[16:1] l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 170 0 1 {name=l4s lab=vdd}
C {devices/lab_pin.sym} -420 200 0 0 {name=l4g lab=ib_thr}
C {devices/lab_pin.sym} -380 230 0 1 {name=l4d lab=d[4]}
C {devices/lab_pin.sym} -380 200 0 1 {name=l4b lab=vdd}
T {16 units: bit 4} -340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 400 0 0 {name=MU3[8:1] l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 370 0 1 {name=l3s lab=vdd}
C {devices/lab_pin.sym} -420 400 0 0 {name=l3g lab=ib_thr}
C {devices/lab_pin.sym} -380 430 0 1 {name=l3d lab=d[3]}
C {devices/lab_pin.sym} -380 400 0 1 {name=l3b lab=vdd}
T {8 units: bit 3} -340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 600 0 0 {name=MU2[4:1] l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 570 0 1 {name=l2s lab=vdd}
C {devices/lab_pin.sym} -420 600 0 0 {name=l2g lab=ib_thr}
C {devices/lab_pin.sym} -380 630 0 1 {name=l2d lab=d[2]}
C {devices/lab_pin.sym} -380 600 0 1 {name=l2b lab=vdd}
T {4 units: bit 2} -340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 800 0 0 {name=MU1[2:1] l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 770 0 1 {name=l1s lab=vdd}
C {devices/lab_pin.sym} -420 800 0 0 {name=l1g lab=ib_thr}
C {devices/lab_pin.sym} -380 830 0 1 {name=l1d lab=d[1]}
C {devices/lab_pin.sym} -380 800 0 1 {name=l1b lab=vdd}
T {2 units: bit 1} -340 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1000 0 0 {name=MU0 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 970 0 1 {name=l0s lab=vdd}
C {devices/lab_pin.sym} -420 1000 0 0 {name=l0g lab=ib_thr}
C {devices/lab_pin.sym} -380 1030 0 1 {name=l0d lab=d[0]}
C {devices/lab_pin.sym} -380 1000 0 1 {name=l0b lab=vdd}
T {1 unit: bit 0} -340 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MSP[5:0] l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lsps lab=d[5:0]}
C {devices/lab_pin.sym} 180 0 0 0 {name=lspg lab=tb[5:0]}
C {devices/lab_pin.sym} 220 30 0 1 {name=lspd lab=ith_p}
C {devices/lab_pin.sym} 220 0 0 1 {name=lspb lab=vdd}
T {1/0.3: steer to ith_p when the bit is set (gate = complement low); carries up to 320 nA with Vsg ~0.5 V,
so the unit drains sit ~0.5 V above ith_p and the units keep Vsd > 0.3 V at ss_cold} 260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MIP[5:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=lips lab=vdd}
C {devices/lab_pin.sym} 180 400 0 0 {name=lipg lab=thr5,thr4,thr3,thr2,thr1,thr0}
C {devices/lab_pin.sym} 220 430 0 1 {name=lipd lab=tb[5:0]}
C {devices/lab_pin.sym} 220 400 0 1 {name=lipb lab=vdd}
T {0.3/0.13: complement inverter, static (no current at rest)} 260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MIN[5:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=lind lab=tb[5:0]}
C {devices/lab_pin.sym} 180 600 0 0 {name=ling lab=thr5,thr4,thr3,thr2,thr1,thr0}
C {devices/lab_pin.sym} 220 630 0 1 {name=lins lab=vss}
C {devices/lab_pin.sym} 220 600 0 1 {name=linb lab=vss}
T {0.15/0.13: complement inverter} 260 580 0 0 0.2 0.2 {}
