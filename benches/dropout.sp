* Regulator dropout at 1.8 V

.include spice/jelvreg.spice

* The rail steps from 2.4 V to 1.8 V at every corner, as the dropout row sets,
* so this bench does not use {vdd}.
vsupply SUPPLY 0 pwl(0 2.4 30u 2.4 60u 1.8 100u 1.8)
rsupply SUPPLY VRECT 0.5
lstorage VRECT STORAGETOP 0.5n
rstorage STORAGETOP STORAGEMID 0.1
cstorage STORAGEMID 0 100n

* enable
renable VRECT EN 1k

* bias and regulator core at the nominal code, loop closed
.include benches/regulator_setup.inc
vclosefb FBAMP FB 0
vclosegate GATEPASS GATE 0

* power-good load on the bias
rpowergood VRECT IBPG 1meg
rbiasok BIASOK 0 100meg

* 3 mA load
rload VOUT 0 400
cload VOUT 0 1n

.control
save VOUT VRECT BIASOK GATE
tran 100n 100u

* average the output on each rail
let vouthigh = -1
let voutlow = -1
let raillow = -1
let biaslow = -1
meas tran vouthigh avg v(VOUT) from = 20u to = 30u
meas tran voutlow avg v(VOUT) from = 90u to = 100u
meas tran raillow avg v(VRECT) from = 90u to = 100u
meas tran biaslow min v(BIASOK) from = 20u to = 100u
echo "output at 2.4 V $&vouthigh, at 1.8 V $&voutlow, rail $&raillow"

* print only while the bias runs
if (vouthigh > 0) & (voutlow > 0) & (biaslow > 0.5*raillow)
  let droop = 100*abs(voutlow - vouthigh)/vouthigh
  echo "droop_pct = $&droop"
else
  echo "dropout not measured, output or bias missing"
end
.endc
.end
