Rectifier device voltages at 3.3 V and 3 mA

.include spice/jelvreg.spice

.param rail = 3.3
.param precharge = {rail}
.param load = 1.1k
.param emf_start = 0.82
.include benches/carrier_hold.inc

.control
save v(AMPLITUDE) v(AC1) v(AC2) v(VRECT) v(xdut.pgate1) v(xdut.pgate2) v(xdut.vh)
save v(xdut.vg) v(xdut.pump1) v(xdut.pump2) v(xdut.nfeed) v(xdut.feed) v(xdut.clamp) v(xdut.clampref) v(xdut.clampmid)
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

* name the rectifier's nodes for the device figures
let ac1 = v(AC1)
let ac2 = v(AC2)
let vrect = v(VRECT)
let vss = 0 * v(AC1)
let pgate1 = v(xdut.pgate1)
let pgate2 = v(xdut.pgate2)
let vh = v(xdut.vh)
let vg = v(xdut.vg)
let pump1 = v(xdut.pump1)
let pump2 = v(xdut.pump2)
let nfeed = v(xdut.nfeed)
let feed = v(xdut.feed)
let clamp = v(xdut.clamp)
let clampref = v(xdut.clampref)
let clampmid = v(xdut.clampmid)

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

  * every rectifier device's gate against its source, drain and bulk, from t = 0
  * One entry per MOS device of spice/rectifier.spice (bridge, replica, pump, clamp, dummy), in
  * its order, each with the nodes of its gate, drain, source and bulk; keep the lists in step
  * with the netlist. Its capacitors and resistors, the whole gate coupling among them, have no
  * gate and are left out.
  set devices = ( xmp1 xmp2 xmn1 xmn2 xmr xmk1 xmk2 xmf1 xmf2 xmfe xmc1 xmc2 xmcr xmcx xmd1 xmd2 )
  set gates = ( pgate1 pgate2 vg vg vg pgate1 pgate2 pump1 pump2 nfeed clamp clamp clampref feed pgate1 pgate2 )
  set drains = ( vrect vrect ac1 ac2 vg pump1 pump2 pump1 pump2 feed vss vss clampref clampmid vh vh )
  set sources = ( ac1 ac2 vss vss vss vrect vrect nfeed nfeed vrect pgate1 pgate2 vrect clamp ac1 ac2 )
  set bulks = ( vh vh vss vss vss vh vh vrect vrect vrect pgate1 pgate2 vrect vrect vh vh )
  let devicemax = -1
  set devicepair = none
  let k = 0
  foreach device $devices
    let k = k + 1
    set gate = $gates[$&k]
    set drain = $drains[$&k]
    set source = $sources[$&k]
    set bulk = $bulks[$&k]
    let across = abs($gate - $source)
    let value = -1
    meas tran value max across from=0 to=$&finish > /dev/null
    if value > devicemax
      let devicemax = value
      set devicepair = "$device gate-source"
    end
    let across = abs($gate - $drain)
    meas tran value max across from=0 to=$&finish > /dev/null
    if value > devicemax
      let devicemax = value
      set devicepair = "$device gate-drain"
    end
    let across = abs($gate - $bulk)
    meas tran value max across from=0 to=$&finish > /dev/null
    if value > devicemax
      let devicemax = value
      set devicepair = "$device gate-bulk"
    end
  end

  * the lowest n-type node in the substrate, from t = 0
  * The bridge nMOS drains AC1 and AC2 come first, then the other n+ node VG (XMR) and the n-wells
  * VH, VRECT, PGATE1 and PGATE2 (XMC1, XMC2). The pump's nodes are p+ in wells.
  set nnodes = ( ac1 ac2 vg vh vrect pgate1 pgate2 )
  let substratelow = 10
  let otherlow = 10
  set lownode = none
  set othernode = none
  let k = 0
  foreach node $nnodes
    let k = k + 1
    let value = 10
    meas tran value min $node from=0 to=$&finish > /dev/null
    if value < substratelow
      let substratelow = value
      set lownode = $node
    end
    if k > 2 and value < otherlow
      let otherlow = value
      set othernode = $node
    end
  end
  if devicemax > 0 and railmean > 3.2
    echo "device_stress_v = $&devicemax"
    echo "largest device voltage: $devicepair"
    echo "substrate_low_v = $&substratelow"
    echo "lowest n-type node: $lownode; lowest apart from the bridge nMOS drains: $othernode at $&otherlow V"
  end
end
.endc

.end
