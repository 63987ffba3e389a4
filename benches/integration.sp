* integration: input impedance, alias rejection, sensitivity to iref and settling after a code step, at the held code

.param amp=0 freq=2k
.include fixture.inc
xdut inp inn outp outn vcm iref pin0 trim1 trim2 trim3 trim4 vdd 0 lpf
vdd vdd 0 {vdd}

* bit 0 flips 0.5 ms into the transient; step_level is set once the held code is known
.param step_level=0
vstep pin0 trim0 pwl(0 0 0.5m 0 0.501m {step_level})
.include trim.inc

.control
* input impedance between the pins, and the response up to 1 MHz
ac dec 100 10 1meg
let response = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))
let impedance = mag((v(inp) - v(inn)) / (-i(vsigp) + i(vsign))) * 2 / 1000
meas ac zin_100hz_kohm find impedance at=100
meas ac zin_2khz_kohm find impedance at=2k
meas ac passband find response at=10
let relative = response - passband

* smallest attenuation of the band that an adc sampling at rate aliases onto 0 to 2 kHz
foreach rate 16 32 64 128 256 512
  let low = $rate * 1000 - 2000
  let high = $rate * 1000 + 2000
  meas ac worst max relative from=$&low to=$&high
  set name = alias_{$rate}khz_db
  echo "$name = $&worst"
end

* corner at 0.9, 1.1 and 1.0 uA of reference
alter iref dc = 0.9u
ac dec 400 10 20k
let response = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))
meas ac passband find response at=10
let edge = passband - 3.01
meas ac corner_hz when response=$&edge fall=1
set corner_low = "$&corner_hz"

alter iref dc = 1.1u
ac dec 400 10 20k
let response = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))
meas ac passband find response at=10
let edge = passband - 3.01
meas ac corner_hz when response=$&edge fall=1
set corner_high = "$&corner_hz"

alter iref dc = 1u
ac dec 400 10 20k
let response = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))
meas ac passband find response at=10
let edge = passband - 3.01
meas ac corner_hz when response=$&edge fall=1
set corner_held = "$&corner_hz"
let corner_khz = $corner_held / 1000
let iref_sensitivity = ($corner_high - $corner_low) / $corner_held / 0.2
echo "corner_khz = $&corner_khz"
echo "iref_pct_per_pct = $&iref_sensitivity"

* vg after bit 0 flips, settled within 2 percent of its step
op
let flip = v(vdd) - 2 * v(pin0)
alterparam step_level = $&flip
reset
save xdut.vg
tran 2u 1.5m
meas tran vg_before avg v(xdut.vg) from=0.4m to=0.5m
meas tran vg_after avg v(xdut.vg) from=1.4m to=1.5m
let vg_error = abs(v(xdut.vg) - vg_after) - 0.02 * abs(vg_after - vg_before)
meas tran vg_settled when vg_error=0 cross=last
let code_settle_us = (vg_settled - 0.501m) * 1e6
let vg_step_mv = (vg_after - vg_before) * 1000
echo "vg_step_mv = $&vg_step_mv"
echo "code_settle_us = $&code_settle_us"
.endc

.end
