* production trim at 27 C and 3.3 V, then back to the corner's own conditions
* every code is set by alterparam and reset, so the nodeset of benches/nodeset.inc seeds Newton
* with that code's trim DAC levels on the run's own process corner (about 30 iterations instead
* of some 1700 of gmin stepping); reset also drops every alter and option, so each code sets
* 27 C, 3.3 V and its pin levels again, and the last reset restores the corner's own conditions
* and, with nodeset_trim cleared, the nodeset of those conditions
.control
* the search brackets -3.01 dB between two neighbouring codes, stepping by the slope seen so far
* it needs a gain that rises with code, which the trim bench checks over all 32 codes
* every analysis makes a new current plot, so the search keeps its vectors in const
setplot const
set run_temp = $temp
alterparam nodeset_trim = 1
let target = -3.01
let gains = vector(32) * 0
let known = vector(32) * 0
let code = trim_first
let previous = -1
let slope = 0.11
let rounds = 0
let searching = 1
while searching > 0
  let bit = code
  let b0 = bit % 2
  let bit = floor(bit / 2)
  let b1 = bit % 2
  let bit = floor(bit / 2)
  let b2 = bit % 2
  let bit = floor(bit / 2)
  let b3 = bit % 2
  let bit = floor(bit / 2)
  let b4 = bit % 2
  alterparam trim_b0 = $&b0
  alterparam trim_b1 = $&b1
  alterparam trim_b2 = $&b2
  alterparam trim_b3 = $&b3
  alterparam trim_b4 = $&b4
  reset
  option temp=27
  alter vdd 3.3
  let level = 3.3 * b0
  alter vtrim0 $&level
  let level = 3.3 * b1
  alter vtrim1 $&level
  let level = 3.3 * b2
  alter vtrim2 $&level
  let level = 3.3 * b3
  alter vtrim3 $&level
  let level = 3.3 * b4
  alter vtrim4 $&level
  ac lin 1 2k 2k
  let acgain = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))
  set gain_text = "$&acgain"
  destroy
  setplot const
  let gain = $gain_text
  let gains[code] = gain
  let known[code] = 1
  echo "trim_step: code $&code gain $&gain"
  let rounds = rounds + 1

  * slope from the last two codes, kept positive
  if previous >= 0
    let measured = (gain - gains[previous]) / (code - previous)
    if measured > 0.02
      let slope = measured
    end
  end
  let previous = code

  * highest code below the target and lowest code at or above it
  let lo = -1
  let hi = 32
  let index = 0
  while index < 32
    if known[index] > 0
      if gains[index] < target
        let lo = index
      else
        if hi > 31
          let hi = index
        end
      end
    end
    let index = index + 1
  end

  let code = -1
  let next_to = lo + 1
  if hi = next_to
    let searching = 0
  end
  if hi = 0
    let searching = 0
  end
  if lo = 31
    let searching = 0
  end
  if rounds >= 12
    let searching = 0
  end
  if searching > 0
    if lo < 0
      let code = floor(hi - (gains[hi] - target) / slope + 0.5)
      let limit = hi - 1
      if code > limit
        let code = limit
      end
      if code < 0
        let code = 0
      end
    else
      if hi > 31
        let code = floor(lo + (target - gains[lo]) / slope + 0.5)
        if code < next_to
          let code = next_to
        end
        if code > 31
          let code = 31
        end
      else
        let code = floor(lo + (target - gains[lo]) / (gains[hi] - gains[lo]) * (hi - lo) + 0.5)
        let limit = hi - 1
        if code < next_to
          let code = next_to
        end
        if code > limit
          let code = limit
        end
      end
    end
  end
end

* nearest to -3.01 dB, the lower code on a tie; no code unless bracketed
let best_code = -1
let next_to = lo + 1
if hi = 0
  let best_code = 0
else
  if lo = 31
    let best_code = 31
  else
    if hi = next_to
      let below = abs(gains[lo] - target)
      let above = abs(gains[hi] - target)
      if below <= above
        let best_code = lo
      else
        let best_code = hi
      end
    end
  end
end
if best_code < 0
  echo "Error: the trim search found no bracket in $&rounds codes"
  quit 1
end
let trim_gain = gains[best_code]
echo "trim_code = $&best_code"
echo "trim_gain_db = $&trim_gain"

* the corner's own temperature and supply come back with the reset, and the pins follow the bits
let bit = best_code
let b0 = bit % 2
let bit = floor(bit / 2)
let b1 = bit % 2
let bit = floor(bit / 2)
let b2 = bit % 2
let bit = floor(bit / 2)
let b3 = bit % 2
let bit = floor(bit / 2)
let b4 = bit % 2
alterparam trim_b0 = $&b0
alterparam trim_b1 = $&b1
alterparam trim_b2 = $&b2
alterparam trim_b3 = $&b3
alterparam trim_b4 = $&b4
alterparam nodeset_trim = 0
alterparam nodeset_temp = $run_temp
reset
.endc
