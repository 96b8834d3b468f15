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
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=Mref l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l2 lab=xr}
C {lab_pin.sym} 80 0 0 0 {name=l3 lab=vg}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mrc l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=xr}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=vg}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=vcas}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=Mnc l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/rppd.sym} 100 300 0 0 {name=Rbn w=0.5e-6 l=1000e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 270 0 1 {name=l21 lab=bias_en}
C {lab_pin.sym} 100 330 0 1 {name=l22 lab=vcb}
T {start-up current} 130 350 0 0 0.2 0.2 {}
T {Mcp follows the filtered line, so a kick on vcas
cannot ring through vg and back.} 330 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=Mcp l=0.5u w=11u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 320 330 0 1 {name=l24 lab=vcb}
C {lab_pin.sym} 280 300 0 0 {name=l25 lab=vgf}
C {lab_pin.sym} 320 300 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/rppd.sym} 500 300 0 0 {name=Rs w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 270 0 1 {name=l27 lab=vcb}
C {lab_pin.sym} 500 330 0 1 {name=l28 lab=vr}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=Mnr l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l29 lab=vr}
C {lab_pin.sym} 720 330 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 680 300 0 0 {name=l31 lab=vr}
C {lab_pin.sym} 720 300 0 1 {name=l32 lab=vss}
T {Mnr runs at the current density of M1, so vcb
sits a fixed drop above the core drain voltage.} 730 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=Mns l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l33 lab=vcas}
C {lab_pin.sym} 920 330 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 880 300 0 0 {name=l35 lab=vr}
C {lab_pin.sym} 920 300 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=Mcb l=0.2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l37 lab=vcb}
C {lab_pin.sym} 1120 330 0 1 {name=l38 lab=vcas}
C {lab_pin.sym} 1080 300 0 0 {name=l39 lab=vcas}
C {lab_pin.sym} 1120 300 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=Cv model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l41 lab=vcas}
C {lab_pin.sym} 1500 330 0 1 {name=l42 lab=vdd}
T {Cv absorbs the charge of gco when osc_en rises} 1530 350 0 0 0.2 0.2 {}
T {gate line filter} 100 480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 600 0 0 {name=Rf w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 570 0 1 {name=l43 lab=vg}
C {lab_pin.sym} 100 630 0 1 {name=l44 lab=vgf}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=Cf model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=l45 lab=vgf}
C {lab_pin.sym} 300 630 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=Mbyp l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l47 lab=vg}
C {lab_pin.sym} 520 630 0 1 {name=l48 lab=vgf}
C {lab_pin.sym} 480 600 0 0 {name=l49 lab=gco}
C {lab_pin.sym} 520 600 0 1 {name=l50 lab=vss}
T {gco is vdd while osc_en is low and vcas while it is high,
so it serves as the complement of osc_en} 560 540 0 0 0.2 0.2 {}
T {sources, 5 uA per finger} 100 780 0 0 0.3 0.3 {}
T {LSB 29 fingers, 145 uA, so code 8 gives 1.16 mA: the Bessel bias for 150 mV at the gate,
Ib = Icrit chi(x), x = V/(n_eff UT). core_op at tt: Gmcrit 11.07 mS, n_eff 2.78, UT 25.86 mV,
x 2.085, chi 1.466, Icrit 0.797 mA, Ib 1.168 mA; code 8 gives 1.179 mA and 181.9 mV (osc)} 100 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 900 0 0 {name=M0 l=0.5u w=29u ng=29 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 120 930 0 1 {name=l52 lab=x}
C {lab_pin.sym} 80 900 0 0 {name=l53 lab=g0}
C {lab_pin.sym} 120 900 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=Mu0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 320 930 0 1 {name=l56 lab=g0}
C {lab_pin.sym} 280 900 0 0 {name=l57 lab=dac[0]}
C {lab_pin.sym} 320 900 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=Ms0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l59 lab=vgf}
C {lab_pin.sym} 520 930 0 1 {name=l60 lab=g0}
C {lab_pin.sym} 480 900 0 0 {name=l61 lab=dac[0]}
C {lab_pin.sym} 520 900 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 900 0 0 {name=M1 l=0.5u w=58u ng=58 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 720 930 0 1 {name=l64 lab=x}
C {lab_pin.sym} 680 900 0 0 {name=l65 lab=g1}
C {lab_pin.sym} 720 900 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=Mu1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 920 930 0 1 {name=l68 lab=g1}
C {lab_pin.sym} 880 900 0 0 {name=l69 lab=dac[1]}
C {lab_pin.sym} 920 900 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=Ms1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l71 lab=vgf}
C {lab_pin.sym} 1120 930 0 1 {name=l72 lab=g1}
C {lab_pin.sym} 1080 900 0 0 {name=l73 lab=dac[1]}
C {lab_pin.sym} 1120 900 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 900 0 0 {name=M2 l=0.5u w=116u ng=116 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1320 930 0 1 {name=l76 lab=x}
C {lab_pin.sym} 1280 900 0 0 {name=l77 lab=g2}
C {lab_pin.sym} 1320 900 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=Mu2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1520 930 0 1 {name=l80 lab=g2}
C {lab_pin.sym} 1480 900 0 0 {name=l81 lab=dac[2]}
C {lab_pin.sym} 1520 900 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 900 0 0 {name=Ms2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 870 0 1 {name=l83 lab=vgf}
C {lab_pin.sym} 1720 930 0 1 {name=l84 lab=g2}
C {lab_pin.sym} 1680 900 0 0 {name=l85 lab=dac[2]}
C {lab_pin.sym} 1720 900 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 900 0 0 {name=M3 l=0.5u w=232u ng=232 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 870 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1920 930 0 1 {name=l88 lab=x}
C {lab_pin.sym} 1880 900 0 0 {name=l89 lab=g3}
C {lab_pin.sym} 1920 900 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=Mu3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2120 930 0 1 {name=l92 lab=g3}
C {lab_pin.sym} 2080 900 0 0 {name=l93 lab=dac[3]}
C {lab_pin.sym} 2120 900 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 900 0 0 {name=Ms3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 870 0 1 {name=l95 lab=vgf}
C {lab_pin.sym} 2320 930 0 1 {name=l96 lab=g3}
C {lab_pin.sym} 2280 900 0 0 {name=l97 lab=dac[3]}
C {lab_pin.sym} 2320 900 0 1 {name=l98 lab=vss}
T {The source gates have no decoupling, because a stiff gate
raises the drain noise at 2.4 GHz.} 100 960 0 0 0.2 0.2 {}
T {steering} 100 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1200 0 0 {name=Mco l=0.2u w=162u ng=54 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1170 0 1 {name=l99 lab=x}
C {lab_pin.sym} 120 1230 0 1 {name=l100 lab=out}
C {lab_pin.sym} 80 1200 0 0 {name=l101 lab=gco}
C {lab_pin.sym} 120 1200 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=Mcd l=0.2u w=162u ng=54 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l103 lab=x}
C {lab_pin.sym} 320 1230 0 1 {name=l104 lab=dd}
C {lab_pin.sym} 280 1200 0 0 {name=l105 lab=gcd}
C {lab_pin.sym} 320 1200 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=Mdd l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l107 lab=dd}
C {lab_pin.sym} 520 1230 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 480 1200 0 0 {name=l109 lab=dd}
C {lab_pin.sym} 520 1200 0 1 {name=l110 lab=vss}
T {same size as M1 of pierce_core} 560 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=Mgo l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l111 lab=vcas}
C {lab_pin.sym} 820 1230 0 1 {name=l112 lab=gco}
C {lab_pin.sym} 780 1200 0 0 {name=l113 lab=osc_en}
C {lab_pin.sym} 820 1200 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=Mho l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1020 1230 0 1 {name=l116 lab=gco}
C {lab_pin.sym} 980 1200 0 0 {name=l117 lab=osc_en}
C {lab_pin.sym} 1020 1200 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=Mgd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l119 lab=vcas}
C {lab_pin.sym} 1220 1230 0 1 {name=l120 lab=gcd}
C {lab_pin.sym} 1180 1200 0 0 {name=l121 lab=gco}
C {lab_pin.sym} 1220 1200 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=Mhd l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1420 1230 0 1 {name=l124 lab=gcd}
C {lab_pin.sym} 1380 1200 0 0 {name=l125 lab=gco}
C {lab_pin.sym} 1420 1200 0 1 {name=l126 lab=vdd}
T {Mgo is wide because its resistance adds thermal noise
on the cascode gate.} 830 1260 0 0 0.2 0.2 {}
