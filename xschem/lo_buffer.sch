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
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=7.75u l=7.75u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=stage_in}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=in}
T {bottom plate on in, where its
parasitic joins the tank} 20 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 model=rppd w=0.5u l=51u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=stage_out}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=stage_in}
T {26.3 kohm, input corner 66 MHz with C1} 220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l6 lab=stage_in}
C {lab_pin.sym} 420 -70 0 1 {name=l7 lab=stage_out}
C {lab_pin.sym} 420 -100 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M2 l=0.2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l9 lab=stage_out}
C {lab_pin.sym} 380 100 0 0 {name=l10 lab=stage_in}
C {lab_pin.sym} 420 130 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 420 100 0 1 {name=l12 lab=vss}
T {L = 0.2 um: the reverse short-channel effect
lowers VT by about 60 mV at ss and -40 C,
where the trip point at 1.08 V sits near VT} 440 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=M3 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 380 250 0 0 {name=l14 lab=osc_en}
C {lab_pin.sym} 420 280 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=l16 lab=vss}
T {wide, so inverter 1 still trips
where inverter 2 does} 440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=osc_en}
C {lab_pin.sym} 620 -70 0 1 {name=l19 lab=stage_out}
C {lab_pin.sym} 620 -100 0 1 {name=l20 lab=vdd}
T {holds stage_out high while off,
so lo rests at vss} 640 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M5 l=0.13u w=28u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l22 lab=stage_out}
C {lab_pin.sym} 820 -70 0 1 {name=l23 lab=lo}
C {lab_pin.sym} 820 -100 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M6 l=0.2u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l25 lab=lo}
C {lab_pin.sym} 780 100 0 0 {name=l26 lab=stage_out}
C {lab_pin.sym} 820 130 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l28 lab=vss}
T {lengths, P/N ratio and finger widths
of inverter 1, so the trip points track} 840 160 0 0 0.2 0.2 {}
