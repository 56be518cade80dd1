* Offset with the trimmed code over temperature and supply
* The search left the code in trim5_level to trim0_level. The supply is the parameter vdd, with
* nodeset_vdd for the nodeset of the nets below it, and each reset also undoes every alter. The
* conditions are operating points rather than one dc sweep: in the kit's HSPICE-compatible mode each
* point of a sweep starts from the nodeset alone, and a sweep of temp fell back to gmin stepping at
* every point (design notes, operating-point benches in one run).
.control
let trim_code = $trim_code
print trim_code

foreach supply 1.62 1.8 1.98
  alterparam vdd = $supply
  alterparam nodeset_vdd = $supply
  reset
  alter vtrim5 dc = $trim5_level
  alter vtrim4 dc = $trim4_level
  alter vtrim3 dc = $trim3_level
  alter vtrim2 dc = $trim2_level
  alter vtrim1 dc = $trim1_level
  alter vtrim0 dc = $trim0_level
  foreach temperature -40 27 85
    option temp = $temperature
    op
    let offset_now = v(out)-v(in)
    echo "trim_condition $temperature $supply $&offset_now"
  end
end
.endc
