* area bench, a length that is not a number

.subckt top a b vss
xm1 a b vss vss sg13_hv_nmos w=10u l=4uu ng=4
.ends top
