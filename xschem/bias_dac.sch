v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias DAC} -200 -330 0 0 0.5 0.5 {}
C {iopin.sym} -180 -250 0 0 {name=p1 lab=iref}
C {ipin.sym} -180 -220 0 0 {name=p2 lab=bias_en}
C {ipin.sym} -180 -190 0 0 {name=p3 lab=osc_en}
C {ipin.sym} -180 -160 0 0 {name=p4 lab=dac[3]}
C {ipin.sym} -180 -130 0 0 {name=p5 lab=dac[2]}
C {ipin.sym} -180 -100 0 0 {name=p6 lab=dac[1]}
C {ipin.sym} -180 -70 0 0 {name=p7 lab=dac[0]}
C {iopin.sym} -180 -40 0 0 {name=p8 lab=out}
C {iopin.sym} -180 -10 0 0 {name=p9 lab=vdd}
C {iopin.sym} -180 20 0 0 {name=p10 lab=vss}
T {reference} 100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=Mref l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l2 lab=xr}
C {lab_pin.sym} 80 0 0 0 {name=l3 lab=vg}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {one unit of the source row,
3 um by 0.5 um at 20 uA} 140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mrc l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=xr}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=vg}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=vcas}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {sized so that xr sits at the
sources' drain voltage x} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=Mnc l=1u w=26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=vg}
C {lab_pin.sym} 520 30 0 1 {name=l10 lab=iref}
C {lab_pin.sym} 480 0 0 0 {name=l11 lab=vcb}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=vss}
T {Mnc holds iref near the diode voltage of the sink,
where a plain mirror gives its nominal current} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mpg l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l14 lab=vg}
C {lab_pin.sym} 980 0 0 0 {name=l15 lab=bias_en}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mpc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=vcas}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=bias_en}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
T {clamp gate and cascode bias} 100 180 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 300 0 0 {name=Rbn1 w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 270 0 1 {name=l21 lab=bias_en}
C {lab_pin.sym} 100 330 0 1 {name=l22 lab=rbn1}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=Rbn2 w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 1 {name=l23 lab=rbn1}
C {lab_pin.sym} 200 330 0 1 {name=l24 lab=rbn2}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=Rbn3 w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 1 {name=l25 lab=rbn2}
C {lab_pin.sym} 300 330 0 1 {name=l26 lab=rbn3}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=Rbn4 w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 1 {name=l27 lab=rbn3}
C {lab_pin.sym} 400 330 0 1 {name=l28 lab=rbn4}
C {sg13g2_pr/rppd.sym} 500 300 0 0 {name=Rbn5 w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 270 0 1 {name=l29 lab=rbn4}
C {lab_pin.sym} 500 330 0 1 {name=l30 lab=rbn5}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=Rbn6 w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 1 {name=l31 lab=rbn5}
C {lab_pin.sym} 600 330 0 1 {name=l32 lab=rbn6}
C {sg13g2_pr/rppd.sym} 700 300 0 0 {name=Rbn7 w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 270 0 1 {name=l33 lab=rbn6}
C {lab_pin.sym} 700 330 0 1 {name=l34 lab=rbn7}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=Rbn8 w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 1 {name=l35 lab=rbn7}
C {lab_pin.sym} 800 330 0 1 {name=l36 lab=rbn8}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=Rbn9 w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 1 {name=l37 lab=rbn8}
C {lab_pin.sym} 900 330 0 1 {name=l38 lab=rbn9}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=Rbn10 w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 1 {name=l39 lab=rbn9}
C {lab_pin.sym} 1000 330 0 1 {name=l40 lab=vcb}
T {start-up current, ten segments of 90 um in series} 100 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=Mcp l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1220 330 0 1 {name=l42 lab=vcb}
C {lab_pin.sym} 1180 300 0 0 {name=l43 lab=vgf}
C {lab_pin.sym} 1220 300 0 1 {name=l44 lab=vdd}
T {two units of the source row} 1240 340 0 0 0.2 0.2 {}
T {Mcp follows the filtered line, so a kick on vcas
cannot ring through vg and back.} 1200 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 300 0 0 {name=Rs w=0.5e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 270 0 1 {name=l45 lab=vcb}
C {lab_pin.sym} 1400 330 0 1 {name=l46 lab=vr}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=Mnr l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l47 lab=vr}
C {lab_pin.sym} 1620 330 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1580 300 0 0 {name=l49 lab=vr}
C {lab_pin.sym} 1620 300 0 1 {name=l50 lab=vss}
T {Mnr runs at the current density of M1, so vcb
sits a fixed drop above the core drain voltage.} 1630 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=Mns l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l51 lab=vcas}
C {lab_pin.sym} 1820 330 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1780 300 0 0 {name=l53 lab=vr}
C {lab_pin.sym} 1820 300 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=Mcb l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l55 lab=vcb}
C {lab_pin.sym} 2020 330 0 1 {name=l56 lab=vcas}
C {lab_pin.sym} 1980 300 0 0 {name=l57 lab=vcas}
C {lab_pin.sym} 2020 300 0 1 {name=l58 lab=vdd}
T {Mcb sets the cascode drop, and so the
sources' headroom} 2040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 300 0 0 {name=Cv1 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 270 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2200 330 0 1 {name=l60 lab=vcas}
C {sg13g2_pr/cap_cmim.sym} 2300 300 0 0 {name=Cv2 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 270 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2300 330 0 1 {name=l62 lab=vcas}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=Cv3 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2400 330 0 1 {name=l64 lab=vcas}
C {sg13g2_pr/cap_cmim.sym} 2500 300 0 0 {name=Cv4 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 270 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2500 330 0 1 {name=l66 lab=vcas}
T {Cv absorbs the charge of gco when osc_en rises. It is four 27 um squares,
since the kit's MIM stops at 30 um, with vdd on the top plates} 2200 350 0 0 0.2 0.2 {}
T {gate line filter} 100 480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 600 0 0 {name=Rf1 w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 570 0 1 {name=l67 lab=vg}
C {lab_pin.sym} 100 630 0 1 {name=l68 lab=rf1}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=Rf2 w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 1 {name=l69 lab=rf1}
C {lab_pin.sym} 200 630 0 1 {name=l70 lab=rf2}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=Rf3 w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 1 {name=l71 lab=rf2}
C {lab_pin.sym} 300 630 0 1 {name=l72 lab=rf3}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=Rf4 w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 1 {name=l73 lab=rf3}
C {lab_pin.sym} 400 630 0 1 {name=l74 lab=rf4}
C {sg13g2_pr/rppd.sym} 500 600 0 0 {name=Rf5 w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 570 0 1 {name=l75 lab=rf4}
C {lab_pin.sym} 500 630 0 1 {name=l76 lab=vgf}
T {232 kohm in five segments of 90 um} 100 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 600 0 0 {name=Cf1 model=cap_cmim w=29.2e-6 l=29.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 700 630 0 1 {name=l78 lab=vgf}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=Cf2 model=cap_cmim w=29.2e-6 l=29.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 800 630 0 1 {name=l80 lab=vgf}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=Cf3 model=cap_cmim w=29.2e-6 l=29.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 900 630 0 1 {name=l82 lab=vgf}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=Cf4 model=cap_cmim w=29.2e-6 l=29.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1000 630 0 1 {name=l84 lab=vgf}
T {5.2 pF in four 29.2 um squares, vdd on the top plates;
corner 132 kHz, 163 kHz at the fast passives} 700 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=Mbyp l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l85 lab=vg}
C {lab_pin.sym} 1120 630 0 1 {name=l86 lab=vgf}
C {lab_pin.sym} 1080 600 0 0 {name=l87 lab=gco}
C {lab_pin.sym} 1120 600 0 1 {name=l88 lab=vss}
T {gco is vdd while osc_en is low and vcas while it is high,
so it serves as the complement of osc_en} 1160 540 0 0 0.2 0.2 {}
T {source row, 20 uA per unit} 100 780 0 0 0.3 0.3 {}
T {Every source is a unit of 3 um by 0.5 um. The LSB is 7 units (140 uA) and the base 2 units,
so code 8 gives 58 units, 1160 uA, near the Bessel bias for 150 mV at the gate,
Ib = Icrit chi(x), x = V/(n_eff UT). core_op at tt: Gmcrit 10.97 mS, n_eff 2.68, UT 25.86 mV,
x 2.167, chi 1.498, Icrit 0.759 mA, Ib 1.137 mA; code 8 gives 1.187 mA and 190.3 mV (osc).
A 3 um unit rather than 4 um gives the sources more saturation voltage and less gm,
for their noise at 2.4 GHz.} 100 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 900 0 0 {name=Mb l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 120 930 0 1 {name=l90 lab=x}
C {lab_pin.sym} 80 900 0 0 {name=l91 lab=vgf}
C {lab_pin.sym} 120 900 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=M0 l=0.5u w=21u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 320 930 0 1 {name=l94 lab=x}
C {lab_pin.sym} 280 900 0 0 {name=l95 lab=g0}
C {lab_pin.sym} 320 900 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=Mu0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 520 930 0 1 {name=l98 lab=g0}
C {lab_pin.sym} 480 900 0 0 {name=l99 lab=dac[0]}
C {lab_pin.sym} 520 900 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=Ms0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l101 lab=vgf}
C {lab_pin.sym} 720 930 0 1 {name=l102 lab=g0}
C {lab_pin.sym} 680 900 0 0 {name=l103 lab=dac[0]}
C {lab_pin.sym} 720 900 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=M1 l=0.5u w=42u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 920 930 0 1 {name=l106 lab=x}
C {lab_pin.sym} 880 900 0 0 {name=l107 lab=g1}
C {lab_pin.sym} 920 900 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 900 0 0 {name=Mu1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1120 930 0 1 {name=l110 lab=g1}
C {lab_pin.sym} 1080 900 0 0 {name=l111 lab=dac[1]}
C {lab_pin.sym} 1120 900 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 900 0 0 {name=Ms1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 1 {name=l113 lab=vgf}
C {lab_pin.sym} 1320 930 0 1 {name=l114 lab=g1}
C {lab_pin.sym} 1280 900 0 0 {name=l115 lab=dac[1]}
C {lab_pin.sym} 1320 900 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=M2 l=0.5u w=84u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1520 930 0 1 {name=l118 lab=x}
C {lab_pin.sym} 1480 900 0 0 {name=l119 lab=g2}
C {lab_pin.sym} 1520 900 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 900 0 0 {name=Mu2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 870 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1720 930 0 1 {name=l122 lab=g2}
C {lab_pin.sym} 1680 900 0 0 {name=l123 lab=dac[2]}
C {lab_pin.sym} 1720 900 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 900 0 0 {name=Ms2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 870 0 1 {name=l125 lab=vgf}
C {lab_pin.sym} 1920 930 0 1 {name=l126 lab=g2}
C {lab_pin.sym} 1880 900 0 0 {name=l127 lab=dac[2]}
C {lab_pin.sym} 1920 900 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=M3 l=0.5u w=168u ng=56 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 2120 930 0 1 {name=l130 lab=x}
C {lab_pin.sym} 2080 900 0 0 {name=l131 lab=g3}
C {lab_pin.sym} 2120 900 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 900 0 0 {name=Mu3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 870 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 2320 930 0 1 {name=l134 lab=g3}
C {lab_pin.sym} 2280 900 0 0 {name=l135 lab=dac[3]}
C {lab_pin.sym} 2320 900 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 900 0 0 {name=Ms3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 870 0 1 {name=l137 lab=vgf}
C {lab_pin.sym} 2520 930 0 1 {name=l138 lab=g3}
C {lab_pin.sym} 2480 900 0 0 {name=l139 lab=dac[3]}
C {lab_pin.sym} 2520 900 0 1 {name=l140 lab=vss}
T {dummies of the row: one beside the reference, one that pairs
the odd unit, and one shorted at each end} 2700 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 900 0 0 {name=Mdr l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 870 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2720 930 0 1 {name=l142 lab=xr}
C {lab_pin.sym} 2680 900 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 2720 900 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 900 0 0 {name=Mdx l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 870 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2920 930 0 1 {name=l146 lab=x}
C {lab_pin.sym} 2880 900 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 2920 900 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 900 0 0 {name=Mde l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 870 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 3120 930 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 3080 900 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 3120 900 0 1 {name=l152 lab=vdd}
T {The source gates have no decoupling, because a stiff gate
raises the drain noise at 2.4 GHz.} 100 960 0 0 0.2 0.2 {}
T {steering} 100 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1200 0 0 {name=Mco l=0.13u w=160u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1170 0 1 {name=l153 lab=x}
C {lab_pin.sym} 120 1230 0 1 {name=l154 lab=out}
C {lab_pin.sym} 80 1200 0 0 {name=l155 lab=gco}
C {lab_pin.sym} 120 1200 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=Mcd l=0.13u w=160u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l157 lab=x}
C {lab_pin.sym} 320 1230 0 1 {name=l158 lab=dd}
C {lab_pin.sym} 280 1200 0 0 {name=l159 lab=gcd}
C {lab_pin.sym} 320 1200 0 1 {name=l160 lab=vdd}
T {20 um fingers keep the pair at 16 devices. L = 0.13 um needs little
headroom and puts little gate capacitance on x.} 100 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=Mdd l=0.13u w=160u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l161 lab=dd}
C {lab_pin.sym} 520 1230 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 480 1200 0 0 {name=l163 lab=dd}
C {lab_pin.sym} 520 1200 0 1 {name=l164 lab=vss}
T {the width and current density of M1 of pierce_core} 560 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=Mgo l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l165 lab=vcas}
C {lab_pin.sym} 820 1230 0 1 {name=l166 lab=gco}
C {lab_pin.sym} 780 1200 0 0 {name=l167 lab=osc_en}
C {lab_pin.sym} 820 1200 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=Mho l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1020 1230 0 1 {name=l170 lab=gco}
C {lab_pin.sym} 980 1200 0 0 {name=l171 lab=osc_en}
C {lab_pin.sym} 1020 1200 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=Mgd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l173 lab=vcas}
C {lab_pin.sym} 1220 1230 0 1 {name=l174 lab=gcd}
C {lab_pin.sym} 1180 1200 0 0 {name=l175 lab=gco}
C {lab_pin.sym} 1220 1200 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=Mhd l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1420 1230 0 1 {name=l178 lab=gcd}
C {lab_pin.sym} 1380 1200 0 0 {name=l179 lab=gco}
C {lab_pin.sym} 1420 1200 0 1 {name=l180 lab=vdd}
T {Mgo is wide because its resistance adds thermal noise
on the cascode gate.} 830 1260 0 0 0.2 0.2 {}
