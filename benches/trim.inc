* production trim at 27 C and 3.3 V, then back to the corner's own conditions
.control
* every operating point restarts from the code-16 nodeset, from which Newton fails at any
* other code, so skip straight to gmin stepping, which halves each analysis
option noopiter
op
let level = v(dietemp)
set corner_temp = "$&level"
let level = v(vdd)
set corner_vdd = "$&level"
option temp=27
alter vdd 3.3

* bisection needs a gain that rises with code, which the trim bench checks over all 32 codes
* every analysis makes a new current plot, so the search keeps its vectors in const
setplot const
let gains = vector(32) * 0
let known = vector(32) * 0
let lo = 0
let hi = 32
let searching = 1
while searching > 0
  let bisecting = 0
  if lo < hi
    let bisecting = 1
  end
  let code = -1
  if bisecting > 0
    let code = floor((lo + hi) / 2)
  else
    if lo > 0
      if known[lo - 1] = 0
        let code = lo - 1
      end
    end
    if code < 0
      if lo < 32
        if known[lo] = 0
          let code = lo
        end
      end
    end
  end
  if code < 0
    let searching = 0
  else
    let bit = code
    let level = 3.3 * (bit % 2)
    alter vtrim0 $&level
    let bit = floor(bit / 2)
    let level = 3.3 * (bit % 2)
    alter vtrim1 $&level
    let bit = floor(bit / 2)
    let level = 3.3 * (bit % 2)
    alter vtrim2 $&level
    let bit = floor(bit / 2)
    let level = 3.3 * (bit % 2)
    alter vtrim3 $&level
    let bit = floor(bit / 2)
    let level = 3.3 * (bit % 2)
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
    if bisecting > 0
      if gain >= -3.01
        let hi = code
      else
        let lo = code + 1
      end
    end
  end
end

* nearest to -3.01 dB, the lower code on a tie
if lo = 0
  let best_code = 0
else
  if lo = 32
    let best_code = 31
  else
    let below = abs(gains[lo - 1] + 3.01)
    let above = abs(gains[lo] + 3.01)
    if below <= above
      let best_code = lo - 1
    else
      let best_code = lo
    end
  end
end
let trim_gain = gains[best_code]
echo "trim_code = $&best_code"
echo "trim_gain_db = $&trim_gain"

option temp=$corner_temp
alter vdd $corner_vdd
let bit = best_code
let level = $corner_vdd * (bit % 2)
alter vtrim0 $&level
let bit = floor(bit / 2)
let level = $corner_vdd * (bit % 2)
alter vtrim1 $&level
let bit = floor(bit / 2)
let level = $corner_vdd * (bit % 2)
alter vtrim2 $&level
let bit = floor(bit / 2)
let level = $corner_vdd * (bit % 2)
alter vtrim3 $&level
let bit = floor(bit / 2)
let level = $corner_vdd * (bit % 2)
alter vtrim4 $&level
.endc
