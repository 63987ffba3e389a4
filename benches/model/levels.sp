* model levels: tuning block and core at the held code, with the ota outputs and the driver held at vcm

xbias iref pb ib1 ib2 vdd 0 bias
xtune trim0 trim1 trim2 trim3 trim4 iref pb pbo pbu vgtune vcm vsref fx fx rt rt vpr vpr nsg il1 il2 vdd 0 tune
xshape pbo pbu pb vdd 0 shaper
xcore inp inn s1p s1n v1p v1n s2p s2n outp outn vg vcm vsref rt nsg vdd 0 rarray
vdd vdd 0 {vdd}

* stack current
vstack vgtune vg 0

* 1 uA reference with 100 MOhm across it
iref 0 iref 1u
rref 0 iref 100meg

* the otas' load diodes sit about 1 V under vdd
vil1 vdd il1 1
vil2 vdd il2 1

* the driver through 2 kOhm, and the ota outputs held at vcm by their common-mode loops
ecm drivecm 0 vcm 0 1
rsigp drivecm inp 2k
rsign drivecm inn 2k
ev1p v1p 0 vcm 0 1
ev1n v1n 0 vcm 0 1
eoutp outp 0 vcm 0 1
eoutn outn 0 vcm 0 1

* seeds from the filter, and the trim pins at the held code
@nodesets@
@trim_pins@

* differential test currents into the summing nodes, for their conductance and noise
itest1 s1n s1p dc 0 ac 1
itest2 s2n s2p dc 0 ac 1

.control
op
let stack = i(vstack)
let pull1 = i(vil1)
let pull2 = i(vil2)
let cell_input = -i(ev1p)
let cell_output = -i(eoutp)
foreach node inp vg vcm vsref s1p s1n s2p s2n
  let value = v($node)
  set name = level_$node
  echo "$name = $&value"
end
echo "stack = $&stack"
echo "pull1 = $&pull1"
echo "pull2 = $&pull2"
echo "cell_input = $&cell_input"
echo "cell_output = $&cell_output"

* the records' runs at every code need the levels alone
let small_signal = @small_signal@
if small_signal > 0
  * the summing nodes' own conductance in the half circuit: their cells, their sinks and their wells
  ac lin 1 100 100
  let node1 = real(2 / (v(s1p) - v(s1n)))
  let node2 = real(2 / (v(s2p) - v(s2n)))
  echo "node1 = $&node1"
  echo "node2 = $&node2"

  * their differential noise currents, cells and sinks together
  set wr_singlescale
  set wr_vecnames
  noise v(s1p, s1n) itest1 dec 5 10 2.6k
  setplot noise1
  let node1_noise = inoise_spectrum
  wrdata noise1.txt node1_noise
  noise v(s2p, s2n) itest2 dec 5 10 2.6k
  setplot noise3
  let node2_noise = inoise_spectrum
  wrdata noise2.txt node2_noise
end
.endc

.end
