* Trim search by the logic's rule, with the half-step cell on
* The deck names its sources vmode and vtrim5 to vtrim0, sets its logic level in trim_level, and in
* decision_test a test of its vectors that is true when the pin rose. The search leaves the code
* applied, with the loop closed, in trim_sign, trim_magnitude and trim_code, and its sources' levels
* in trim5_level to trim0_level.
.control
alter vmode dc = $trim_level
set trim_sign = 0
set trim_magnitude = 0

* Decide the sign at +0, then each magnitude bit from the top
foreach weight 0 16 8 4 2 1
  let trial = $trim_magnitude+$weight
  let sign_level = $trim_level*$trim_sign
  let level4 = $trim_level*(floor(trial/16) % 2)
  let level3 = $trim_level*(floor(trial/8) % 2)
  let level2 = $trim_level*(floor(trial/4) % 2)
  let level1 = $trim_level*(floor(trial/2) % 2)
  let level0 = $trim_level*(trial % 2)
  set trial_magnitude = "$&trial"
  alter vtrim5 dc = $&sign_level
  alter vtrim4 dc = $&level4
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  op
  let pin_high = $decision_test
  set decision_high = "$&pin_high"
  if $weight eq 0
    set trim_sign = $decision_high
  else
    if $decision_high eq $trim_sign
      set trim_magnitude = $trial_magnitude
    end
  end
end

* Apply the code found, since the sources still hold the last trial, and close the loop
let sign_level = $trim_level*$trim_sign
let level4 = $trim_level*(floor($trim_magnitude/16) % 2)
let level3 = $trim_level*(floor($trim_magnitude/8) % 2)
let level2 = $trim_level*(floor($trim_magnitude/4) % 2)
let level1 = $trim_level*(floor($trim_magnitude/2) % 2)
let level0 = $trim_level*($trim_magnitude % 2)
alter vtrim5 dc = $&sign_level
alter vtrim4 dc = $&level4
alter vtrim3 dc = $&level3
alter vtrim2 dc = $&level2
alter vtrim1 dc = $&level1
alter vtrim0 dc = $&level0
alter vmode dc = 0
let found = $trim_magnitude*(1-2*$trim_sign)
set trim_code = "$&found"
set trim5_level = "$&sign_level"
set trim4_level = "$&level4"
set trim3_level = "$&level3"
set trim2_level = "$&level2"
set trim1_level = "$&level1"
set trim0_level = "$&level0"
.endc
