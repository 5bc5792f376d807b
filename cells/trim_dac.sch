v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {trim_dac: 5-bit binary current-steering trim DAC plus a half-LSB bit. Units are the thr_dac's unit (PMOS 0.5/40,
~12.5 nA here), each a separate instance (own mismatch draw); bit k has 2^k units; half is two units in series (~6 nA).
A set bit steers its units into itrim_p (into the disc's itrim pin, 7/8 up its vref-side load, so one unit is
7/8 x 12.5 nA / gm ~1.4 mV at sh_out, tt); a clear bit steers them into vss, so the supply current does not move
with the code. A set bit raises the threshold; code 16 is mid-range. Inputs are 0/vdd CMOS levels.
Bias: ib_trim = 50 nA drawn OUT of the cell from the diode of 4 units (the bias block sinks it); unit = ib_trim/4.
Output: itrim_p sources (code + half/2) x 12.5 nA. Full scale 31 x 12.5 = 0.39 uA (0.34 uA effective, 7/8 weight).} -1200 -900 0 0 0.25 0.25 {}
C {devices/iopin.sym} -1200 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1200 -470 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1200 -440 0 0 {name=p3 lab=trim4}
C {devices/ipin.sym} -1200 -410 0 0 {name=p4 lab=trim3}
C {devices/ipin.sym} -1200 -380 0 0 {name=p5 lab=trim2}
C {devices/ipin.sym} -1200 -350 0 0 {name=p6 lab=trim1}
C {devices/ipin.sym} -1200 -320 0 0 {name=p7 lab=trim0}
C {devices/ipin.sym} -1200 -290 0 0 {name=p8 lab=half}
C {devices/iopin.sym} -1200 -260 0 0 {name=p9 lab=ib_trim}
C {devices/opin.sym} -1200 -230 0 0 {name=p10 lab=itrim_p}
T {ib_trim: 50 nA flows out of this pin. itrim_p: (code + half/2) x 12.5 nA flows out of this pin into the disc} -1160 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 0 0 0 {name=MD[4:1] l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -30 0 1 {name=lds lab=vdd}
C {devices/lab_pin.sym} -820 0 0 0 {name=ldg lab=ib_trim}
C {devices/lab_pin.sym} -780 30 0 1 {name=ldd lab=ib_trim}
C {devices/lab_pin.sym} -780 0 0 1 {name=ldb lab=vdd}
T {4 x 0.5/40: diode of four units, 50 nA; 20 um2 each (sigma dI/I ~0.65 %), gm/I ~12, long channel for 12.5 nA} -740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=MU4[16:1] l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l4s lab=vdd}
C {devices/lab_pin.sym} -420 0 0 0 {name=l4g lab=ib_trim}
C {devices/lab_pin.sym} -380 30 0 1 {name=l4d lab=d[4]}
C {devices/lab_pin.sym} -380 0 0 1 {name=l4b lab=vdd}
T {16 units: bit 4} -340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 200 0 0 {name=MU3[8:1] l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 170 0 1 {name=l3s lab=vdd}
C {devices/lab_pin.sym} -420 200 0 0 {name=l3g lab=ib_trim}
C {devices/lab_pin.sym} -380 230 0 1 {name=l3d lab=d[3]}
C {devices/lab_pin.sym} -380 200 0 1 {name=l3b lab=vdd}
T {8 units: bit 3} -340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 400 0 0 {name=MU2[4:1] l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 370 0 1 {name=l2s lab=vdd}
C {devices/lab_pin.sym} -420 400 0 0 {name=l2g lab=ib_trim}
C {devices/lab_pin.sym} -380 430 0 1 {name=l2d lab=d[2]}
C {devices/lab_pin.sym} -380 400 0 1 {name=l2b lab=vdd}
T {4 units: bit 2} -340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 600 0 0 {name=MU1[2:1] l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 570 0 1 {name=l1s lab=vdd}
C {devices/lab_pin.sym} -420 600 0 0 {name=l1g lab=ib_trim}
C {devices/lab_pin.sym} -380 630 0 1 {name=l1d lab=d[1]}
C {devices/lab_pin.sym} -380 600 0 1 {name=l1b lab=vdd}
T {2 units: bit 1} -340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 800 0 0 {name=MU0 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 770 0 1 {name=l0s lab=vdd}
C {devices/lab_pin.sym} -420 800 0 0 {name=l0g lab=ib_trim}
C {devices/lab_pin.sym} -380 830 0 1 {name=l0d lab=d[0]}
C {devices/lab_pin.sym} -380 800 0 1 {name=l0b lab=vdd}
T {1 unit: bit 0} -340 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1000 0 0 {name=MH1 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 970 0 1 {name=lh1s lab=vdd}
C {devices/lab_pin.sym} -420 1000 0 0 {name=lh1g lab=ib_trim}
C {devices/lab_pin.sym} -380 1030 0 1 {name=lh1d lab=hm}
C {devices/lab_pin.sym} -380 1000 0 1 {name=lh1b lab=vdd}
T {unit, upper half of the half-LSB stack} -340 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1200 0 0 {name=MH2 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 1170 0 1 {name=lh2s lab=hm}
C {devices/lab_pin.sym} -420 1200 0 0 {name=lh2g lab=ib_trim}
C {devices/lab_pin.sym} -380 1230 0 1 {name=lh2d lab=dh}
C {devices/lab_pin.sym} -380 1200 0 1 {name=lh2b lab=vdd}
T {unit, lower half: two units in series act as one of twice the length, ~6 nA} -340 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MSP[5:0] l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lsps lab=d[4:0],dh}
C {devices/lab_pin.sym} 180 0 0 0 {name=lspg lab=tb[4:0],hb}
C {devices/lab_pin.sym} 220 30 0 1 {name=lspd lab=itrim_p}
C {devices/lab_pin.sym} 220 0 0 1 {name=lspb lab=vdd}
T {1/0.3: steer to itrim_p when the bit is set (gate = complement low); up to 200 nA at Vsg ~0.5 V} 260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MSN[5:0] l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=lsns lab=d[4:0],dh}
C {devices/lab_pin.sym} 180 200 0 0 {name=lsng lab=trim4,trim3,trim2,trim1,trim0,half}
C {devices/lab_pin.sym} 220 230 0 1 {name=lsnd lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=lsnb lab=vdd}
T {1/0.3: dump to vss when the bit is clear, same switch as MSP} 260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MIP[5:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=lips lab=vdd}
C {devices/lab_pin.sym} 180 400 0 0 {name=lipg lab=trim4,trim3,trim2,trim1,trim0,half}
C {devices/lab_pin.sym} 220 430 0 1 {name=lipd lab=tb[4:0],hb}
C {devices/lab_pin.sym} 220 400 0 1 {name=lipb lab=vdd}
T {0.3/0.13: complement inverter, static} 260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MIN[5:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=lind lab=tb[4:0],hb}
C {devices/lab_pin.sym} 180 600 0 0 {name=ling lab=trim4,trim3,trim2,trim1,trim0,half}
C {devices/lab_pin.sym} 220 630 0 1 {name=lins lab=vss}
C {devices/lab_pin.sym} 220 600 0 1 {name=linb lab=vss}
T {0.15/0.13: complement inverter} 260 580 0 0 0.2 0.2 {}
