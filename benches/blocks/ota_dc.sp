* ota operating point, start-up and noise in the first integrator

* corner
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param supply=3.3 vsref=0.45 vcm=1.3

* integrator loads
.param rcell=330k rfar=165k icell=8u ifloor=1.5u cout=10p
.param iextra={max(icell-(vcm-vsref)/rfar-(vcm-vsref)/rcell, 0)}
.param idamp={(vcm-vsref)/rcell}

.include ../../spice/ota.spice

vdd vdd 0 dc {supply} pwl(0 0 10u {supply})
vsref sref 0 {vsref}
vcmref cmref 0 {vcm}

* bias tree stand-in
* nmos sinks let the pin currents collapse while VDD ramps, as the real bias tree does
ibiasref 0 nbias dc 1u
xmbias nbias nbias 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmbiasout ibias nbias 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
* the ota's load mirror is 1:8, so the pull is an eighth of the output current
iloadref 0 nload dc {(icell+ifloor)/8}
xmload nload nload 0 0 sg13_hv_nmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmloadout iload nload 0 0 sg13_hv_nmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u

* noise input in series with the INP gate
vnoise gatep inp dc 0 ac 1
xota gatep inn outp outn cmref cms cms ibias iload vdd 0 ota

* integrating capacitors
xc1p outn inp cap_cmim w=336.6u l=336.6u
xc1n outp inn cap_cmim w=336.6u l=336.6u

* output loads
* noiseless resistors to VSS carry the rest of the cell current at VCM
cloadp outp 0 {cout}
cloadn outn 0 {cout}
rfarp outp sref {rfar} noisy=0
rfarn outn sref {rfar} noisy=0
rcellp outp 0 {vcm/max(iextra, 1n)} noisy=0
rcelln outn 0 {vcm/max(iextra, 1n)} noisy=0

* summing nodes
rdampp outn inp {rcell} noisy=0
rdampn outp inn {rcell} noisy=0
rinp1 inp sref {rcell} noisy=0
rinp2 inp sref {rcell} noisy=0
rinn1 inn sref {rcell} noisy=0
rinn2 inn sref {rcell} noisy=0
idampp inp 0 {idamp}
idampn inn 0 {idamp}

.control
set num_threads=1
set noaskquit
option method=gear reltol=1e-4

* start-up from the supply ramp, idle values at the end
save v(outp) v(outn) v(cmref) v(inp) v(inn) i(vdd)
save @n.xota.xmpt.nsg13_hv_pmos[ids] @n.xota.xmpc.nsg13_hv_pmos[ids] @n.xota.xmpb.nsg13_hv_pmos[ids]
tran 1u 1m
let outputcm = (v(outp)+v(outn))/2
let cmerror = abs(outputcm-v(cmref))
let firststage = @n.xota.xmpt.nsg13_hv_pmos[ids]+@n.xota.xmpc.nsg13_hv_pmos[ids]
let reference = @n.xota.xmpb.nsg13_hv_pmos[ids]
let last = length(outputcm)-1
let cm_v = outputcm[last]
let cm_error_mv = 1000*(outputcm[last]-v(cmref)[last])
let dm_mv = 1000*(v(outp)[last]-v(outn)[last])
let idd_ua = 1e6*abs(firststage[last])
let iref_ua = 1e6*abs(reference[last])
let ivdd_ua = 1e6*abs(i(vdd)[last])
let settle = 0
meas tran settle when cmerror=0.005 fall=last
let settle_us = 1e6*settle
echo "output_cm_v = $&cm_v"
echo "cm_error_mv = $&cm_error_mv"
echo "output_dm_mv = $&dm_mv"
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"
echo "ivdd_total_ua = $&ivdd_ua"
echo "cm_settle_us = $&settle_us"

* input-referred noise
* KLU breaks .noise, so this deck keeps the default solver
delete all
noise v(outp,outn) vnoise lin 1 1k 1k
setplot noise1
let noise_nv = 1e9*inoise_spectrum
echo "noise_nv = $&noise_nv"
.endc

.end
