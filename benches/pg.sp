jelvreg power-good thresholds on a slow ramp and a rail decay
.include spice/jelvreg.spice

* Keep the default solver. With the redrawn core's five extracted copies, KLU
* took steps near 60 ns through the slow ramps and ran past 20 minutes of CPU
* at every corner, while the default solver takes the 0.5 us maximum step.

* slow ramp case: the regulator follows its own reference, power_good sees a fixed one
.subckt ramp_case RAIL REF_RAMP VOUT PG BIASOK bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
ren EN RAIL 10k
rref_core REF_RAMP VREF_CORE 1k
vref_source VREF_SOURCE 0 {vref}
rref VREF_SOURCE VREF 1k

* tie each trim pin to VOUT or VSS through 1 kohm
rtrim4 TRIM4 VOUT {bit4 ? 1k : 1e12}
rtrim3 TRIM3 VOUT {bit3 ? 1k : 1e12}
rtrim2 TRIM2 VOUT {bit2 ? 1k : 1e12}
rtrim1 TRIM1 VOUT {bit1 ? 1k : 1e12}
rtrim0 TRIM0 VOUT {bit0 ? 1k : 1e12}
rtrimlow4 TRIM4 0 {bit4 ? 1e12 : 1k}
rtrimlow3 TRIM3 0 {bit3 ? 1e12 : 1k}
rtrimlow2 TRIM2 0 {bit2 ? 1e12 : 1k}
rtrimlow1 TRIM1 0 {bit1 ? 1e12 : 1k}
rtrimlow0 TRIM0 0 {bit0 ? 1e12 : 1k}

* blocks as in the top level
xbias RAIL EN IBAMP IBPG BIASOK 0 bias
xcore RAIL VOUT FB FB GATE GATE VREF_CORE EN IBAMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 0 regulator_core
xpg RAIL VOUT VREF EN IBPG BIASOK PG 0 power_good
cw_ibamp IBAMP 0 30f
cw_ibpg IBPG 0 40f
cw_biasok BIASOK 0 40f
cw_vref VREF 0 60f
cw_vref_core VREF_CORE 0 60f
cw_gate GATE 0 20f
cw_fb FB 0 10f
cload VOUT 0 1n
cpg PG 0 20f
.ends ramp_case

* rail decay case: whole macro, carrier stopped, rail left on the storage capacitor
.subckt decay_case RAIL RELEASE VOUT PG RLOAD=1e12
cstore RAIL STORE_ESR 100n
rstore_esr STORE_ESR STORE_ESL 0.1
lstore STORE_ESL 0 0.5n

* damp the ESL above 3 GHz, where ngspice otherwise stalls at PG's falling edge
rstore_damp STORE_ESL 0 10

* pre-charge the rail through 1 ohm, released only in the decay run
* The conductance follows RELEASE down its 0.1 us ramp, because a switch
* model's jump stalled the time step at the release.
vprecharge PRECHARGE 0 {vdd}
bprecharge PRECHARGE RAIL i = v(RELEASE) * (v(PRECHARGE) - v(RAIL))

* coil at rest, tied to VSS through 1 Gohm
lcoil AC1 COIL 1.2u
rcoil COIL AC2 5.1
ctune AC1 AC2 115p
rfloat1 AC1 0 1g
rfloat2 AC2 0 1g
ren EN RAIL 10k
vref_source VREF_SOURCE 0 {vref}
rref VREF_SOURCE VREF 1k
xtop AC1 AC2 RAIL VOUT VREF EN 0 0 0 0 0 PG 0 jelvreg
cload VOUT 0 1n
rload VOUT 0 {RLOAD}
cpg PG 0 20f
.ends decay_case

* rail held at the corner supply for the ramps
* The rail that the three ramp cases share carries the storage capacitor's
* 100 nF, because ngspice otherwise stalls on it at a PG edge.
vrail rail_source 0 {vdd}
rrail rail_source rail 1
crail rail 0 100n

* core reference ramps 0.55 V, 0.625 V, 0.55 V, so VOUT crosses the threshold twice at every code
vramp ref_ramp 0 pwl(0 0.55 20u 0.55 220u 0.625 420u 0.55)
xlowest rail ref_ramp vout_lowest pg_lowest ok_lowest ramp_case bit4=1
xnominal rail ref_ramp vout_nominal pg_nominal ok_nominal ramp_case
xhighest rail ref_ramp vout_highest pg_highest ok_highest ramp_case bit3=1 bit2=1 bit1=1 bit0=1

* decays without load and at 3 mA, both from the corner supply
vrelease release 0 pwl(0 1 1 1)
xunloaded rail_unloaded release vout_unloaded pg_unloaded decay_case
xloaded rail_loaded release vout_loaded pg_loaded decay_case RLOAD=400
.ic v(rail_unloaded)={vdd} v(rail_loaded)={vdd}
vsupply_probe supply_probe 0 {vdd}

.control
save vout_lowest vout_nominal vout_highest pg_lowest pg_nominal pg_highest ok_lowest ok_nominal ok_highest
save vout_unloaded pg_unloaded rail_unloaded vout_loaded pg_loaded rail_loaded
let supply = @vsupply_probe[dc]

* Both runs start powered down (uic), every node at 0 V and each source at its
* first value, with the storage capacitors of the decay cases charged to the
* supply, because the operating point needs ngspice's transient fallback at
* ss_cold. The cases start up within 20 us, before any edge is taken.
* The ramps take at most 0.25 us steps, because with 0.5 us the time step
* collapsed on the shared rail at a PG edge at ss_cold on the redrawn core.
echo "pg: slow ramps at codes -16, 0, +15"
tran 0.1u 440u 0 0.25u uic

* check the bias in each ramp case, then take every edge
foreach case lowest nominal highest
  let ok = 0
  meas tran ok find v(ok_$case) at=15u
  if ok > 0.5 * supply
    let time_rise = 0
    let time_fall = 0
    meas tran time_rise when v(pg_$case)=0.6 rise=1 from=20u
    meas tran time_fall when v(pg_$case)=0.6 fall=1 from=20u
    if time_rise > 0
      meas tran threshold find v(vout_$case) at=time_rise
      echo "threshold_v = $&threshold"
    else
      echo "pg: no rising edge in case $case"
      echo "threshold_v = 0"
    end
    if time_fall > 0
      meas tran threshold find v(vout_$case) at=time_fall
      echo "threshold_v = $&threshold"
    else
      echo "pg: no falling edge in case $case"
      echo "threshold_v = 0"
    end
  else
    echo "pg: the bias is not running in case $case"
    echo "threshold_v = 0"
  end
end

* hold the ramp cases still and release the pre-charged rails at 60 us
alter @vramp[pwl] = [ 0 0.55 1 0.55 ]
alter @vrelease[pwl] = [ 0 1 60u 1 60.1u 0 ]

* run until the unloaded rail is below 1 V, with a bound at 0.2 mV/us
let stop = (supply - 1.0) / 200 + 550e-6
echo "pg: rail decays, at most $&stop s"
stop when v(rail_unloaded) lt 1.0

* Tighten the truncation error test for the decays, because at the default
* the time step collapsed near PG's falling edges after 2 us steps.
option trtol=1
tran 0.1u $&stop 0 2u uic
if length(time) > 1
  let end = time[length(time) - 1]
  echo "pg: stopped at $&end s"
end

* falling edges during the decays
let time_unloaded = 0
let time_loaded = 0
meas tran time_unloaded when v(pg_unloaded)=0.6 fall=1 from=60u
meas tran time_loaded when v(pg_loaded)=0.6 fall=1 from=60u
* A missing edge prints a failing figure, so no case is dropped from the row.
if time_unloaded > 0
  meas tran threshold find v(vout_unloaded) at=time_unloaded
  echo "threshold_v = $&threshold"
else
  echo "pg: no falling edge in the unloaded decay"
  echo "threshold_v = 0"
end
if time_loaded > 0
  meas tran decay_fall find v(vout_loaded) at=time_loaded
  echo "decay_fall_3ma_v = $&decay_fall"
else
  echo "pg: no falling edge in the decay at 3 mA"
  echo "decay_fall_3ma_v = 0"
end
.endc
.end
