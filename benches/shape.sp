* shape: trimmed response from 10 Hz to 1 MHz against the ideal butterworth with the same -3.01 dB point

.param amp=0 freq=2k
.include fixture.inc
xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0 lpf
vdd vdd 0 {vdd}

.include trim.inc

.control
ac dec 100 10 1meg
let response = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))
meas ac passband find response at=10
let edge = passband - 3.01
meas ac corner_hz when response=$&edge fall=1
let relative = response - passband
let ideal = -10 * log10(1 + (frequency / corner_hz)^4)
let deviation = abs(relative - ideal)
let twice = 2 * corner_hz
* the stopband starts where the ideal response is 52 dB down
let stop_start = 20 * corner_hz
let excess = relative - ideal
meas ac deviation_db max deviation from=10 to=$&twice
meas ac peaking_db max relative from=10 to=$&twice
meas ac stopband_db max relative from=$&stop_start to=1meg
meas ac excess_db max excess from=$&stop_start to=1meg
let corner_khz = corner_hz / 1000
echo "corner_khz = $&corner_khz"
echo "deviation_db = $&deviation_db"
echo "peaking_db = $&peaking_db"
echo "stopband_db = $&stopband_db"
echo "stopband_excess_db = $&excess_db"
set wr_vecnames
set wr_singlescale
wrdata response.txt relative real(ideal)
.endc

.end
