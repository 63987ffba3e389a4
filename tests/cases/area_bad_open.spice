* area bench, a subcircuit with no end

.subckt top a b vss
xm1 a b vss vss sg13_hv_nmos w=10u l=4u ng=4
