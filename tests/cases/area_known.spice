* area bench known answer

.subckt unit d g s
xm1 d g s s sg13_hv_nmos w=2u l=5u ng=1
.ends unit

.subckt top a b vdd vss
xm1 a b vss vss sg13_hv_nmos w=10u l=4u ng=4
xm2 b b vdd vdd sg13_hv_pmos w=3u
+ l=1u ng=1
xu1 a b vss unit
xu2 a b vss unit
xu3 a b vss unit
xu4 a b vss unit m=2
xr1 a b vss rhigh w=0.5u l=10u b=1
xc1 a vss cap_cmim w=20u l=10u
xw1 a vdd dpwdnw w=10u l=10u
xd1 a b vdd vss core
cw1 a vss 50f
.ends top
