* drift: corner at the corner's temperature and supply, with the code trimmed at 27 C and 3.3 V held

.param amp=0 freq=2k
.include fixture.inc
xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0 lpf
vdd vdd 0 {vdd}

.include trim.inc
.include corner.inc

.include levels.inc
.include dac_trim.inc

.end
