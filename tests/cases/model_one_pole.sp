* Inverting stage of gain 50 with a pole at 10 kHz, and a 1 pF admittance
vin in 0 dc 0 ac 1
gstage 0 out in 0 -50m
rload out 0 1k
cload out 0 {1/(2*3.141592653589793*1e4*1k)}
vcap in_cap 0 dc 0 ac 1
ccap in_cap 0 1p

.control
ac dec 20 1 1e8
let gain = v(out)/v(in)
let admittance = -i(vcap)/v(in_cap)
wrdata model_one_pole.txt real(gain) imag(gain) real(admittance) imag(admittance)
.endc
.end
