v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {disc: fires (disc = vdd) while sh_out < vref - Vth; Vth = (I_ith + 7/8 I_itrim) / gm of the pair, plus offsets.
Stage 1 band-limited to the shaper (Cd); stage 2 with a clamped output x; stage 3 and two inverters; hysteresis Mh/Mhs.} -1200 -900 0 0 0.25 0.25 {}
C {devices/iopin.sym} -1200 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1200 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1200 -340 0 0 {name=p3 lab=sh_out}
C {devices/ipin.sym} -1200 -310 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} -1200 -280 0 0 {name=p5 lab=ith}
C {devices/iopin.sym} -1200 -250 0 0 {name=p6 lab=itrim}
C {devices/opin.sym} -1200 -220 0 0 {name=p7 lab=disc}
C {devices/iopin.sym} -1200 -190 0 0 {name=p8 lab=ib_disc}
T {ib_disc: 100 nA flows out of this pin (PMOS diode M7 to vdd)} -1160 -200 0 0 0.2 0.2 {}
T {ith, itrim: DAC currents flow into these pins} -1160 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 0 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -30 0 1 {name=l7s lab=vdd}
C {devices/lab_pin.sym} -820 0 0 0 {name=l7g lab=ib_disc}
C {devices/lab_pin.sym} -780 30 0 1 {name=l7d lab=ib_disc}
C {devices/lab_pin.sym} -780 0 0 1 {name=l7b lab=vdd}
T {1/2: bias diode, 100 nA, moderate inversion (Vsg ~0.41 V tt)} -740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 200 0 0 {name=M8t l=2u w=18u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 170 0 1 {name=l8ts lab=vdd}
C {devices/lab_pin.sym} -820 200 0 0 {name=l8tg lab=ib_disc}
C {devices/lab_pin.sym} -780 230 0 1 {name=l8td lab=tail}
C {devices/lab_pin.sym} -780 200 0 1 {name=l8tb lab=vdd}
T {18/2: tail, 18x M7 (~1.5 uA tt); Vdsat ~0.1 V fits the 0.2 V left at ss_cold} -740 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=M1[2:1] l=6.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l1s lab=tail}
C {devices/lab_pin.sym} -420 0 0 0 {name=l1g lab=sh_out}
C {devices/lab_pin.sym} -380 30 0 1 {name=l1d lab=a}
C {devices/lab_pin.sym} -380 0 0 1 {name=l1b lab=vdd}
T {2 x 2/6.5 = 26 um2: pair, Vov ~0.2 V (gm ~6.7 uS); sigma Vt 0.43 mV; two units for the common centroid} -340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 200 0 0 {name=M2[2:1] l=6.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 170 0 1 {name=l2s lab=tail}
C {devices/lab_pin.sym} -420 200 0 0 {name=l2g lab=vref}
C {devices/lab_pin.sym} -380 230 0 1 {name=l2d lab=ith}
C {devices/lab_pin.sym} -380 200 0 1 {name=l2b lab=vdd}
T {2 x 2/6.5: matched to M1 (vref side: loses current as sh_out falls)} -340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -400 400 0 0 {name=Ra[8:1] w=0.5e-6 l=16e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 370 0 1 {name=lrap lab=a,ra[7:1]}
C {devices/lab_pin.sym} -400 430 0 1 {name=lram lab=ra[7:1],vss}
T {8 x 0.5/16 rhigh (52 k each, 417 k tt): gain gm R ~2.8; drain ~0.35 V tt; separate units, interleaved with Rb} -340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -400 600 0 0 {name=Rb[8:1] w=0.5e-6 l=16e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 570 0 1 {name=lrbp lab=ith,itrim,rb[6:1]}
C {devices/lab_pin.sym} -400 630 0 1 {name=lrbm lab=itrim,rb[6:1],vss}
T {same 8 units as Ra; itrim enters 7 units above vss, so a trim current weighs 7/8} -340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M11 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11s lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11g lab=ib_disc}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11d lab=nb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l11b lab=vdd}
T {0.5/2: half of M7, 50 nA for the NMOS bias nb} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M12 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l12d lab=nb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l12g lab=nb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l12s lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12b lab=vss}
T {2/2: NMOS diode, 50 nA, weak inversion so the tail M9 keeps Vds ~0.1 V at ff_hot} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M9 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9d lab=t2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l9g lab=nb}
C {devices/lab_pin.sym} 20 430 0 1 {name=l9s lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l9b lab=vss}
T {5/2: stage-2 tail, ~0.27 uA tt, its copy into the clamp at rest as much; sets the speed of the drawn x node} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M5a[2:1] l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5ad lab=x}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5ag lab=a}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5as lab=t2}
C {devices/lab_pin.sym} 420 0 0 1 {name=l5ab lab=vss}
T {2 x 0.5/1: stage-2 pair, weak inversion; small gate C; sigma Vt 3.9 mV / stage-1 gain 2.6} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M5b[2:1] l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l5bd lab=pb2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l5bg lab=ith}
C {devices/lab_pin.sym} 420 230 0 1 {name=l5bs lab=t2}
C {devices/lab_pin.sym} 420 200 0 1 {name=l5bb lab=vss}
T {2 x 0.5/1: matched to M5a} 460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M6a l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l6as lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l6ag lab=pb2}
C {devices/lab_pin.sym} 420 430 0 1 {name=l6ad lab=pb2}
C {devices/lab_pin.sym} 420 400 0 1 {name=l6ab lab=vdd}
T {0.5/0.5: mirror diode, short so that x has little C (speed); Vsd equals M6b's at the switching point} 460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M6b l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l6bs lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l6bg lab=pb2}
C {devices/lab_pin.sym} 420 630 0 1 {name=l6bd lab=x}
C {devices/lab_pin.sym} 420 600 0 1 {name=l6bb lab=vdd}
T {0.5/0.5: mirror output into x} 460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M8 l=0.5u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l8s lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l8g lab=x}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l8d lab=y}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l8b lab=vdd}
T {0.25/0.5: half of M6's density; with the 50 nA load it switches near x = V(pb2)} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M10 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l10d lab=y}
C {devices/lab_pin.sym} 980 200 0 0 {name=l10g lab=nb}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l10s lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l10b lab=vss}
T {2/2: = M12, 50 nA load of stage 3 (no current at rest: y sits at vss)} 1060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=Mr l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=lrs lab=pb2}
C {devices/lab_pin.sym} 980 400 0 0 {name=lrg lab=cgp}
C {devices/lab_pin.sym} 1020 430 0 1 {name=lrd lab=cgp}
C {devices/lab_pin.sym} 1020 400 0 1 {name=lrb lab=vdd}
T {2/1: level shift, cgp = V(pb2) - Vsg at 12 nA; wide so Mc/Mr = 1/13} 1060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=Mir l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=lird lab=cgp}
C {devices/lab_pin.sym} 980 600 0 0 {name=lirg lab=nb}
C {devices/lab_pin.sym} 1020 630 0 1 {name=lirs lab=vss}
C {devices/lab_pin.sym} 1020 600 0 1 {name=lirb lab=vss}
T {0.5/2: 1/4 of M12, ~12 nA through Mr} 1060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=Mc l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=lcs lab=x}
C {devices/lab_pin.sym} 980 800 0 0 {name=lcg lab=cgp}
C {devices/lab_pin.sym} 1020 830 0 1 {name=lcd lab=vss}
C {devices/lab_pin.sym} 1020 800 0 1 {name=lcb lab=vdd}
T {0.15/1: clamp of x, ~1 nA at x = V(pb2); small, x is the slow node (0.5/3.3: k 0.78 at ff_hot)} 1060 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Mhs l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=lhsd lab=x}
C {devices/lab_pin.sym} 1580 0 0 0 {name=lhsg lab=y}
C {devices/lab_pin.sym} 1620 30 0 1 {name=lhss lab=h1}
C {devices/lab_pin.sym} 1620 0 0 1 {name=lhsb lab=vss}
T {0.15/0.5: hysteresis switch, on while y is high (firing); least C on x} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=Mh l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=lhd lab=h1}
C {devices/lab_pin.sym} 1580 200 0 0 {name=lhg lab=nb}
C {devices/lab_pin.sym} 1620 230 0 1 {name=lhs lab=vss}
C {devices/lab_pin.sym} 1620 200 0 1 {name=lhb lab=vss}
T {0.8/2: I_h ~30 nA; hysteresis I_h / (gm5 x stage-1 gain), 1 to 6 mV at sh_out; its feedback helps a small overdrive fire (0.4/2: k 0.76 at ff_hot)} 1660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=M16 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l16s lab=vdd}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l16g lab=y}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l16d lab=yb}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l16b lab=vdd}
T {0.15/0.5: first inverter, least gate C on y} 1660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M17 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l17d lab=yb}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l17g lab=y}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l17s lab=vss}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l17b lab=vss}
T {0.15/0.5: first inverter} 1660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=M18 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l18s lab=vdd}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l18g lab=yb}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l18d lab=disc}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l18b lab=vdd}
T {0.3/0.5: output inverter, drives the logic's input} 1660 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=M19 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l19d lab=disc}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l19g lab=yb}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l19s lab=vss}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l19b lab=vss}
T {0.3/0.5: output inverter} 1660 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 800 0 0 {name=Cd model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 770 0 1 {name=lcdp lab=a}
C {devices/lab_pin.sym} -400 830 0 1 {name=lcdm lab=ith}
T {5/5 cmim, 41 fF across a-ith, with the drawn wiring's ~15 fF: differential pole ~2 x 417 k x 56 fF ~47 ns, near the shaper's upper -3 dB point} -340 780 0 0 0.2 0.2 {}
