* Trim DAC transfer, closed loop
.include ../spice/buffer.spice

* Tolerances for offsets read as differences of operating points
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

vdd vdd 0 {vdd}
vin src 0 0.9
rsource src in 10k

* Trim inputs decoded from one code level, sign and magnitude at supply levels
vcode code 0 0
btrim5 trim5 0 v=v(vdd)*(v(code) < 0 ? 1 : 0)
btrim4 trim4 0 v=v(vdd)*(floor((abs(v(code))+0.5)/16)-2*floor((abs(v(code))+0.5)/32))
btrim3 trim3 0 v=v(vdd)*(floor((abs(v(code))+0.5)/8)-2*floor((abs(v(code))+0.5)/16))
btrim2 trim2 0 v=v(vdd)*(floor((abs(v(code))+0.5)/4)-2*floor((abs(v(code))+0.5)/8))
btrim1 trim1 0 v=v(vdd)*(floor((abs(v(code))+0.5)/2)-2*floor((abs(v(code))+0.5)/4))
btrim0 trim0 0 v=v(vdd)*(floor(abs(v(code))+0.5)-2*floor((abs(v(code))+0.5)/2))
xbuffer vdd 0 in out trim5 trim4 trim3 trim2 trim1 trim0 0 decision buffer
cload out 0 100p

* Walk every code from -31 to +31
* A sweep starts each code from the last one's solution. Separate operating points each needed
* dynamic gmin stepping, about 1000 iterations, on the extracted DAC.
.control
dc vcode -31 31 1
let codes = v(code)
let offsets = v(out)-v(in)
let index = 0
repeat 63
  let code_now = codes[index]
  let offset_now = offsets[index]
  echo "trim_code $&code_now $&offset_now"
  let index = index+1
end
.endc
