* thd of the vector outdiff, by correlation with each harmonic of 500 Hz over two whole periods
.control
let harmonic = 1
let fundamental = 0
let distortion = 0
let third = 0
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
  if harmonic = 3
    let third = power
  end
  let harmonic = harmonic + 1
end
let thd_db = 10 * log10(distortion / fundamental)
let h3_db = 10 * log10(third / fundamental)
echo "thd_db = $&thd_db"
echo "h3_db = $&h3_db"
.endc
