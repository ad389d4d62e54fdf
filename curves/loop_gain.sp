* Regulator loop gain at FB

.include spice/jelvreg.spice

* rail and storage capacitor
vsupply SUPPLY 0 {vdd}
rsupply SUPPLY VRECT 0.5
lstorage VRECT STORAGETOP 0.5n
rstorage STORAGETOP STORAGEMID 0.1
cstorage STORAGEMID 0 100n

* enable
renable VRECT EN 1k

* bias and regulator core at code 0, loop broken at FB only
.include benches/regulator_setup.inc
vprobefb FBAMP FB dc 0 ac 0
iprobefb 0 FB dc 0 ac 0
vclosegate GATEPASS GATE 0

* power-good load on the bias
rpowergood VRECT IBPG 1meg
rbiasok BIASOK 0 100meg

* load
cload VOUT 0 1n
iload VOUT 0 0

.nodeset v(VOUT)=1.2 v(FB)=0.6 v(FBAMP)=0.6

.control
save VOUT GATE FB FBAMP BIASOK VRECT i(vibamp) i(vprobefb)
let degrees = 180/pi
set wr_singlescale
set wr_vecnames

foreach load 0 3m
  alter iload dc = $load
  if $load = 0
    set suffix = _0ma
    set datafile = loop_gain_0ma.txt
  else
    set suffix = _3ma
    set datafile = loop_gain_3ma.txt
  end

  * check that the bias runs and the output regulates
  op
  let biascurrent = i(vibamp)
  let biasgood = (biascurrent gt 0.5e-6) * (v(BIASOK) gt 0.5*v(VRECT))
  let outputgood = (v(VOUT) gt 1.1) * (v(VOUT) lt 1.3)
  echo "case load $load vout $&v(VOUT) gate $&v(GATE) ibamp $&biascurrent"
  if biasgood * outputgood = 0
    echo "case load $load not measured, bias or output not running"
    destroy all
    continue
  end

  * inject at FB, voltage then current
  alter vprobefb acmag = 1
  alter iprobefb acmag = 0
  ac dec 20 1k 100meg
  let voltageratio = -v(FB)/v(FBAMP)
  set voltageplot = $curplot
  alter vprobefb acmag = 0
  alter iprobefb acmag = 1
  ac dec 20 1k 100meg
  alter iprobefb acmag = 0

  * combine both ratios into the loop gain (Tian)
  let receiver = -i(vprobefb)
  let currentratio = (1 - receiver)/receiver
  let tv = {$voltageplot}.voltageratio
  let loopgain = (tv*currentratio - 1)/(tv + currentratio + 2)
  let loopdb = db(loopgain)
  let loopphase = cph(loopgain)*degrees
  wrdata $datafile loopdb loopphase

  * read crossover and margin at the last crossover
  let crossover = -1
  let phaseatcrossover = -1000
  let highest = vecmax(loopdb)
  let lowest = vecmin(loopdb)
  if (highest > 0) & (lowest < 0)
    meas ac crossover when loopdb = 0 fall = last
  end
  if crossover > 0
    meas ac phaseatcrossover find loopphase at = crossover
  end
  if (crossover > 0) & (phaseatcrossover > -999)
    let margin = 180 + phaseatcrossover
    let crossoverkhz = crossover/1e3
    let dcgain = loopdb[0]
    echo "crossover_khz$suffix = $&crossoverkhz"
    echo "phase_margin_deg$suffix = $&margin"
    echo "gain_1khz_db$suffix = $&dcgain"
  else
    echo "case load $load has no crossover at FB"
  end

  destroy all
end
.endc
.end
