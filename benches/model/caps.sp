* model capacitors: the integrating capacitors as drawn, at the corner's cap_cmim end

xc1 c1 0 cap_cmim w=@c1_side@u l=@c1_side@u
xc2 c2 0 cap_cmim w=@c2_side@u l=@c2_side@u
vc1 c1 0 dc 0 ac 1
vc2 c2 0 dc 0 ac 1

.control
ac lin 1 1k 1k
let c1_pf = -imag(i(vc1)) / (2 * pi * 1k) * 1e12
let c2_pf = -imag(i(vc2)) / (2 * pi * 1k) * 1e12
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
.endc

.end
