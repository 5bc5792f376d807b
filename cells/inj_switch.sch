v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=inj}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=tap_hi}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=tap_lo}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=in}
T {inj_switch: C_inj (one cmim unit) from the plate to in. inj = 0: plate on tap_lo; inj = 1: plate on tap_hi.
The falling edge of inj moves the plate tap_hi -> tap_lo and injects C_inj x (V(tap_hi) - V(tap_lo)) of electrons
into in; the rising edge injects holes. The switches touch only the plate and the taps, so their channel charge
and gate feed-through land on the plate and are drained by the ladder: after settling the plate equals the tap
exactly (no DC path) and no switch charge reaches in. Break-before-make: two cross-coupled NOR gates, each
switch's gate may rise only once the other gate is low. No static current.} -400 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CINJ model=cap_cmim w=1.14e-6 l=1.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p7 lab=in}
C {devices/lab_pin.sym} 0 30 0 0 {name=p8 lab=plate}
T {CINJ 1.14u x 1.15u: the project's cap unit, the kit's least MIM width (MIM.a) with the least
MIM area 1.30 um2 (MIM.f; 1.14 x 1.14 is 1.2996 um2), 2.15 fF at tt
(1.5 fF/um2 x 1.311 um2 + 40 aF/um x 4.58 um); Cf is built of the same unit.
c0 = PLUS = top plate on in (the sensitive node); c1 = MINUS = bottom plate, the plate
that the taps drive, which carries the larger parasitic to substrate} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MHI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=p9 lab=tap_hi}
C {devices/lab_pin.sym} 280 0 0 0 {name=p10 lab=gh}
C {devices/lab_pin.sym} 320 30 0 1 {name=p11 lab=plate}
C {devices/lab_pin.sym} 320 0 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MLO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=p13 lab=tap_lo}
C {devices/lab_pin.sym} 280 200 0 0 {name=p14 lab=gl}
C {devices/lab_pin.sym} 320 230 0 1 {name=p15 lab=plate}
C {devices/lab_pin.sym} 320 200 0 1 {name=p16 lab=vss}
T {MHI, MLO 0.15u/0.13u NMOS (the least device): the taps are below 0.3 V, so Vgs >= 0.78 V at 1.08 V
and Ron ~12 kOhm (ss_cold), against a ladder node of 0.1 to 2.9 MOhm: < 1 % of the plate's RC.
Least size for little channel charge and overlap (the feed-through, drained by the ladder), and for
gate leakage: an ON 0.3u/0.2u gate leaks 121 pA into its tap at ff_hot (0.24 mV on a 2 MOhm tap),
0.15u/0.13u 5.3 pA} } 350 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=p17 lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=p18 lab=inj}
C {devices/lab_pin.sym} 620 -270 0 1 {name=p19 lab=injb}
C {devices/lab_pin.sym} 620 -300 0 1 {name=p20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=p21 lab=injb}
C {devices/lab_pin.sym} 580 -200 0 0 {name=p22 lab=inj}
C {devices/lab_pin.sym} 620 -170 0 1 {name=p23 lab=vss}
C {devices/lab_pin.sym} 620 -200 0 1 {name=p24 lab=vss}
T {MP0/MN0 0.3u/0.13u: injb = not inj, a small static inverter (edges of a few ns are ample)} 650 -320 0 0 0.2 0.2 {}
T {gh = NOR(injb, gl): MHI's gate} 800 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=p25 lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=p26 lab=injb}
C {devices/lab_pin.sym} 820 -270 0 1 {name=p27 lab=pa}
C {devices/lab_pin.sym} 820 -300 0 1 {name=p28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=p29 lab=pa}
C {devices/lab_pin.sym} 780 -200 0 0 {name=p30 lab=gl}
C {devices/lab_pin.sym} 820 -170 0 1 {name=p31 lab=gh}
C {devices/lab_pin.sym} 820 -200 0 1 {name=p32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=p33 lab=gh}
C {devices/lab_pin.sym} 780 -100 0 0 {name=p34 lab=injb}
C {devices/lab_pin.sym} 820 -70 0 1 {name=p35 lab=vss}
C {devices/lab_pin.sym} 820 -100 0 1 {name=p36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=p37 lab=gh}
C {devices/lab_pin.sym} 880 -100 0 0 {name=p38 lab=gl}
C {devices/lab_pin.sym} 920 -70 0 1 {name=p39 lab=vss}
C {devices/lab_pin.sym} 920 -100 0 1 {name=p40 lab=vss}
T {gl = NOR(inj, gh): MLO's gate} 1100 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MPB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=p41 lab=vdd}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=p42 lab=inj}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=p43 lab=pb}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=p44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MPB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=p45 lab=pb}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=p46 lab=gh}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=p47 lab=gl}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=p48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=p49 lab=gl}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=p50 lab=inj}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=p51 lab=vss}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=p52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=p53 lab=gl}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=p54 lab=gh}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=p55 lab=vss}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=p56 lab=vss}
T {NOR devices 0.3u/0.13u (series PMOS too): gate loads are one 0.15u/0.13u switch gate (< 1 fF),
so each NOR switches in a few ns even at ss_cold; the non-overlap is one NOR delay} 800 0 0 0 0.2 0.2 {}
