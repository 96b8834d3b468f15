* Bench parts

* coil with the series loss of Q = 10 at 2.40 GHz
.subckt coil a b
l1 a mid 2.932n
r1 mid b 4.4214
.ends coil

* the radio's bias block: a 20 uA reference into an NMOS mirror
* Its output saturates near vss while the branch at the pin is open.
.subckt iref_sink out vdd vss
i1 vdd ref 20u
xm1 ref ref vss vss sg13_lv_nmos w=8u l=1u ng=4
xm2 out ref vss vss sg13_lv_nmos w=8u l=1u ng=4
c1 out vss 0.5p
.ends iref_sink
