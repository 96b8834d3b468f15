v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO buffer} -200 -330 0 0 0.5 0.5 {}
C {ipin.sym} -180 -250 0 0 {name=p1 lab=in}
C {ipin.sym} -180 -220 0 0 {name=p2 lab=osc_en}
C {opin.sym} -160 -190 0 0 {name=p3 lab=lo}
C {iopin.sym} -180 -160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -180 -130 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=gate_n}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=in}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=stage_in}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=in}
T {separate couplings to the two gates of
stage 1, so that each gate has its own bias;
bottom plates on in, where their parasitic
joins the tank} 20 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 model=rppd w=0.5u l=100u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=stage_out}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=stage_in}
T {52 kohm, long, since its Miller
share is most of the input's loss} 420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2 model=rppd w=0.5u l=80u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l7 lab=osc_en}
C {lab_pin.sym} 600 30 0 1 {name=l8 lab=gate_n}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R3 model=rppd w=0.5u l=160u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=gate_n}
C {lab_pin.sym} 800 30 0 1 {name=l10 lab=vss}
T {gate_n at two thirds of osc_en, fed from
osc_en so that stage 1 draws nothing while off} 620 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=l12 lab=stage_in}
C {lab_pin.sym} 1020 -70 0 1 {name=l13 lab=stage_out}
C {lab_pin.sym} 1020 -100 0 1 {name=l14 lab=vdd}
T {self-biased through R1 at whatever
overdrive M2's current needs} 1040 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M2 l=0.35u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l15 lab=stage_out}
C {lab_pin.sym} 980 100 0 0 {name=l16 lab=gate_n}
C {lab_pin.sym} 1020 130 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l18 lab=vss}
T {sets the current of stage 1 from the divider;
the gates are not tied, so VTn + |VTp| near vdd
at ss no longer starves stage 1. L = 0.35 um,
where the reverse short-channel effect gives
the most current near VT at ss and -40 C} 1040 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C3 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l19 lab=stage2_in}
C {lab_pin.sym} 1200 30 0 1 {name=l20 lab=stage_out}
T {stage_out rests below mid-supply,
so stage 2 is coupled and biased anew} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R4 model=rppd w=0.5u l=51u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l21 lab=stage2_out}
C {lab_pin.sym} 1400 30 0 1 {name=l22 lab=stage2_in}
T {26 kohm} 1420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=M3 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1580 -100 0 0 {name=l24 lab=stage2_in}
C {lab_pin.sym} 1620 -70 0 1 {name=l25 lab=stage2_out}
C {lab_pin.sym} 1620 -100 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M4 l=0.2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l27 lab=stage2_out}
C {lab_pin.sym} 1580 100 0 0 {name=l28 lab=stage2_in}
C {lab_pin.sym} 1620 130 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 1620 100 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=M5 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 1580 250 0 0 {name=l32 lab=osc_en}
C {lab_pin.sym} 1620 280 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1620 250 0 1 {name=l34 lab=vss}
T {wide, so stage 2 still trips
where stage 3 does} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1780 -100 0 0 {name=l36 lab=osc_en}
C {lab_pin.sym} 1820 -70 0 1 {name=l37 lab=stage2_out}
C {lab_pin.sym} 1820 -100 0 1 {name=l38 lab=vdd}
T {holds stage2_out high while off,
so lo rests at vss} 1840 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=M7 l=0.13u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1980 -100 0 0 {name=l40 lab=stage2_out}
C {lab_pin.sym} 2020 -70 0 1 {name=l41 lab=lo}
C {lab_pin.sym} 2020 -100 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=M8 l=0.2u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l43 lab=lo}
C {lab_pin.sym} 1980 100 0 0 {name=l44 lab=stage2_out}
C {lab_pin.sym} 2020 130 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 2020 100 0 1 {name=l46 lab=vss}
T {lengths and P/N ratio of stage 2,
so the trip points track} 2040 160 0 0 0.2 0.2 {}
