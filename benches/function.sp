* function: gain of a 0.8 Vpp differential 2 kHz tone through the trimmed filter

.param amp=0.2 freq=2k
.include fixture.inc
xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0 lpf
vdd vdd 0 {vdd}

.include trim.inc
.include levels.inc
.include tone.inc

.end
