* Offset with the trimmed code over temperature and supply
.control
let trim_code = $trim_code
print trim_code

* Sweep the supply at each temperature
foreach temperature -40 27 85
  option temp=$temperature
  dc vdd 1.62 1.98 0.18
  let supplies = v(vdd)
  let offsets = v(out)-v(in)
  let index = 0
  repeat 3
    let supply_now = supplies[index]
    let offset_now = offsets[index]
    echo "trim_condition $temperature $&supply_now $&offset_now"
    let index = index+1
  end
end
.endc
