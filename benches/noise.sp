* noise: input-referred noise of the trimmed filter, 10 Hz to 2 kHz

.param amp=0 freq=2k
.include fixture.inc
xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0 lpf
vdd vdd 0 {vdd}

.include trim.inc

.control
* klu gives wrong noise, so the default solver stays
* one point per summary keeps each device's share for noise_split.py
noise v(outp, outn) vsigp dec 40 10 2k 1
setplot noise1
set wr_vecnames
wrdata noise_spectrum.txt inoise_spectrum
setplot noise2
print all > noise_sources.txt
let input_uvrms = inoise_total * 1e6
let output_uvrms = onoise_total * 1e6
echo "input_uvrms = $&input_uvrms"
echo "output_uvrms = $&output_uvrms"
.endc

.end
