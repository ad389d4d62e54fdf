jelvreg power-good trip points with the rail and output driven
.include spice/jelvreg.spice

* The full pg bench sets the nominal row. This short bench drives VOUT and the rail
* directly, as the regulator moves them, so the trip points can run on every mismatch
* sample. The rail falls at 30 mV/us, as at 3 mA on the storage capacitor. In the slow
* fall it then leads VOUT by 5 mV, as in the unloaded decay, and in the fast fall by
* 0.25 V, as in the decay at 3 mA.
.param top = {vdd}
.csparam top = {vdd}
.param slow_start = {55u + (top - 1.2) / 30e3}
.param fast_start = {slow_start + 85u + (top - 1.45) / 30e3}
vrail rail_source 0 pwl(0 {top} 55u {top} {slow_start} 1.2 {slow_start + 65u} 1.135
+ {slow_start + 70u} {top} {slow_start + 85u} {top} {fast_start} 1.45 {fast_start + 5u} 1.3)
rrail rail_source VRECT 1
vout vout_source 0 pwl(0 1.15 5u 1.15 50u 1.195 {slow_start} 1.195 {slow_start + 65u} 1.13
+ {slow_start + 70u} 1.15 {slow_start + 80u} 1.195 {fast_start} 1.195 {fast_start + 5u} 1.045)
rout vout_source VOUT 100
cout VOUT 0 1n

* enable tied to the rail, reference
ren EN VRECT 10k
vreference REFERENCE 0 {vref}
rreference REFERENCE VREF 1k

* bias and power-good as in the top level, with the core's share of IBAMP
xbias VRECT EN IBAMP IBPG BIASOK 0 bias
ramp VRECT IBAMP 1meg
xpg VRECT VOUT VREF EN IBPG BIASOK PG 0 power_good
cwireibamp IBAMP 0 30f
cwireibpg IBPG 0 40f
cwirebiasok BIASOK 0 40f
cwirevref VREF 0 60f
cpg PG 0 20f

.control
save VOUT VRECT PG BIASOK
let slowstart = 55u + (top - 1.2) / 30e3
let faststart = slowstart + 85u + (top - 1.45) / 30e3
let stop = faststart + 6u
tran 50n $&stop 0 0.2u

* check the bias, then take the three edges
let ok = 0
meas tran ok find v(BIASOK) at=4u
if ok > 0.5 * top
  let rise = 0
  let slowfall = 0
  let fastfall = 0
  meas tran rise when v(PG)=0.6 rise=1
  meas tran slowfall when v(PG)=0.6 fall=1
  meas tran fastfall when v(PG)=0.6 fall=2
  if (rise > 5u) & (rise < 55u)
    meas tran threshold find v(VOUT) at=rise
    echo "threshold_v = $&threshold"
    echo "rise_threshold_v = $&threshold"
  else
    echo "no rising edge on the slow ramp"
    echo "threshold_v = 0"
  end
  if (slowfall > slowstart) & (slowfall < slowstart + 65u)
    meas tran threshold find v(VOUT) at=slowfall
    echo "threshold_v = $&threshold"
    echo "fall_threshold_v = $&threshold"
  else
    echo "no falling edge in the slow fall"
    echo "threshold_v = 0"
  end
  if fastfall > faststart
    meas tran fall find v(VOUT) at=fastfall
    echo "decay_fall_3ma_v = $&fall"
  else
    echo "no falling edge in the fast fall"
    echo "decay_fall_3ma_v = 0"
  end
else
  echo "the bias is not running"
end
.endc
.end
