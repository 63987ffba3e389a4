* model ota: open-loop gain of one ota in its integrator, loaded as in the filter at the held code

xota gate inn outp outn vcm cms cms ibias iload vdd 0 @block@

* the ota's input noise source, in series with its gate
vnoise gate inp dc 0
vdd vdd 0 {vdd}
vcm vcm 0 @vcm@

* seeds from the filter
@nodesets@

* the bias tree's pull, and the tuning block's load pull at the held code
ibias ibias 0 1u
iload iload 0 @pull@

* summing nodes: their own conductance to the summing level, with the test signal on it
vsump sump 0 dc @summing@ ac 0.5
vsumn sumn 0 dc @summing@ ac 0.5 180
rnodep inp sump @node_resistance@ noisy=0
rnoden inn sumn @node_resistance@ noisy=0

* integrating capacitors and the dc feedback, whose current is taken off so the inputs rest at the summing level
xcp inp outn cap_cmim w=@side@u l=@side@u
xcn inn outp cap_cmim w=@side@u l=@side@u
rfbp outn inp @feedback_resistance@ noisy=0
rfbn outp inn @feedback_resistance@ noisy=0
ifbp inp 0 @feedback_current@
ifbn inn 0 @feedback_current@

* outputs: the cell each feeds, as a conductance to that cell's summing node, the cells' dc current and the next stage
vquiet quiet 0 @far@
rloadp outp quiet @load_resistance@ noisy=0
rloadn outn quiet @load_resistance@ noisy=0
iloadp outp 0 @load_current@
iloadn outn 0 @load_current@
cloadp outp 0 @load_capacitance@
cloadn outn 0 @load_capacitance@

.control
op
let input_cm = (v(inp) + v(inn)) / 2
let output_cm = (v(outp) + v(outn)) / 2
echo "input_cm = $&input_cm"
echo "output_cm = $&output_cm"
ac dec 10 1 100meg
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_re = real(gain)
let gain_im = imag(gain)
set wr_singlescale
set wr_vecnames
wrdata gain.txt gain_re gain_im

* its input-referred noise, with every resistor of the bench noiseless
alter @vnoise[acmag] = 1
noise v(outp, outn) vnoise dec 5 10 2.6k
setplot noise1
let ota_noise = inoise_spectrum
wrdata noise.txt ota_noise
.endc

.end
