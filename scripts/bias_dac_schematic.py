#!/usr/bin/env python3
# Bias DAC schematic writer
import sys

BASE = 27
label_count = 0
lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {Bias DAC} -200 -330 0 0 0.5 0.5 {}",
         "T {written by scripts/bias_dac_schematic.py from its device table; edit the table there} -200 -290 0 0 0.2 0.2 {}"]
pins = [("iopin", "iref"), ("ipin", "bias_en"), ("ipin", "osc_en"), ("ipin", "dac[3]"), ("ipin", "dac[2]"),
        ("ipin", "dac[1]"), ("ipin", "dac[0]"), ("iopin", "out"), ("iopin", "vdd"), ("iopin", "vss")]
for k, (kind, name) in enumerate(pins):
    lines.append(f"C {{{kind}.sym}} -180 {-250 + 30 * k} 0 0 {{name=p{k + 1} lab={name}}}")


def lab(x, y, net, flip):
    global label_count
    label_count += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label_count} lab={net}}}")


def text(x, y, body, size=0.2):
    lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")


def mos(x, y, name, kind, w, l, ng, d, g, s, b):
    lines.append(f"C {{sg13g2_pr/sg13_lv_{kind}mos.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 "
                 f"model=sg13_lv_{kind}mos spiceprefix=X}}")
    top, bottom = (s, d) if kind == "p" else (d, s)
    lab(x + 20, y - 30, top, 1)
    lab(x + 20, y + 30, bottom, 1)
    lab(x - 20, y, g, 0)
    lab(x + 20, y, b, 1)


def res(x, y, name, a, b, length):
    lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w=0.5e-6 l={length} model=rppd body=vss "
                 f"spiceprefix=X b=0 m=1}}")
    lab(x, y - 30, a, 1)
    lab(x, y + 30, b, 1)


def cap(x, y, name, a, b, side):
    lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={side} l={side} m=1 "
                 f"spiceprefix=X}}")
    lab(x, y - 30, a, 1)
    lab(x, y + 30, b, 1)


# device table
# enable and pin
text(100, -120, "enable and reference pin", 0.3)
mos(100, 0, "Mip", "p", "1u", "0.13u", 1, "bias_off", "bias_en", "vdd", "vdd")
mos(300, 0, "Min", "n", "1u", "0.13u", 1, "bias_off", "bias_en", "vss", "vss")
text(100, 50, "bias_off is high while bias_en is low")
mos(500, 0, "Mni", "n", "24u", "3u", 2, "iref", "iref", "vss", "vss")
text(540, -80, "the radio's reference device: the same W, L and fingers,\nso the pin sits at its diode voltage")
mos(800, 0, "Mpd", "n", "1u", "0.13u", 1, "iref", "bias_off", "vss", "vss")
text(840, 50, "holds the pin at vss while\nbias_en is low")

# reference
text(1100, -120, "reference", 0.3)
mos(1100, 0, "Mref", "p", "3u", "0.5u", 1, "xr", "vg", "vdd", "vdd")
text(1140, 40, "one unit of the source row")
mos(1300, 0, "Mrc", "p", "2u", "0.13u", 1, "vg", "vbr", "xr", "vdd")
mos(1500, 0, "Mnk", "n", "12u", "0.5u", 2, "vg", "vbk", "nm", "vss")
text(1540, -80, "holds nm at the pin voltage where vg allows;\nat the slow corners vg sits near the pin\nand Mnk passes it as a switch")
mos(1700, 0, "Mnm", "n", "24u", "3u", 2, "nm", "iref", "vss", "vss")
text(1740, 40, "matched to Mni")
mos(1900, 0, "Mpg", "p", "1u", "0.13u", 1, "vg", "bias_en", "vdd", "vdd")

# reference bias
text(100, 180, "reference biases", 0.3)
mos(100, 300, "Mnb", "n", "12u", "3u", 1, "vbr", "iref", "vss", "vss")
mos(300, 300, "Mbd", "p", "0.5u", "1u", 1, "vbr", "vbr", "vdd", "vdd")
text(100, 350, "10 uA into a narrow diode: with Mrc, vbr puts 0.25 V (ss_cold) to 0.41 V (ff hot)\nacross the reference, 30 mV or more above its saturation voltage")
mos(700, 300, "Mka", "p", "10u", "2u", 1, "vbk", "oa", "vdd", "vdd")
mos(900, 300, "Mkc", "p", "10u", "2u", 1, "vbk", "ob", "vdd", "vdd")
text(700, 350, "copies of both amplifier loads, whose sum is fixed by the tail;\nvbk stands before the reference starts, since the reference needs it")
mos(1200, 300, "Mkd", "n", "6u", "0.5u", 1, "vbk", "vbk", "kb", "vss")
mos(1400, 300, "Mkb", "n", "12u", "3u", 1, "kb", "kb", "vss", "vss")
text(1200, 350, "10 uA: Mkb is one finger of Mni and Mkd one of Mnk,\nso vbk is the pin voltage plus Mnk's gate-source voltage")

# error amplifier
text(100, 480, "error amplifier, x to xr", 0.3)
mos(100, 600, "Mia", "n", "2u", "0.5u", 1, "oa", "x", "tail", "vss")
mos(300, 600, "Mib", "n", "2u", "0.5u", 1, "ob", "xr", "tail", "vss")
mos(500, 600, "Mit", "n", "12u", "3u", 1, "tail", "iref", "vss", "vss")
text(100, 650, "10 uA tail, half of Mni; small inputs, since\ncapacitance on x raises the drain noise")
mos(700, 600, "Mla", "p", "10u", "2u", 1, "oa", "oa", "vdd", "vdd")
mos(900, 600, "Mlb", "p", "10u", "2u", 1, "ob", "ob", "vdd", "vdd")
mos(1100, 600, "Mma", "p", "20u", "2u", 2, "na", "oa", "vdd", "vdd")
mos(1300, 600, "Mop", "p", "20u", "2u", 2, "vcas", "ob", "vdd", "vdd")
text(700, 650, "long loads for output resistance; the outputs carry twice\nthe load current, to pull vcas back after the hand-over")
mos(1500, 600, "Mnd", "n", "24u", "2u", 2, "na", "na", "vss", "vss")
mos(1700, 600, "Mon", "n", "24u", "2u", 2, "vcas", "na", "vss", "vss")
text(1500, 650, "wide, so that Mon still sinks with vcas\nnear 0.1 V at ss_cold")
mos(1900, 600, "Mcv", "n", "1u", "0.13u", 1, "vcas", "bias_off", "vss", "vss")
text(1940, 650, "vcas starts from vss,\nwith x low and the units saturated")
for k in range(4):
    cap(2200 + 100 * k, 600, f"Cv{k + 1}", "vdd", "vcas", "27e-6")
text(2200, 650, "grounds the cascode gates at 2.4 GHz, absorbs the charge of gco when osc_en rises,\nand sets the loop's dominant pole; four 27 um squares, since the kit's MIM stops at 30 um")

# gate line filter
text(100, 780, "gate line filter", 0.3)
for k in range(10):
    res(100 + 100 * k, 900, f"Rf{k + 1}", "vg" if k == 0 else f"rf{k}", "vgf" if k == 9 else f"rf{k + 1}", "45e-6")
text(100, 950, "230 kohm in ten segments of 45 um")
for k in range(4):
    cap(1200 + 100 * k, 900, f"Cf{k + 1}", "vdd", "vgf", "29.2e-6")
text(1200, 950, "5.2 pF in four 29.2 um squares, vdd on the top plates;\ncorner 132 kHz, 163 kHz at the fast passives")
mos(1700, 900, "Mbyp", "n", "16u", "0.13u", 1, "vg", "gco", "vgf", "vss")
text(1760, 840, "gco is vdd while osc_en is low and vcas while it is high,\nso it serves as the complement of osc_en")

# source row
text(100, 1080, "source row, 20 uA per unit", 0.3)
text(100, 1260, "Every source is a unit of 3 um by 0.5 um. The LSB is 3 units (60 uA) and the base Mb is one instance per unit,\n"
     "so its count is the one number to change. Code 8 gives 51 units, 1020 uA, the nominal current\n"
     "for a 150 mV gate amplitude with gm 1.35 Gmcrit at ss_hot; code 0 gives 540 uA and code 15 1440 uA.")
mos(100, 1200, f"Mb[{BASE}:1]", "p", "3u", "0.5u", 1, "x", "gb", "vdd", "vdd")
mos(2700, 1200, "Mub", "p", "1u", "0.13u", 1, "gb", "bias_en", "vdd", "vdd")
mos(2900, 1200, "Msb", "n", "1u", "0.13u", 1, "gb", "bias_en", "vgf", "vss")
text(2700, 1260, "the base's own switch on bias_en: a unit gate\nbehind a switch puts less noise into the drain")
for bit, units, x in ((0, 3, 300), (1, 6, 900), (2, 12, 1500), (3, 24, 2100)):
    mos(x, 1200, f"M{bit}", "p", f"{3 * units}u", "0.5u", units, "x", f"g{bit}", "vdd", "vdd")
    mos(x + 200, 1200, f"Mu{bit}", "p", "1u", "0.13u", 1, f"g{bit}", f"dac[{bit}]", "vdd", "vdd")
    mos(x + 400, 1200, f"Ms{bit}", "n", "1u", "0.13u", 1, f"g{bit}", f"dac[{bit}]", "vgf", "vss")
mos(3100, 1200, "Mdr", "p", "3u", "0.5u", 1, "xr", "vdd", "x" if BASE % 2 == 0 else "vdd", "vdd")
text(3100, 1320, "dummy beside the reference, which shares its drain;\nits far side is x for an even base and vdd for an odd one.\nThe shorted dummies at the row's ends are not listed.")
text(100, 1330, "The source gates have no decoupling, because a stiff gate raises the drain noise at 2.4 GHz.")

# steering
text(100, 1420, "steering", 0.3)
mos(100, 1540, "Mco", "p", "160u", "0.13u", 8, "out", "gco", "x", "vdd")
mos(300, 1540, "Mcd", "p", "160u", "0.13u", 8, "dd", "gcd", "x", "vdd")
text(100, 1600, "20 um fingers keep the pair at 16 devices. L = 0.13 um needs little headroom and puts little\n"
     "gate capacitance on x. The wells stay on vdd, since a well on x adds its capacitance there.")
mos(500, 1540, "Mdd", "n", "220u", "0.13u", 5, "dd", "dd", "vss", "vss")
text(560, 1500, "M1's width and current density;\n44 um fingers")
mos(800, 1540, "Mgo", "n", "20u", "0.13u", 1, "gco", "osc_en", "vcas", "vss")
mos(1000, 1540, "Mho", "p", "1u", "0.13u", 1, "gco", "osc_en", "vdd", "vdd")
mos(1200, 1540, "Mgd", "n", "2u", "0.13u", 1, "gcd", "gco", "vcas", "vss")
mos(1400, 1540, "Mhd", "p", "1u", "0.26u", 1, "gcd", "gco", "vdd", "vdd")
text(830, 1600, "Mgo is wide because its resistance adds thermal noise\non the cascode gate. Mhd is narrow and long, because\nMcd's gate capacitance sets that node at 2.4 GHz.")

# write the schematic
print(f"bias_dac_schematic: writing {sys.argv[1]}")
open(sys.argv[1], "w").write("\n".join(lines) + "\n")
