v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cap bank} -200 -530 0 0 0.5 0.5 {}
C {iopin.sym} -180 -450 0 0 {name=p1 lab=tank_g}
C {iopin.sym} -180 -420 0 0 {name=p2 lab=tank_d}
C {ipin.sym} -180 -390 0 0 {name=p3 lab=bank[2]}
C {ipin.sym} -180 -360 0 0 {name=p4 lab=bank[1]}
C {ipin.sym} -180 -330 0 0 {name=p5 lab=bank[0]}
C {iopin.sym} -180 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -180 -270 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=CG0 model=cap_cmim w=9.19u l=9.19u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=tank_g}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=a0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS0 l=0.13u w=63.99u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=a0}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=bank[0]}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=b0}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CD0 model=cap_cmim w=9.19u l=9.19u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l7 lab=tank_d}
C {lab_pin.sym} 0 230 0 1 {name=l8 lab=b0}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RA0 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 1 {name=l9 lab=a0}
C {lab_pin.sym} 200 -170 0 1 {name=l10 lab=hold0}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RB0 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 1 {name=l11 lab=b0}
C {lab_pin.sym} 200 230 0 1 {name=l12 lab=hold0}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=bank[0]}
C {lab_pin.sym} 420 -70 0 1 {name=l15 lab=hold0}
C {lab_pin.sym} 420 -100 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l17 lab=hold0}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=bank[0]}
C {lab_pin.sym} 420 130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=CG1 model=cap_cmim w=12.93u l=12.93u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 1 {name=l21 lab=tank_g}
C {lab_pin.sym} 800 -170 0 1 {name=l22 lab=a1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MS1 l=0.13u w=128.05u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l23 lab=a1}
C {lab_pin.sym} 780 0 0 0 {name=l24 lab=bank[1]}
C {lab_pin.sym} 820 30 0 1 {name=l25 lab=b1}
C {lab_pin.sym} 820 0 0 1 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CD1 model=cap_cmim w=12.93u l=12.93u m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l27 lab=tank_d}
C {lab_pin.sym} 800 230 0 1 {name=l28 lab=b1}
C {sg13g2_pr/rppd.sym} 1000 -200 0 0 {name=RA1 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -230 0 1 {name=l29 lab=a1}
C {lab_pin.sym} 1000 -170 0 1 {name=l30 lab=hold1}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RB1 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 1 {name=l31 lab=b1}
C {lab_pin.sym} 1000 230 0 1 {name=l32 lab=hold1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 -100 0 0 {name=l34 lab=bank[1]}
C {lab_pin.sym} 1220 -70 0 1 {name=l35 lab=hold1}
C {lab_pin.sym} 1220 -100 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l37 lab=hold1}
C {lab_pin.sym} 1180 100 0 0 {name=l38 lab=bank[1]}
C {lab_pin.sym} 1220 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=CG2 model=cap_cmim w=18.24u l=18.24u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 1 {name=l41 lab=tank_g}
C {lab_pin.sym} 1600 -170 0 1 {name=l42 lab=a2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MS2 l=0.13u w=256.02u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l43 lab=a2}
C {lab_pin.sym} 1580 0 0 0 {name=l44 lab=bank[2]}
C {lab_pin.sym} 1620 30 0 1 {name=l45 lab=b2}
C {lab_pin.sym} 1620 0 0 1 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=CD2 model=cap_cmim w=18.24u l=18.24u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 1 {name=l47 lab=tank_d}
C {lab_pin.sym} 1600 230 0 1 {name=l48 lab=b2}
C {sg13g2_pr/rppd.sym} 1800 -200 0 0 {name=RA2 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -230 0 1 {name=l49 lab=a2}
C {lab_pin.sym} 1800 -170 0 1 {name=l50 lab=hold2}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=RB2 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 1 {name=l51 lab=b2}
C {lab_pin.sym} 1800 230 0 1 {name=l52 lab=hold2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1980 -100 0 0 {name=l54 lab=bank[2]}
C {lab_pin.sym} 2020 -70 0 1 {name=l55 lab=hold2}
C {lab_pin.sym} 2020 -100 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l57 lab=hold2}
C {lab_pin.sym} 1980 100 0 0 {name=l58 lab=bank[2]}
C {lab_pin.sym} 2020 130 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2020 100 0 1 {name=l60 lab=vss}
T {unit 0, LSB} -40 -300 0 0 0.3 0.3 {}
T {unit 1} 760 -300 0 0 0.3 0.3 {}
T {unit 2, MSB} 1560 -300 0 0 0.3 0.3 {}
T {MIM bottom plates face the switch,
so their parasitic stays off the tank.} -40 250 0 0 0.2 0.2 {}
T {Odd ng gives drain and source equal
junctions, so a and b load the tank alike.
Fingers of 7.1 to 15.1 um (39 in all) fit
the capacitor rows and are contacted at
both ends, which keeps the wiring in
series with each MIM under 1 ohm. The
widths keep the off-state junctions that
set the step.} 40 -50 0 0 0.2 0.2 {}
T {Keep these weak. An off unit's pair
(41 kohm each) loads the tank with about 7 uS.} 230 -250 0 0 0.2 0.2 {}
T {hold level} 430 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MDA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l200 lab=a0}
C {lab_pin.sym} 580 -200 0 0 {name=l201 lab=bank[0]}
C {lab_pin.sym} 620 -170 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 620 -200 0 1 {name=l203 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MDB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l204 lab=b0}
C {lab_pin.sym} 580 200 0 0 {name=l205 lab=bank[0]}
C {lab_pin.sym} 620 230 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l207 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MDA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l208 lab=a1}
C {lab_pin.sym} 1380 -200 0 0 {name=l209 lab=bank[1]}
C {lab_pin.sym} 1420 -170 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 1420 -200 0 1 {name=l211 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MDB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l212 lab=b1}
C {lab_pin.sym} 1380 200 0 0 {name=l213 lab=bank[1]}
C {lab_pin.sym} 1420 230 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l215 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=MDA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 1 {name=l216 lab=a2}
C {lab_pin.sym} 2180 -200 0 0 {name=l217 lab=bank[2]}
C {lab_pin.sym} 2220 -170 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 2220 -200 0 1 {name=l219 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MDB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l220 lab=b2}
C {lab_pin.sym} 2180 200 0 0 {name=l221 lab=bank[2]}
C {lab_pin.sym} 2220 230 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 2220 200 0 1 {name=l223 lab=vss}
T {Pull-downs discharge the switch nodes within
about 1 ns when a unit turns on. Their resistance
sits at the unit's virtual ground, so it costs no Q.} 560 -300 0 0 0.2 0.2 {}
