* Offset after trim over temperature and supply
.include ../spice/buffer.spice

vdd vdd 0 {vdd}
vin src 0 0.9
rsource src in 10k

* Trim inputs
vmode trim_mode 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xbuffer vdd 0 in out trim5 trim4 trim3 trim2 trim1 trim0 trim_mode decision buffer
cload out 0 100p

.control
* Trim condition: 27 C, 1.8 V, 0.9 V input
option temp=27
alter vdd dc = 1.8
op
let offset_pretrim_mv = 1000*(v(out)-v(in))
print offset_pretrim_mv

set trim_level = 1.8
.endc
.include trim_rule.inc

.control
let trim_code = $trim_code
print trim_code
let bit4 = floor($trim_magnitude/16) % 2
let bit3 = floor($trim_magnitude/8) % 2
let bit2 = floor($trim_magnitude/4) % 2
let bit1 = floor($trim_magnitude/2) % 2
let bit0 = $trim_magnitude % 2
set bits = ( $trim_sign $&bit4 $&bit3 $&bit2 $&bit1 $&bit0 )

* Sweep temperature and supply
foreach temperature -40 27 85
  option temp=$temperature
  foreach supply 1.62 1.8 1.98
    alter vdd dc = $supply
    alter vtrim5 dc = $supply*$bits[1]
    alter vtrim4 dc = $supply*$bits[2]
    alter vtrim3 dc = $supply*$bits[3]
    alter vtrim2 dc = $supply*$bits[4]
    alter vtrim1 dc = $supply*$bits[5]
    alter vtrim0 dc = $supply*$bits[6]
    op
    let offset = v(out)-v(in)
    echo "trim_condition $temperature $supply $&offset"
  end
end
.endc
