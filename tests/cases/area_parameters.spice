* a finger whose width is a parameter, placed at its default (2 um) and at 4 um: 10 + 20 um2 of gate
.subckt finger d g s w=2u
xm1 d g s s sg13_hv_nmos w={w} l=5u ng=1 ad={0.34u*w} as={0.34u*w}
.ends finger
.subckt top a b
x1 a b 0 finger
x2 a b 0 finger w=4u
.ends top
.subckt doubled d g s w=2u
xm1 d g s s sg13_hv_nmos w={2*w} l=5u ng=1
.ends doubled
.subckt expression a b
x1 a b 0 doubled
.ends expression
