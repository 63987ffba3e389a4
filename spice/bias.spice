* mirror tree from the 1 uA reference

.subckt bias IREF PB IB1 IB2 VDD VSS

* reference diode, 0.1 uA/um keeps it near gm/id of 10
xmn0 IREF IREF VSS VSS sg13_hv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* 1 uA pulls for the two ota bias diodes
xmn1 IB1 IREF VSS VSS sg13_hv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmn2 IB2 IREF VSS VSS sg13_hv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* pmos reference line for the dac and the follower bias
xmn3 PB IREF VSS VSS sg13_hv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmp0 PB PB VDD VDD sg13_hv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

.ends bias
