jelvreg start-up from a rail ramp
.include spice/jelvreg.spice

* Keep the default solver. With the redrawn core, KLU took 939 s of CPU at
* ff_hot against about 4 minutes for the default solver, with the same figures.
* The operating point is the unpowered state at the start of both ramps.

.subckt ramp_case SUPPLY VOUT
* rail source and storage capacitor
rsource SUPPLY VRECT 1
cstore VRECT STORE_ESR 100n
rstore_esr STORE_ESR STORE_ESL 0.1
lstore STORE_ESL 0 0.5n

* enable tied to the rail
ren EN VRECT 10k

* bias and regulator core at the nominal code, loop closed
.include benches/regulator_setup.inc
vclosefb FBAMP FB 0
vclosegate GATEPASS GATE 0

* power-good as in the top level
xpg VRECT VOUT VREF EN IBPG BIASOK PG 0 power_good
cpg PG 0 20f

* unloaded output
cload VOUT 0 1n
.ends ramp_case

* fast and slow rail ramps side by side
vfast supply_fast 0 pwl(0 0 1u {vdd})
vslow supply_slow 0 pwl(0 0 1m {vdd})
xfast supply_fast vout_fast ramp_case
xslow supply_slow vout_slow ramp_case

.control
save vout_fast vout_slow v.xfast.vibamp#branch v.xslow.vibamp#branch
echo "startup: running 1 us and 1 ms rail ramps"
tran 0.1u 1.2m 0 1u

* take the bias current and output late, and the output peak over the whole run
let bias_fast = 0
let bias_slow = 0
let peak_fast = 0
let peak_slow = 0
let settled_fast = 0
let settled_slow = 0
meas tran bias_fast avg i(v.xfast.vibamp) from=100u to=120u
meas tran bias_slow avg i(v.xslow.vibamp) from=1.15m to=1.2m
meas tran peak_fast max v(vout_fast) from=0 to=1.2m
meas tran peak_slow max v(vout_slow) from=0 to=1.2m
meas tran settled_fast avg v(vout_fast) from=100u to=120u
meas tran settled_slow avg v(vout_slow) from=1.15m to=1.2m

* print only what was measured
if bias_fast > 0
  let bias_ua = bias_fast * 1e6
  echo "bias_ua = $&bias_ua"
end
if peak_fast > 0
  echo "vout_peak_v = $&peak_fast"
end
if settled_fast > 0
  let error_mv = abs(settled_fast - 1.2) * 1000
  echo "settle_error_mv = $&error_mv"
end
if bias_slow > 0
  let bias_ua = bias_slow * 1e6
  echo "bias_ua = $&bias_ua"
end
if peak_slow > 0
  echo "vout_peak_v = $&peak_slow"
end
if settled_slow > 0
  let error_mv = abs(settled_slow - 1.2) * 1000
  echo "settle_error_mv = $&error_mv"
end
.endc
.end
