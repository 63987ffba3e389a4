* psrr: output of the trimmed filter per volt of vdd ripple, inputs at vcm through the driver

.param amp=0 freq=2k
.include fixture.inc
xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0 lpf
vdd vdd 0 dc {vdd} ac 0

.include trim.inc

.control
* the ripple goes on vdd alone, and only after the trim search
alter @vsigp[acmag] = 0
alter @vsign[acmag] = 0
alter @vdd[acmag] = 1

* one single-point analysis at each frequency
* every analysis makes a new current plot, so the magnitudes are kept in const, and none
* is printed until all four have run
setplot const
compose psrr_hz values 100 2e3 1e5 1e6
let psrr_dm = vector(4) * 0 - 1
let psrr_cm = vector(4) * 0 - 1
let psrr_index = 0
while psrr_index lt 4
  let point = psrr_hz[psrr_index]
  ac lin 1 $&point $&point

  * a failed analysis leaves const as the current plot, where frequency is missing
  let reached = 0
  let reached = real(frequency)
  if abs(reached - point) gt 1e-6 * point
    echo "Error: no ac analysis at $&point Hz"
    quit 1
  end

  let dm = mag(v(outp) - v(outn))
  let cm = mag((v(outp) + v(outn)) / 2)
  set dm_text = "$&dm"
  set cm_text = "$&cm"
  destroy
  setplot const
  let psrr_dm[psrr_index] = $dm_text
  let psrr_cm[psrr_index] = $cm_text
  let psrr_index = psrr_index + 1
end

* an entry still at -1 was never stored
let stored = 0
let stored = vecmin(psrr_cm) gt 0
if stored = 0
  echo "Error: a common-mode output was not stored"
  quit 1
end
let stored = 0
let stored = vecmin(psrr_dm) gt 0
if stored = 0
  echo "Error: a differential output was not stored, or is zero"
  quit 1
end

* output per volt of vdd, so the more negative, the better the rejection
* the halves are matched and the run has no mismatch sample, so the differential figure
* comes only from the extracted core's parasitics and the schematics' own asymmetry
* with every block as a schematic it falls to the solver's floor near -200 dB, and on
* silicon device mismatch will set it
let psrr_dm_db = db(psrr_dm)
let psrr_cm_db = db(psrr_cm)
let psrr_index = 0
foreach name 100hz 2khz 100khz 1mhz
  let dm_db = psrr_dm_db[psrr_index]
  let cm_db = psrr_cm_db[psrr_index]
  set figure = psrr_dm_{$name}_db
  echo "$figure = $&dm_db"
  set figure = psrr_cm_{$name}_db
  echo "$figure = $&cm_db"
  let psrr_index = psrr_index + 1
end
.endc

.end
