* dac and offset device current at the held code at the trim's 27 C and 3.3 V, so the rise at each end is on record
* it leaves the run at 27 C and 3.3 V, so it comes last
.control
alterparam nodeset_trim = 1
reset
option temp=27
alter vdd 3.3
let level = 3.3 * $pin0
alter vtrim0 $&level
let level = 3.3 * $pin1
alter vtrim1 $&level
let level = 3.3 * $pin2
alter vtrim2 $&level
let level = 3.3 * $pin3
alter vtrim3 $&level
let level = 3.3 * $pin4
alter vtrim4 $&level
op
let dac = @n.xdut.xbody.xtune.xmi0.nsg13_hv_pmos[ids]
foreach bit 0 1 2 3 4
  let dac = dac + @n.xdut.xbody.xtune.xs{$bit}.xms.nsg13_hv_pmos[ids]
end
let dac_trim_ua = dac * 1e6
let offset_trim_ua = @n.xdut.xbody.xtune.xmi0.nsg13_hv_pmos[ids] * 1e6
echo "dac_trim_ua = $&dac_trim_ua"
echo "offset_trim_ua = $&offset_trim_ua"
.endc
