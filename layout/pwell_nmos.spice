* pwell_nmos: sg13_hv_nmos in an isolated p-well

* no device on VDD or VSS, because the kit's magic extraction gives the
* well junctions (p-well to nbulay, nbulay to substrate) no diode
.subckt pwell_nmos D G S VDD VSS
XM1 D G S S sg13_hv_nmos w=2u l=10u ng=1
.ends
