jelvreg chain from the coil carrier to the core rail
.include spice/jelvreg.spice

.param fcarrier = 13.56meg

* The extracted core couples many nets through its wiring capacitance, and KLU
* factors that matrix about 40 times faster than the default solver. A relative
* tolerance of 1e-3 halves the run and moves the printed figures by at most
* 0.003 mV against 1e-4.
.option klu reltol=1e-3

* hold the rail at the corner supply, at most 3.25 V
* The coil peak is left free and printed, because bridgestress judges the bridge devices.
.param rail_target = {min(vdd, 3.25)}
.csparam rail_target = {min(vdd, 3.25)}
* Start the coil's EMF near its steady value for the rail target, about an
* eighth of the rail plus both bridge drops, so the rail hold settles early.
.param emf_start = {(rail_target + 0.44) / 7.96}

* coil and tuning
bemf emf AC2 v = v(amplitude) * sin(2 * pi * fcarrier * time)
rcoil emf coil_mid 5.1
lcoil coil_mid AC1 1.2u
ctune AC1 AC2 115p
rfloat1 AC1 0 1g
rfloat2 AC2 0 1g

* storage capacitor with ESR and ESL
cstore store 0 100n
resr store store_mid 0.1
lesl store_mid VRECT 0.5n

* reader power control on the rail
berror error 0 v = rail_target - v(VRECT)
bintegrate 0 integral i = 1e6 * v(error)
cintegrate integral 0 1
rintegrate integral 0 1g
bamplitude amplitude 0 v = max(v(integral) + 2 * v(error), 0)

* pins
ren VRECT EN 10k
vref vref_source 0 {vref}
rref vref_source VREF 1k
rtrim4 T4 0 1k
rtrim3 T3 0 1k
rtrim2 T2 0 1k
rtrim1 T1 0 1k
rtrim0 T0 0 1k

xdut AC1 AC2 VRECT VOUT VREF EN T4 T3 T2 T1 T0 PG 0 jelvreg
rload VOUT 0 1.2k
cload VOUT 0 1n

.ic v(store)={rail_target} v(VRECT)={rail_target} v(integral)={emf_start}
* Start Newton near regulation at 1 mA, because from VOUT and GATE at zero the
* operating point at ss_cold fails gmin and source stepping and its transient
* fallback leaves the rail at 4 V with the carrier stopped.
.nodeset v(VOUT)=1.2 v(xdut.GATE)={rail_target-0.9}

.control
save v(VOUT) v(VRECT) v(PG) v(amplitude) v(AC1) v(AC2)
tran 1n 20u 0 1n

* keep the main waveforms for the datasheet plot
wrdata chain_waveforms.txt v(VRECT) v(VOUT) v(PG) v(AC1)-v(AC2)

let period = 1 / 13.56e6
let window_start = 20u - 136 * period
meas tran vout_avg avg v(VOUT) from=$&window_start to=20u
meas tran rail_avg avg v(VRECT) from=$&window_start to=20u
let ripple_start = 20u - 5 * period
meas tran vout_max max v(VOUT) from=$&ripple_start to=20u
meas tran vout_min min v(VOUT) from=$&ripple_start to=20u
let coil = abs(v(AC1) - v(AC2))
meas tran coil_peak max coil from=$&window_start to=20u
meas tran emf_avg avg v(amplitude) from=$&window_start to=20u
echo "rail_v = $&rail_avg"
echo "emf_v = $&emf_avg"
echo "coil_peak_v = $&coil_peak"
echo "vout_v = $&vout_avg"
let rail_held = abs(rail_avg - rail_target) lt 0.05
if rail_held
  let error_mv = abs(vout_avg - 1.2) * 1000
  let ripple_mvpp = (vout_max - vout_min) * 1000
  echo "vout_error_mv = $&error_mv"
  echo "ripple_mvpp = $&ripple_mvpp"
else
  echo "rail not held at its target, no figure"
end
.endc
.end
