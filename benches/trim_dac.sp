* Trim DAC transfer, closed loop
.include ../spice/buffer.spice

vdd vdd 0 {vdd}
vin src 0 0.9
rsource src in 10k

* Trim inputs
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xbuffer vdd 0 in out trim5 trim4 trim3 trim2 trim1 trim0 0 decision buffer
cload out 0 100p

.control
op
let supply_level = v(vdd)
set supply = "$&supply_level"

* Walk every code from -31 to +31, sign and magnitude
set code = -31
repeat 63
  let sign_level = $supply*($code lt 0)
  let level4 = $supply*(floor(abs($code)/16) % 2)
  let level3 = $supply*(floor(abs($code)/8) % 2)
  let level2 = $supply*(floor(abs($code)/4) % 2)
  let level1 = $supply*(floor(abs($code)/2) % 2)
  let level0 = $supply*(abs($code) % 2)
  alter vtrim5 dc = $&sign_level
  alter vtrim4 dc = $&level4
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  op
  let offset = v(out)-v(in)
  echo "trim_code $code $&offset"
  let next = $code+1
  set code = "$&next"
end
.endc
