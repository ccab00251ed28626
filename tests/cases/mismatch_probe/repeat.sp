* mismatch across alterparam and reset
.param rspare=1k

xprobe top drain gate 0 mismatch_probe
vtop top 0 dc 0 ac 1
vgate gate 0 0.6
vdrain drain 0 0.9

rspare spare 0 {rspare}
vspare spare 0 0.1

.control
set numdgt=10
let cap = vector(4)
let current = vector(4)
let pass = 0
while pass < 4

  * passes 2 and 3 change the spare resistor first, pass 4 only resets
  if pass = 1
    alterparam rspare=2k
  end
  if pass = 2
    alterparam rspare=3k
  end
  if pass > 0
    reset
  end

  ac lin 1 1meg 1meg
  let const.cap[const.pass] = -imag(i(vtop)) / (2 * pi * 1e6) * 1e15
  op
  let const.current[const.pass] = -i(vdrain) * 1e9
  setplot const
  let pass = pass + 1
end

let cap_changes = 0
let current_changes = 0
let pass = 1
while pass < 4
  if abs(cap[pass] - cap[0]) > 1e-9 * abs(cap[0])
    let cap_changes = cap_changes + 1
  end
  if abs(current[pass] - current[0]) > 1e-9 * abs(current[0])
    let current_changes = current_changes + 1
  end
  let pass = pass + 1
end

let cap1_ff = cap[0]
let cap2_ff = cap[1]
let cap3_ff = cap[2]
let cap4_ff = cap[3]
let current1_na = current[0]
let current2_na = current[1]
let current3_na = current[2]
let current4_na = current[3]
print cap1_ff
print cap2_ff
print cap3_ff
print cap4_ff
print current1_na
print current2_na
print current3_na
print current4_na
print cap_changes
print current_changes
.endc
.end
