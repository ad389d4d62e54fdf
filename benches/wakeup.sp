* Regulator wake-up from enable

.include spice/jelvreg.spice

* KLU factors the extracted core's coupled matrix many times faster than the
* default solver. Its operating point is the disabled macro on the charged
* storage capacitor.
.option klu

* The storage capacitor starts at 2.4 V at every corner and has no source, as
* the wake-up row sets, so the rail sags about 30 mV/us under the 3 mA load.
lstorage VRECT STORAGETOP 0.5n
rstorage STORAGETOP STORAGEMID 0.1
cstorage STORAGEMID 0 100n
.ic v(STORAGEMID)=2.4 v(STORAGETOP)=2.4 v(VRECT)=2.4

* enable edge at 1 us, 20 ns rise, following the rail
benable ENABLESOURCE 0 v = v(VRECT)*min(max((time - 1u)/20n, 0), 1)
renable ENABLESOURCE EN 10k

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

* Replicas of the degeneration resistor and of Cc give their values at this
* corner. The tail current is the sum of the currents in both degeneration
* resistors, read from the voltages across them.
ireplicaresistor 0 REPLICARESISTOR 1u
xreplicaresistor REPLICARESISTOR 0 0 rppd w=2u l=620u b=0
vreplicacap REPLICACAP 0 pwl(0 0 1u 0 21u 2)
xreplicacap REPLICACAP 0 cap_cmim w=45u l=45u

.control
save VOUT VRECT BIASOK EN REPLICARESISTOR i(vreplicacap) xcore.xamp.tail xcore.xamp.sourcef xcore.xamp.sourcer
tran 5n 21u
wrdata wakeup_waveforms.txt v(VOUT) v(EN)

* final value and the 1% band
let final = -1
meas tran final find v(VOUT) at = 21u
let biasend = -1
let railend = -1
meas tran biasend find v(BIASOK) at = 21u
meas tran railend find v(VRECT) at = 21u
echo "final output $&final, rail $&railend"
let running = (final gt 1) & (biasend gt 0.5*railend)
if running = 0
  echo "wake-up not measured, output or bias missing"
end

* last exit from the band
let high = 1.01*final
let low = 0.99*final
let peak = 0
meas tran peak max v(VOUT) from = 1u to = 21u
let leavehigh = 0
let leavelow = 0
if running & (peak > high)
  meas tran leavehigh when v(VOUT) = high cross = last
end
if running
  meas tran leavelow when v(VOUT) = low cross = last
end
let leave = leavelow
if leavehigh > leave
  let leave = leavehigh
end
if running & (leave > 1u)
  let settle = (leave - 1u)*1e6
  echo "settle_us = $&settle"
end

* The slope is taken between 20% and 45% of the final value, where FB is still
* far enough below VREF for the whole tail to flow on one side.
let rampstart = -1
let rampend = -1
let startlevel = 0.2*final
let endlevel = 0.45*final
if running
  meas tran rampstart when v(VOUT) = startlevel rise = 1
  meas tran rampend when v(VOUT) = endlevel rise = 1
end
if running & (rampstart > 0) & (rampend > rampstart)
  let slope = 0.25*final/(rampend - rampstart)/1e6
  echo "ramp_slope_v_per_us = $&slope"

  * tail current and Cc at mid-ramp
  let midtime = 0.5*(rampstart + rampend)
  let resistorvoltage = -1
  meas tran resistorvoltage find v(REPLICARESISTOR) at = 1.5u
  let capcurrent = 0
  meas tran capcurrent find i(vreplicacap) at = 10u
  let dropfb = -1
  let dropref = -1
  let degenerationfb = v(xcore.xamp.tail) - v(xcore.xamp.sourcef)
  let degenerationref = v(xcore.xamp.tail) - v(xcore.xamp.sourcer)
  meas tran dropfb find degenerationfb at = midtime
  meas tran dropref find degenerationref at = midtime
  if (resistorvoltage > 0) & (capcurrent < 0) & (dropfb > -1) & (dropref > -1)
    let tailcurrent = (dropfb + dropref)/(resistorvoltage/1u)
    let compensation = -capcurrent/0.1e6
    let tailovercc = tailcurrent/compensation/1e6
    echo "tail current $&tailcurrent, Cc $&compensation"
    echo "tail_over_cc_v_per_us = $&tailovercc"
  end
end
.endc
.end
