* Settling time of each window
* The deck sets settle_band and, for each window, a name, a node, the node whose value at the
* window's end is the band's centre, the time the settling is counted from, and the time the
* band's centre is read. Settling before that start counts as zero.
.control
set index = 1
foreach name $settle_names
  set node = $settle_nodes[$index]
  set start = $settle_starts[$index]
  set target = $settle_targets[$index]
  set end = $settle_ends[$index]
  unlet settled band_exit
  meas tran settled find v($target) at=$end
  let band_error = abs(v($node)-settled)
  meas tran band_exit when band_error=$settle_band fall=last from=0 to=$end
  let $name = max(0, (band_exit-$start)*1e6)
  print $name
  let next = $index+1
  set index = "$&next"
end
.endc
