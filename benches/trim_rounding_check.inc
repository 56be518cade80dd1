* Rounding check after the trim rule
* Counts a code other than $expected, and more than half a step left with the code applied. The
* count is kept in a shell variable because every op starts a new plot.
.control
op
let residual = abs(1000*(v(out)-v(in))/$step_mv)
let count = $rounding_count + ($trim_code ne $expected) + (residual gt 0.5)
set rounding_count = "$&count"
set codes_found = "$codes_found $trim_code"
set steps_left = "$steps_left $&residual"
.endc
