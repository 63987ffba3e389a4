* area bench, a device of no known model or subcircuit

.subckt top a b vss
xm1 a b vss vss sg13_hv_nfet w=10u l=4u ng=4
.ends top
