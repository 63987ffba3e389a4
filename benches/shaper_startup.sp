* shaper_startup: the shaping generator alone from the unpowered state, at -40 and 85 C

.include shaper_circuit.inc

.control
* 1 TOhm from every node keeps the unpowered nodes of the start-up transient at ground
option rshunt=1e12 trtol=1 maxord=2
set ptat = @n.xdut.xbody.xm2.xm1.nsg13_hv_nmos[ids]

* operating points at each end, against which the transient's end is held
save vdd {$ptat}
set temp = -40
op
let value = {$ptat} * 1e9
set ip_m40 = "$&value"
let value = v(vdd)
set vdd_level = "$&value"
set temp = 85
op
let value = {$ptat} * 1e9
set ip_85 = "$&value"

* start-up from the unpowered state: vdd ramps in 10 us and the reference arrives 0.3 ms later
* the reference rises in 50 us, because a 10 us edge stopped the transient at ff, 3.0 V (timestep too small at q1)
alter @vdd[dc] = 0
alter @iref[dc] = 0
alter @vdd[pwl] = [ 0 0 10u $vdd_level ]
alter @iref[pwl] = [ 0 0 0.3m 0 0.35m 1u ]
delete all
save {$ptat}
foreach t -40 85
  set temp = $t
  set tag = 85
  set ip_dc = $ip_85
  if $t < 0
    set tag = m40
    set ip_dc = $ip_m40
  end
  * steps of at most 50 ns: longer ones stop at the core's turn-on with timestep too small at q1
  * (0.2 us at ff, 3.0 V and 1 us at sf, 3.6 V)
  tran 1u 1m 0 50n
  let ip = {$ptat} * 1e9
  meas tran ip_end avg ip from=0.9m to=1m
  let error = abs(ip / ip_end - 1) - 0.01
  meas tran settle when error=0 cross=last
  let settle_us = (settle - 0.3m) * 1e6
  let end_error_pct = 100 * (ip_end / $ip_dc - 1)
  set figure = startup_ip_{$tag}_na
  echo "$figure = $&ip_end"
  set figure = startup_error_{$tag}_pct
  echo "$figure = $&end_error_pct"
  set figure = startup_{$tag}_us
  echo "$figure = $&settle_us"
end
.endc

.end
