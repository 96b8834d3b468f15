v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pierce core} -200 -330 0 0 0.5 0.5 {}
C {iopin.sym} -180 -250 0 0 {name=p1 lab=tank_g}
C {iopin.sym} -180 -220 0 0 {name=p2 lab=tank_d}
C {iopin.sym} -180 -190 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=220u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tank_d}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tank_g}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W/L 1690 puts 1.02 mA at IC 0.85, wide enough for gm 1.35 Gmcrit at ss_hot
with the tank lines 32 % high, and narrow enough for fT above 4 f0;
10 um fingers with the gate ring contacted at both ends
keep the gate resistance near 3 ohm and the layout at 22 devices} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1a model=cap_cmim w=16.84u l=16.84u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 200 30 0 1 {name=l6 lab=tank_g}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1b model=cap_cmim w=16.84u l=16.84u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 300 30 0 1 {name=l12 lab=tank_g}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1c model=cap_cmim w=16.84u l=16.84u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 400 30 0 1 {name=l14 lab=tank_g}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C1d model=cap_cmim w=16.84u l=16.84u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 500 30 0 1 {name=l16 lab=tank_g}
T {C1 and C2 are 2 x 2 arrays, since the kit's MIM stops at 30 um;
vss on the top plates keeps the C1-C2 return on TopMetal1} 200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C2a model=cap_cmim w=16.17u l=16.17u m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 200 230 0 1 {name=l8 lab=tank_d}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C2b model=cap_cmim w=16.17u l=16.17u m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 300 230 0 1 {name=l18 lab=tank_d}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C2c model=cap_cmim w=16.17u l=16.17u m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 400 230 0 1 {name=l20 lab=tank_d}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=C2d model=cap_cmim w=16.17u l=16.17u m=1 spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 500 230 0 1 {name=l22 lab=tank_d}
T {C2 is smaller than C1 by the drain-side loads} 200 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C3 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l9 lab=tank_g}
C {lab_pin.sym} 700 30 0 1 {name=l10 lab=tank_d}
T {small, since C3 and the bank raise Gmcrit} 700 60 0 0 0.2 0.2 {}
