* filter, its driver, reference, trim pins and loads

* trim bits, set by the trim search with alterparam and reset; the pins and the nodeset follow them
* nodeset_trim picks the nodeset of the trim's 27 C and 3.3 V while the search runs
.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=0 trim_b4=0 nodeset_trim=0

* the run's temperature for the nodeset, set by the trim search before it hands over
.param nodeset_temp=27

* input common mode above vcm, zero but in benches/function_cm.sp
.param cm_offset=0

* where the trim search starts: the code that each process corner's nominal die picks with its own
* passives, told apart by the kit's sg13g2_hv_nmos_dphibo, so a search takes two or three steps instead of
* four; any start ends at the same code, and an unknown corner starts at 16
.param trim_start={abs(sg13g2_hv_nmos_dphibo-1.4388)<1e-6 ? 13 : abs(sg13g2_hv_nmos_dphibo-1.0117)<1e-6 ? 29 : abs(sg13g2_hv_nmos_dphibo-1.9136)<1e-6 ? 2 : abs(sg13g2_hv_nmos_dphibo-1.2252)<1e-6 ? 7 : abs(sg13g2_hv_nmos_dphibo-1.6762)<1e-6 ? 18 : 16}
.csparam trim_first={trim_start}

.include ../spice/lpf.spice
.include nodeset.inc

* 1 uA reference with 100 MOhm across it
* iref_late holds it at zero until iref_delay after the supply ramp, for the start-up bench's late case
.param iref_late=0 iref_delay=0.3m
iref 0 iref dc 1u pwl(0 {1u*(1-iref_late)} {iref_delay} {1u*(1-iref_late)} {iref_delay+10u} 1u)
rref 0 iref 100meg

* trim pins at the supply's level for a set bit
vtrim0 trim0 0 {vdd*trim_b0}
vtrim1 trim1 0 {vdd*trim_b1}
vtrim2 trim2 0 {vdd*trim_b2}
vtrim3 trim3 0 {vdd*trim_b3}
vtrim4 trim4 0 {vdd*trim_b4}

* differential driver, 2 kOhm per side, the most that the datasheet allows, common mode following vcm
ecm drivecm cmshift vcm 0 1
vcmshift cmshift 0 {cm_offset}
vsigp sigp drivecm dc 0 ac 0.5 sin(0 {amp} {freq})
vsign sign drivecm dc 0 ac 0.5 180 sin(0 {-amp} {freq})
rsigp sigp inp 2k
rsign sign inn 2k

* next stage, 10 pF on each output
cloadp outp 0 10p
cloadn outn 0 10p

* die temperature, read back by the trim search
btemp dietemp 0 v=temper
