* -3 dB corner at the held code, 3.01 dB below the 10 Hz gain
.control
ac dec 400 10 20k
let response = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))
meas ac passband find response at=10
let edge = passband - 3.01
meas ac corner_hz when response=$&edge fall=1
let corner_khz = corner_hz / 1000
echo "corner_khz = $&corner_khz"
.endc
