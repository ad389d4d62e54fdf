* standby bench body
.include spice/jelvreg.spice

* rail ramp and ammeter
vrail rail 0 pwl(0 0 10u {vdd})
vsense rail VRECT 0

* pins
vref vref_source 0 {vref}
rref vref_source VREF 1k
rtrim4 T4 0 1k
rtrim3 T3 0 1k
rtrim2 T2 0 1k
rtrim1 T1 0 1k
rtrim0 T0 0 1k

* coil at rest
lcoil AC1 coil_mid 1.2u
rcoil coil_mid AC2 5.1
ctune AC1 AC2 115p

xdut AC1 AC2 VRECT VOUT VREF EN T4 T3 T2 T1 T0 PG 0 jelvreg
cload VOUT 0 1n

* rectifier alone on its own rail
vrail_rect rail_rect 0 pwl(0 0 10u {vdd})
vsense_rect rail_rect VRECT_RECT 0
lcoil_rect ACR1 coil_mid_rect 1.2u
rcoil_rect coil_mid_rect ACR2 5.1
ctune_rect ACR1 ACR2 115p
xrect ACR1 ACR2 VRECT_RECT 0 rectifier

* bias and regulator core alone, the core on a rail of its own
vsense_core rail VRECT_CORE 0
xbias_core rail EN IBAMP_CORE IBPG_CORE BIASOK_CORE 0 bias
rpowergood_core rail IBPG_CORE 1meg
xcore VRECT_CORE VOUT_CORE FB_CORE FB_CORE GATE_CORE GATE_CORE VREF EN IBAMP_CORE T4 T3 T2 T1 T0 0 regulator_core
cload_core VOUT_CORE 0 1n

.control
save i(vsense) i(vsense_rect) i(vsense_core) v(VOUT) v(PG) v(VOUT_CORE)
tran 50n 200u
meas tran current avg i(vsense) from=150u to=200u
meas tran rect_current avg i(vsense_rect) from=150u to=200u
meas tran core_current avg i(vsense_core) from=150u to=200u
meas tran core_vout avg v(VOUT_CORE) from=150u to=200u
meas tran vout avg v(VOUT) from=150u to=200u
let current_ua = current * 1e6
let rect_ua = rect_current * 1e6
echo "vout_v = $&vout"
echo "rect_ua = $&rect_ua"

* A regulating macro must hold VOUT within 1% of 1.20 V for its current to count.
let regulating = abs(vout - 1.2) lt 0.012
if (output_required = 0) | regulating
  echo "current_ua = $&current_ua"
else
  echo "VOUT is not within 1% of 1.20 V, no current"
end

* The first-cut core drew 35.88 uA in the core rig at tt on the schematic, for
* its ladder and amplifier, so what it draws above that is the fast path's share.
if output_required
  let core_ua = core_current * 1e6
  let fast_path_ua = core_ua - 35.88
  if abs(core_vout - 1.2) lt 0.012
    echo "core_ua = $&core_ua"
    echo "fast_path_ua = $&fast_path_ua"
  else
    echo "core rig VOUT $&core_vout V is not within 1% of 1.20 V, no core current"
  end
end
.endc
