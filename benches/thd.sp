* thd: 0.8 Vpp differential at 500 Hz through the trimmed filter

.param amp=0.2 freq=500
.include fixture.inc
xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0 lpf
vdd vdd 0 {vdd}
bdiff outdiff 0 v=v(outp)-v(outn)

.include trim.inc

.control
save outdiff
tran 2u 5m
.endc

.include harmonics.inc

.end
