v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias DAC} -200 -330 0 0 0.5 0.5 {}
T {written by scripts/bias_dac_schematic.py from its device table; edit the table there} -200 -290 0 0 0.2 0.2 {}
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
T {enable and reference pin} 100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=Mip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l2 lab=bias_off}
C {lab_pin.sym} 80 0 0 0 {name=l3 lab=bias_en}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Min l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=bias_off}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=bias_en}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {bias_off is high while bias_en is low} 100 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=Mni l=3u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=iref}
C {lab_pin.sym} 520 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l11 lab=iref}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=vss}
T {the radio's reference device: the same W, L and fingers,
so the pin sits at its diode voltage} 540 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mpd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=iref}
C {lab_pin.sym} 820 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=bias_off}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=vss}
T {holds the pin at vss while
bias_en is low} 840 50 0 0 0.2 0.2 {}
T {reference} 1100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=Mref l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1120 30 0 1 {name=l18 lab=xr}
C {lab_pin.sym} 1080 0 0 0 {name=l19 lab=vg}
C {lab_pin.sym} 1120 0 0 1 {name=l20 lab=vdd}
T {one unit of the source row} 1140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=Mrc l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=xr}
C {lab_pin.sym} 1320 30 0 1 {name=l22 lab=vg}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=vbr}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mnk l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l25 lab=vg}
C {lab_pin.sym} 1520 30 0 1 {name=l26 lab=nm}
C {lab_pin.sym} 1480 0 0 0 {name=l27 lab=vbk}
C {lab_pin.sym} 1520 0 0 1 {name=l28 lab=vss}
T {holds nm at the pin voltage where vg allows;
at the slow corners vg sits near the pin
and Mnk passes it as a switch} 1540 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=Mnm l=3u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l29 lab=nm}
C {lab_pin.sym} 1720 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1680 0 0 0 {name=l31 lab=iref}
C {lab_pin.sym} 1720 0 0 1 {name=l32 lab=vss}
T {matched to Mni} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=Mpg l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1920 30 0 1 {name=l34 lab=vg}
C {lab_pin.sym} 1880 0 0 0 {name=l35 lab=bias_en}
C {lab_pin.sym} 1920 0 0 1 {name=l36 lab=vdd}
T {reference biases} 100 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=Mnb l=3u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l37 lab=vbr}
C {lab_pin.sym} 120 330 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 80 300 0 0 {name=l39 lab=iref}
C {lab_pin.sym} 120 300 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=Mbd l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 320 330 0 1 {name=l42 lab=vbr}
C {lab_pin.sym} 280 300 0 0 {name=l43 lab=vbr}
C {lab_pin.sym} 320 300 0 1 {name=l44 lab=vdd}
T {10 uA into a narrow diode: with Mrc, vbr puts 0.25 V (ss_cold) to 0.41 V (ff hot)
across the reference, 30 mV or more above its saturation voltage} 100 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=Mka l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 720 330 0 1 {name=l46 lab=vbk}
C {lab_pin.sym} 680 300 0 0 {name=l47 lab=oa}
C {lab_pin.sym} 720 300 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=Mkc l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 920 330 0 1 {name=l50 lab=vbk}
C {lab_pin.sym} 880 300 0 0 {name=l51 lab=ob}
C {lab_pin.sym} 920 300 0 1 {name=l52 lab=vdd}
T {copies of both amplifier loads, whose sum is fixed by the tail;
vbk stands before the reference starts, since the reference needs it} 700 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Mkd l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l53 lab=vbk}
C {lab_pin.sym} 1220 330 0 1 {name=l54 lab=kb}
C {lab_pin.sym} 1180 300 0 0 {name=l55 lab=vbk}
C {lab_pin.sym} 1220 300 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=Mkb l=3u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l57 lab=kb}
C {lab_pin.sym} 1420 330 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1380 300 0 0 {name=l59 lab=kb}
C {lab_pin.sym} 1420 300 0 1 {name=l60 lab=vss}
T {10 uA: Mkb is one finger of Mni and Mkd one of Mnk,
so vbk is the pin voltage plus Mnk's gate-source voltage} 1200 350 0 0 0.2 0.2 {}
T {error amplifier, x to xr} 100 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=Mia l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l61 lab=oa}
C {lab_pin.sym} 120 630 0 1 {name=l62 lab=tail}
C {lab_pin.sym} 80 600 0 0 {name=l63 lab=x}
C {lab_pin.sym} 120 600 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=Mib l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l65 lab=ob}
C {lab_pin.sym} 320 630 0 1 {name=l66 lab=tail}
C {lab_pin.sym} 280 600 0 0 {name=l67 lab=xr}
C {lab_pin.sym} 320 600 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=Mit l=3u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 520 630 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 480 600 0 0 {name=l71 lab=iref}
C {lab_pin.sym} 520 600 0 1 {name=l72 lab=vss}
T {10 uA tail, half of Mni; small inputs, since
capacitance on x raises the drain noise} 100 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=Mla l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 720 630 0 1 {name=l74 lab=oa}
C {lab_pin.sym} 680 600 0 0 {name=l75 lab=oa}
C {lab_pin.sym} 720 600 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=Mlb l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 920 630 0 1 {name=l78 lab=ob}
C {lab_pin.sym} 880 600 0 0 {name=l79 lab=ob}
C {lab_pin.sym} 920 600 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=Mma l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1120 630 0 1 {name=l82 lab=na}
C {lab_pin.sym} 1080 600 0 0 {name=l83 lab=oa}
C {lab_pin.sym} 1120 600 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=Mop l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1320 630 0 1 {name=l86 lab=vcas}
C {lab_pin.sym} 1280 600 0 0 {name=l87 lab=ob}
C {lab_pin.sym} 1320 600 0 1 {name=l88 lab=vdd}
T {long loads for output resistance; the outputs carry twice
the load current, to pull vcas back after the hand-over} 700 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=Mnd l=2u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l89 lab=na}
C {lab_pin.sym} 1520 630 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1480 600 0 0 {name=l91 lab=na}
C {lab_pin.sym} 1520 600 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=Mon l=2u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l93 lab=vcas}
C {lab_pin.sym} 1720 630 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1680 600 0 0 {name=l95 lab=na}
C {lab_pin.sym} 1720 600 0 1 {name=l96 lab=vss}
T {wide, so that Mon still sinks with vcas
near 0.1 V at ss_cold} 1500 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=Mcv l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 570 0 1 {name=l97 lab=vcas}
C {lab_pin.sym} 1920 630 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1880 600 0 0 {name=l99 lab=bias_off}
C {lab_pin.sym} 1920 600 0 1 {name=l100 lab=vss}
T {vcas starts from vss,
with x low and the units saturated} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 600 0 0 {name=Cv1 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 570 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2200 630 0 1 {name=l102 lab=vcas}
C {sg13g2_pr/cap_cmim.sym} 2300 600 0 0 {name=Cv2 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 570 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 2300 630 0 1 {name=l104 lab=vcas}
C {sg13g2_pr/cap_cmim.sym} 2400 600 0 0 {name=Cv3 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2400 630 0 1 {name=l106 lab=vcas}
C {sg13g2_pr/cap_cmim.sym} 2500 600 0 0 {name=Cv4 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 570 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2500 630 0 1 {name=l108 lab=vcas}
T {grounds the cascode gates at 2.4 GHz, absorbs the charge of gco when osc_en rises,
and sets the loop's dominant pole; four 27 um squares, since the kit's MIM stops at 30 um} 2200 650 0 0 0.2 0.2 {}
T {gate line filter} 100 780 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 900 0 0 {name=Rf1 w=0.5e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 870 0 1 {name=l109 lab=vg}
C {lab_pin.sym} 100 930 0 1 {name=l110 lab=rf1}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=Rf2 w=0.5e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 1 {name=l111 lab=rf1}
C {lab_pin.sym} 200 930 0 1 {name=l112 lab=rf2}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=Rf3 w=0.5e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 1 {name=l113 lab=rf2}
C {lab_pin.sym} 300 930 0 1 {name=l114 lab=rf3}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=Rf4 w=0.5e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 1 {name=l115 lab=rf3}
C {lab_pin.sym} 400 930 0 1 {name=l116 lab=rf4}
C {sg13g2_pr/rppd.sym} 500 900 0 0 {name=Rf5 w=0.5e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 870 0 1 {name=l117 lab=rf4}
C {lab_pin.sym} 500 930 0 1 {name=l118 lab=rf5}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=Rf6 w=0.5e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 1 {name=l119 lab=rf5}
C {lab_pin.sym} 600 930 0 1 {name=l120 lab=rf6}
C {sg13g2_pr/rppd.sym} 700 900 0 0 {name=Rf7 w=0.5e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 870 0 1 {name=l121 lab=rf6}
C {lab_pin.sym} 700 930 0 1 {name=l122 lab=rf7}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=Rf8 w=0.5e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 1 {name=l123 lab=rf7}
C {lab_pin.sym} 800 930 0 1 {name=l124 lab=rf8}
C {sg13g2_pr/rppd.sym} 900 900 0 0 {name=Rf9 w=0.5e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 870 0 1 {name=l125 lab=rf8}
C {lab_pin.sym} 900 930 0 1 {name=l126 lab=rf9}
C {sg13g2_pr/rppd.sym} 1000 900 0 0 {name=Rf10 w=0.5e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 870 0 1 {name=l127 lab=rf9}
C {lab_pin.sym} 1000 930 0 1 {name=l128 lab=vgf}
T {230 kohm in ten segments of 45 um} 100 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=Cf1 model=cap_cmim w=29.2e-6 l=29.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1200 930 0 1 {name=l130 lab=vgf}
C {sg13g2_pr/cap_cmim.sym} 1300 900 0 0 {name=Cf2 model=cap_cmim w=29.2e-6 l=29.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 870 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1300 930 0 1 {name=l132 lab=vgf}
C {sg13g2_pr/cap_cmim.sym} 1400 900 0 0 {name=Cf3 model=cap_cmim w=29.2e-6 l=29.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 870 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1400 930 0 1 {name=l134 lab=vgf}
C {sg13g2_pr/cap_cmim.sym} 1500 900 0 0 {name=Cf4 model=cap_cmim w=29.2e-6 l=29.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 870 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1500 930 0 1 {name=l136 lab=vgf}
T {5.2 pF in four 29.2 um squares, vdd on the top plates;
corner 132 kHz, 163 kHz at the fast passives} 1200 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 900 0 0 {name=Mbyp l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 870 0 1 {name=l137 lab=vg}
C {lab_pin.sym} 1720 930 0 1 {name=l138 lab=vgf}
C {lab_pin.sym} 1680 900 0 0 {name=l139 lab=gco}
C {lab_pin.sym} 1720 900 0 1 {name=l140 lab=vss}
T {gco is vdd while osc_en is low and vcas while it is high,
so it serves as the complement of osc_en} 1760 840 0 0 0.2 0.2 {}
T {source row, 20 uA per unit} 100 1080 0 0 0.3 0.3 {}
T {Every source is a unit of 3 um by 0.5 um. The LSB is 3 units (60 uA) and the base Mb is one instance per unit,
so its count is the one number to change. Code 8 gives 51 units, 1020 uA, the nominal current
for a 150 mV gate amplitude with gm 1.35 Gmcrit at ss_hot; code 0 gives 540 uA and code 15 1440 uA.} 100 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1200 0 0 {name=Mb[27:1] l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1170 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 120 1230 0 1 {name=l142 lab=x}
C {lab_pin.sym} 80 1200 0 0 {name=l143 lab=gb}
C {lab_pin.sym} 120 1200 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1200 0 0 {name=Mub l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1170 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2720 1230 0 1 {name=l146 lab=gb}
C {lab_pin.sym} 2680 1200 0 0 {name=l147 lab=bias_en}
C {lab_pin.sym} 2720 1200 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1200 0 0 {name=Msb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1170 0 1 {name=l149 lab=gb}
C {lab_pin.sym} 2920 1230 0 1 {name=l150 lab=vgf}
C {lab_pin.sym} 2880 1200 0 0 {name=l151 lab=bias_en}
C {lab_pin.sym} 2920 1200 0 1 {name=l152 lab=vss}
T {the base's own switch on bias_en: a unit gate
behind a switch puts less noise into the drain} 2700 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=M0 l=0.5u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 320 1230 0 1 {name=l154 lab=x}
C {lab_pin.sym} 280 1200 0 0 {name=l155 lab=g0}
C {lab_pin.sym} 320 1200 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=Mu0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 520 1230 0 1 {name=l158 lab=g0}
C {lab_pin.sym} 480 1200 0 0 {name=l159 lab=dac[0]}
C {lab_pin.sym} 520 1200 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=Ms0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l161 lab=g0}
C {lab_pin.sym} 720 1230 0 1 {name=l162 lab=vgf}
C {lab_pin.sym} 680 1200 0 0 {name=l163 lab=dac[0]}
C {lab_pin.sym} 720 1200 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=M1 l=0.5u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 920 1230 0 1 {name=l166 lab=x}
C {lab_pin.sym} 880 1200 0 0 {name=l167 lab=g1}
C {lab_pin.sym} 920 1200 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1200 0 0 {name=Mu1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1120 1230 0 1 {name=l170 lab=g1}
C {lab_pin.sym} 1080 1200 0 0 {name=l171 lab=dac[1]}
C {lab_pin.sym} 1120 1200 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=Ms1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l173 lab=g1}
C {lab_pin.sym} 1320 1230 0 1 {name=l174 lab=vgf}
C {lab_pin.sym} 1280 1200 0 0 {name=l175 lab=dac[1]}
C {lab_pin.sym} 1320 1200 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=M2 l=0.5u w=36u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1520 1230 0 1 {name=l178 lab=x}
C {lab_pin.sym} 1480 1200 0 0 {name=l179 lab=g2}
C {lab_pin.sym} 1520 1200 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1200 0 0 {name=Mu2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1170 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1720 1230 0 1 {name=l182 lab=g2}
C {lab_pin.sym} 1680 1200 0 0 {name=l183 lab=dac[2]}
C {lab_pin.sym} 1720 1200 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1200 0 0 {name=Ms2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1170 0 1 {name=l185 lab=g2}
C {lab_pin.sym} 1920 1230 0 1 {name=l186 lab=vgf}
C {lab_pin.sym} 1880 1200 0 0 {name=l187 lab=dac[2]}
C {lab_pin.sym} 1920 1200 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=M3 l=0.5u w=72u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 2120 1230 0 1 {name=l190 lab=x}
C {lab_pin.sym} 2080 1200 0 0 {name=l191 lab=g3}
C {lab_pin.sym} 2120 1200 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1200 0 0 {name=Mu3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2320 1230 0 1 {name=l194 lab=g3}
C {lab_pin.sym} 2280 1200 0 0 {name=l195 lab=dac[3]}
C {lab_pin.sym} 2320 1200 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1200 0 0 {name=Ms3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 1 {name=l197 lab=g3}
C {lab_pin.sym} 2520 1230 0 1 {name=l198 lab=vgf}
C {lab_pin.sym} 2480 1200 0 0 {name=l199 lab=dac[3]}
C {lab_pin.sym} 2520 1200 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1200 0 0 {name=Mdr l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 1170 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 3120 1230 0 1 {name=l202 lab=xr}
C {lab_pin.sym} 3080 1200 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 3120 1200 0 1 {name=l204 lab=vdd}
T {dummy beside the reference, which shares its drain;
its far side is x for an even base and vdd for an odd one.
The shorted dummies at the row's ends are not listed.} 3100 1320 0 0 0.2 0.2 {}
T {The source gates have no decoupling, because a stiff gate raises the drain noise at 2.4 GHz.} 100 1330 0 0 0.2 0.2 {}
T {steering} 100 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1540 0 0 {name=Mco l=0.13u w=160u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1510 0 1 {name=l205 lab=x}
C {lab_pin.sym} 120 1570 0 1 {name=l206 lab=out}
C {lab_pin.sym} 80 1540 0 0 {name=l207 lab=gco}
C {lab_pin.sym} 120 1540 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1540 0 0 {name=Mcd l=0.13u w=160u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1510 0 1 {name=l209 lab=x}
C {lab_pin.sym} 320 1570 0 1 {name=l210 lab=dd}
C {lab_pin.sym} 280 1540 0 0 {name=l211 lab=gcd}
C {lab_pin.sym} 320 1540 0 1 {name=l212 lab=vdd}
T {20 um fingers keep the pair at 16 devices. L = 0.13 um needs little headroom and puts little
gate capacitance on x. The wells stay on vdd, since a well on x adds its capacitance there.} 100 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1540 0 0 {name=Mdd l=0.13u w=220u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1510 0 1 {name=l213 lab=dd}
C {lab_pin.sym} 520 1570 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 480 1540 0 0 {name=l215 lab=dd}
C {lab_pin.sym} 520 1540 0 1 {name=l216 lab=vss}
T {M1's width and current density;
44 um fingers} 560 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1540 0 0 {name=Mgo l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1510 0 1 {name=l217 lab=gco}
C {lab_pin.sym} 820 1570 0 1 {name=l218 lab=vcas}
C {lab_pin.sym} 780 1540 0 0 {name=l219 lab=osc_en}
C {lab_pin.sym} 820 1540 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1540 0 0 {name=Mho l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1510 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 1020 1570 0 1 {name=l222 lab=gco}
C {lab_pin.sym} 980 1540 0 0 {name=l223 lab=osc_en}
C {lab_pin.sym} 1020 1540 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1540 0 0 {name=Mgd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1510 0 1 {name=l225 lab=gcd}
C {lab_pin.sym} 1220 1570 0 1 {name=l226 lab=vcas}
C {lab_pin.sym} 1180 1540 0 0 {name=l227 lab=gco}
C {lab_pin.sym} 1220 1540 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1540 0 0 {name=Mhd l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1510 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 1420 1570 0 1 {name=l230 lab=gcd}
C {lab_pin.sym} 1380 1540 0 0 {name=l231 lab=gco}
C {lab_pin.sym} 1420 1540 0 1 {name=l232 lab=vdd}
T {Mgo is wide because its resistance adds thermal noise
on the cascode gate. Mhd is narrow and long, because
Mcd's gate capacitance sets that node at 2.4 GHz.} 830 1600 0 0 0.2 0.2 {}
