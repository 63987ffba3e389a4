* fundamental of the output and the input, by correlation over whole periods
bos outsin 0 v=(v(outp)-v(outn))*sin(2*pi*freq*time)
boc outcos 0 v=(v(outp)-v(outn))*cos(2*pi*freq*time)
bis insin 0 v=(v(inp)-v(inn))*sin(2*pi*freq*time)
bic incos 0 v=(v(inp)-v(inn))*cos(2*pi*freq*time)

.control
save outsin outcos insin incos outp outn inp vcm i(vsigp)
tran 2u 3.5m
meas tran os integ v(outsin) from=2.5m to=3.5m
meas tran oc integ v(outcos) from=2.5m to=3.5m
meas tran is integ v(insin) from=2.5m to=3.5m
meas tran ic integ v(incos) from=2.5m to=3.5m
let gain_2khz_db = db(sqrt((os^2 + oc^2) / (is^2 + ic^2)))
echo "gain_2khz_db = $&gain_2khz_db"

* current that the driver sources into the positive input pin, mean and peak with the tone
let input_current = -i(vsigp) * 1e6
meas tran input_ua avg input_current from=2.5m to=3.5m
meas tran input_peak_ua max input_current from=2.5m to=3.5m
.endc
