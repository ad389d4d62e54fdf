* Regulator load step

.include spice/jelvreg.spice

* KLU factors the extracted core's coupled matrix many times faster than the
* default solver.
.option klu

* rail and storage capacitor
vsupply SUPPLY 0 {vdd}
rsupply SUPPLY VRECT 0.5
lstorage VRECT STORAGETOP 0.5n
rstorage STORAGETOP STORAGEMID 0.1
cstorage STORAGEMID 0 100n

* coil at rest on the rectifier
lcoil AC1 COIL 1.2u
rcoil COIL AC2 5.1
ctune AC1 AC2 115p
xrect AC1 AC2 VRECT 0 rectifier

* enable
renable VRECT EN 1k

* bias and regulator core at the nominal code, loop closed
.include benches/regulator_setup.inc
vclosefb FBAMP FB 0
vclosegate GATEPASS GATE 0

* power-good
xpg VRECT VOUT VREF EN IBPG BIASOK PG 0 power_good
cpg PG 0 20f

* Start powered down (uic) with the storage capacitor charged to the supply, a
* state that the bench sets, because the operating point needs ngspice's
* transient fallback at ss_cold. VOUT overshoots from this start and returns
* through the ladder, which takes about 60 us at ff_hot. Then step the load 0 to
* 3 mA and back, first with 1 us edges and then with 100 ns edges, holding each
* level for 25 us.
.ic v(VRECT)={vdd} v(STORAGETOP)={vdd} v(STORAGEMID)={vdd}
cload VOUT 0 1n
iload VOUT 0 pwl(0 0 90u 0 91u 3m 115u 3m 116u 0 140u 0 140.1u 3m 165u 3m 165.1u 0 190u 0)

.control
save VOUT PG GATE VRECT BIASOK i(vibamp)
echo "loadstep: 0 to 3 mA and back, 1 us and 100 ns edges"
tran 10n 190u 0 10n uic
wrdata loadstep_waveforms.txt v(VOUT) v(PG)

* check the bias and the output before the first step
let biasflag = -1
let rail = -1
let bias = -1
let settled = -1
meas tran biasflag find v(BIASOK) at = 89u
meas tran rail find v(VRECT) at = 89u
meas tran bias find i(vibamp) at = 89u
meas tran settled avg v(VOUT) from = 88u to = 90u
echo "loadstep: output $&settled V, rail $&rail V, bias $&bias A before the steps"
let running = (biasflag gt 0.5*rail) & (bias gt 0.5e-6) & (settled gt 1.15) & (settled lt 1.25)
if running = 0
  echo "loadstep: not measured, bias or output not running"
end

* extremes over the steps with 1 us edges
let lowest = -1
let highest = -1
let pglowest = -1
if running
  meas tran lowest min v(VOUT) from = 90u to = 140u
  meas tran highest max v(VOUT) from = 90u to = 140u
  meas tran pglowest min v(PG) from = 90u to = 140u
end
if running & (lowest > 0) & (highest > 0) & (pglowest > -0.5)
  echo "vout_min_v = $&lowest"
  echo "vout_max_v = $&highest"
  echo "pg_min_v = $&pglowest"
end

* extremes over the steps with 100 ns edges, for the datasheet
let lowestfast = -1
let highestfast = -1
let pglowestfast = -1
if running
  meas tran lowestfast min v(VOUT) from = 140u to = 190u
  meas tran highestfast max v(VOUT) from = 140u to = 190u
  meas tran pglowestfast min v(PG) from = 140u to = 190u
end
if running & (lowestfast > 0) & (highestfast > 0) & (pglowestfast > -0.5)
  echo "vout_min_fast_v = $&lowestfast"
  echo "vout_max_fast_v = $&highestfast"
  echo "pg_min_fast_v = $&pglowestfast"
end
.endc
.end
