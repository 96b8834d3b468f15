* Bench parts

* coil with the series loss of Q = 10 at 2.40 GHz
.subckt coil a b
l1 a mid 2.932n
r1 mid b 4.4214
.ends coil

* the radio's bias block: 20 uA sourced into the pin by a PMOS mirror of its reference device
* xref is the reference device, and bias_dac's pin diode Mni has its W, L and fingers. Both mirrors are cascoded,
* the PMOS one with long devices and a wide-swing bias, so that the output stays within 0.3 % of 20 uA into a
* matched diode at every corner and crossing. With bias_en low the pin is held at vss and the output saturates.
.subckt iref_source out vdd vss
i1 vdd top 20u
xcas1 top top ref vss sg13_lv_nmos w=16u l=4u ng=1
xref ref ref vss vss sg13_lv_nmos w=24u l=3u ng=2
xmir mirror ref vss vss sg13_lv_nmos w=24u l=3u ng=2
xcas2 pgate top mirror vss sg13_lv_nmos w=16u l=4u ng=1
xpd pa pgate vdd vdd sg13_lv_pmos w=64u l=4u ng=4
xpc pgate pbias pa vdd sg13_lv_pmos w=32u l=1u ng=2
xpo pb pgate vdd vdd sg13_lv_pmos w=64u l=4u ng=4
xpoc out pbias pb vdd sg13_lv_pmos w=32u l=1u ng=2
xmb pbias ref vss vss sg13_lv_nmos w=24u l=3u ng=2
xpb pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1
c1 out vss 0.5p
.ends iref_source
