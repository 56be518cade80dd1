* Offset with the trimmed code over temperature and supply
.control
let trim_code = $trim_code
print trim_code

foreach temperature -40 27 85
  option temp=$temperature
  foreach supply 1.62 1.8 1.98
    alter vdd dc = $supply
    op
    let offset = v(out)-v(in)
    echo "trim_condition $temperature $supply $&offset"
  end
end
.endc
