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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tank_d}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tank_g}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {IC 1.35 at 1.18 mA (W/L 1230), fT 14.4 GHz, gm 16.4 mS,
gm/Gmcrit 1.48 at tt and 1.41 at ss_hot (core_op);
2 um fingers keep the gate resistance near 1 ohm} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=37u l=37u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=tank_g}
C {lab_pin.sym} 200 30 0 1 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l7 lab=tank_d}
C {lab_pin.sym} 400 30 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C3 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=tank_g}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=tank_d}
T {C1 + Cgs and C2 + Cdb + loads are equal, 2395 and 2377 fF at tt
(core_op); C2 is smaller by the drain-side loads} 200 60 0 0 0.2 0.2 {}
T {small, since C3 and the bank raise Gmcrit} 600 60 0 0 0.2 0.2 {}
