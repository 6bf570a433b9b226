* trim as the production procedure does: the code whose ITEST lies nearest 10 uA at 1.8 V and 27 C
* the codes are monotonic, so a bisection finds the two codes around 10 uA in four runs

.control
let code_low = 0
let code_high = 15
let current_low = 0
let current_high = 0
let wanted = 0
alterparam search = 1
while code_high - code_low gt 1
  let code = floor((code_low + code_high) / 2)
  alterparam trim_code = $&code
  reset
  option temp=27
  tran 5n 1u 0 20n
  meas tran iref avg i(vtester) from=0.9u to=1u
  if iref lt 10u
    let code_low = code
    let current_low = iref
  else
    let code_high = code
    let current_high = iref
  end
end

* the end codes are read only if the bisection ran onto them
if current_low eq 0
  alterparam trim_code = $&code_low
  reset
  option temp=27
  tran 5n 1u 0 20n
  meas tran iref avg i(vtester) from=0.9u to=1u
  let current_low = iref
end
if current_high eq 0
  alterparam trim_code = $&code_high
  reset
  option temp=27
  tran 5n 1u 0 20n
  meas tran iref avg i(vtester) from=0.9u to=1u
  let current_high = iref
end
if 10u - current_low le current_high - 10u
  let wanted = code_low
  let trimmed = current_low * 1e6
else
  let wanted = code_high
  let trimmed = current_high * 1e6
end
echo "trim_code = $&wanted"
echo "trimmed_ua = $&trimmed"

alterparam search = 0
alterparam trim_code = $&wanted
reset
.endc
