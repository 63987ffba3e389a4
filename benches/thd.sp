* thd: 0.8 Vpp differential at 500 Hz through the trimmed filter

.param amp=0.2 freq=500
.include fixture.inc
xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0 lpf
vdd vdd 0 {vdd}
bdiff outdiff 0 v=v(outp)-v(outn)

.include trim.inc

.control
save outdiff
tran 2u 5m

* fourier components by correlation over the last two periods
let harmonic = 1
let fundamental = 0
let distortion = 0
while harmonic <= 9
  let sine_part = outdiff * sin(2 * pi * harmonic * 500 * time)
  let cosine_part = outdiff * cos(2 * pi * harmonic * 500 * time)
  meas tran sine_sum integ sine_part from=1m to=5m
  meas tran cosine_sum integ cosine_part from=1m to=5m
  let power = sine_sum^2 + cosine_sum^2
  if harmonic = 1
    let fundamental = power
  else
    let distortion = distortion + power
  end
  let harmonic = harmonic + 1
end
let thd_db = 10 * log10(distortion / fundamental)
echo "thd_db = $&thd_db"
.endc

.end
