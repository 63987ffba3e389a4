* unity crossing and phase margin of each broken loop
.control
foreach name dm_int1 cm_int1 dm_int2 cm_int2
  let gain_db = db(loop_{$name})
  let phase_deg = 180 / pi * cph(loop_{$name})
  let crossing = 0
  let phase_at = 0
  meas ac crossing when gain_db=0 fall=1
  meas ac phase_at find phase_deg at=crossing
  let margin = 180 + phase_at
  * the unwrapped phase starts on either side of 180 deg, so fold the margin into one turn
  let margin = margin - 360 * floor((margin + 180) / 360)
  let crossing_khz = crossing / 1000
  let low_db = gain_db[0]
  set figure = pm_{$name}_deg
  echo "$figure = $&margin"
  set figure = fu_{$name}_khz
  echo "$figure = $&crossing_khz"
  set figure = loop_{$name}_100hz_db
  echo "$figure = $&low_db"
end
.endc
