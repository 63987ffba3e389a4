* model codes: tuning block and core stepped through every code in a transient, ota outputs and driver held at vcm

xbias iref pb ib1 ib2 vdd 0 bias
xtune trim0 trim1 trim2 trim3 trim4 iref pb vgtune vcm vsref rt nsg il1 il2 vdd 0 tune
xcore inp inn s1p s1n v1p v1n s2p s2n outp outn vg vcm vsref rt nsg vdd 0 rarray
vdd vdd 0 {vdd}
vstack vgtune vg 0
iref 0 iref 1u
rref 0 iref 100meg
vil1 vdd il1 1
vil2 vdd il2 1
ecm drivecm 0 vcm 0 1
rsigp drivecm inp 1k
rsign drivecm inn 1k
ev1p v1p 0 vcm 0 1
ev1n v1n 0 vcm 0 1
eoutp outp 0 vcm 0 1
eoutn outn 0 vcm 0 1

* seeds from the filter at the held code, and the trim pins stepping once a hold time
@nodesets@
@trim_pins@

.control
* a dc sweep of the code steps gmin at every bit change, because an idle dac unit's drain floats,
* so the code steps in time instead and each level is read at the end of its hold
* a time step too small stopped the run at bit changes until every node had a 1 TOhm shunt
* and the time-step control its loose truncation error, as in the start-up bench
option rshunt=1e12 trtol=1
save v(vg) v(vcm) v(vsref) v(s1p) v(s1n) v(s2p) v(s2n) v(inp) i(vstack)
tran @step@ @stop@
let code = 0
while code < 32
  let at = (code + 1) * @hold@ - @step@
  foreach node vg vcm vsref s1p s1n s2p s2n inp
    meas tran level find v($node) at=$&at
    echo "code $&code $node $&level"
  end
  meas tran level find i(vstack) at=$&at
  echo "code $&code stack $&level"
  let code = code + 1
end
.endc

.end
