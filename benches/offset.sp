* offset: differential output with both inputs at vcm, trimmed, one mismatch sample a run

.param amp=0 freq=2k
.include fixture.inc
xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0 lpf
vdd vdd 0 {vdd}

.include trim.inc

.control
op
let output_mv = (v(outp) - v(outn)) * 1000
let summing_mv = (v(xdut.s1p) - v(xdut.s1n)) * 1000
echo "output_mv = $&output_mv"
echo "summing_mv = $&summing_mv"
.endc

.end
