Bridge pMOS gate voltage at 3.25 V and 3 mA

.include spice/jelvreg.spice

.param rail = 3.25
.param precharge = {rail}
.param load = 1.083k
.param emf_start = 0.82
.include benches/carrier_hold.inc

.control
save v(AMPLITUDE) v(AC1) v(AC2) v(VRECT) v(xdut.pgate1) v(xdut.pgate2) v(xdut.vh)
let period = 1/13.56e6
let block = 20 * period
let duration = 60e-6
let step = period / 60
tran $&step $&duration 0 $&step

* find the first of three quiet 20-cycle blocks
let blocks = floor(duration / block)
let quiet = 0
let steady = 0
let previous = 0
let k = 1
while k <= blocks
  let checkpoint = k * block
  let railnow = -1
  meas tran railnow find v(VRECT) at=$&checkpoint > /dev/null
  if k > 1
    if abs(railnow - previous) < 1e-4
      let quiet = quiet + 1
    else
      let quiet = 0
    end
  end
  let previous = railnow
  if quiet >= 3
    let steady = checkpoint
    break
  end
  let k = k + 1
end

* combine the gate voltages of the bridge and dummy pMOS
let stress = abs(v(xdut.pgate1) - v(AC1))
foreach terminal AC2 VRECT xdut.vh
  let other = abs(v(xdut.pgate2) - v($terminal))
  let stress = (stress + other + abs(stress - other)) / 2
end
foreach terminal VRECT xdut.vh
  let other = abs(v(xdut.pgate1) - v($terminal))
  let stress = (stress + other + abs(stress - other)) / 2
end

* take the largest from the carrier start to 100 cycles after steady
let start = steady
let finish = steady + 100 * period
if steady = 0 or finish > duration
  echo "rail not steady in time, nothing measured"
else
  let amplitude_now = -1
  meas tran amplitude_now avg v(AMPLITUDE) from=$&start to=$&finish > /dev/null
  echo "steady from $&start s with an EMF amplitude of $&amplitude_now V"
  let largest = -1
  let railmean = -1
  meas tran largest max stress from=0 to=$&finish > /dev/null
  meas tran railmean avg v(VRECT) from=$&start to=$&finish > /dev/null
  if largest > 0 and railmean > 3.2
    echo "gate_stress_v = $&largest"
  end
end
.endc

.end
