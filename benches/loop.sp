* Regulator loop margins

.include spice/jelvreg.spice

* rail and storage capacitor
vsupply SUPPLY 0 {vdd}
rsupply SUPPLY VRECT 0.5
lstorage VRECT STORAGETOP 0.5n
rstorage STORAGETOP STORAGEMID 0.1
cstorage STORAGEMID 0 100n

* enable
renable VRECT EN 1k

* bias and regulator core, with both loop breaks
.include benches/regulator_setup.inc
vprobefb FBAMP FB dc 0 ac 0
iprobefb 0 FB dc 0 ac 0
vprobegate GATEPASS GATE dc 0 ac 0
iprobegate 0 GATE dc 0 ac 0

* power-good load on the bias
rpowergood VRECT IBPG 1meg
rbiasok BIASOK 0 100meg

* trim pull-ups, open until a code sets them
rpullup4 VOUT TRIM4 1e12
rpullup3 VOUT TRIM3 1e12
rpullup2 VOUT TRIM2 1e12
rpullup1 VOUT TRIM1 1e12
rpullup0 VOUT TRIM0 1e12

* load
cload VOUT 0 1n
iload VOUT 0 0

* Start each operating point near regulation, which saves most of the Newton
* iterations through the ladder.
.nodeset v(VOUT)=1.2 v(FB)=0.6 v(FBAMP)=0.6

.control
save VOUT GATE GATEPASS FB FBAMP BIASOK VRECT i(vibamp) i(vprobefb) i(vprobegate)
let degrees = 180/pi

foreach code -16 0 15

  * set the trim pins for this code
  let bits = vector(5)*0
  if $code = -16
    let bits[4] = 1
  end
  if $code = 15
    let bits = vector(5)*0 + 1
    let bits[4] = 0
  end
  let bit = 0
  while bit < 5
    let pullup = 1e12 - (1e12 - 1e3)*bits[bit]
    let pulldown = 1e3 + (1e12 - 1e3)*bits[bit]
    alter rpullup$&bit = $&pullup
    alter rtrim$&bit = $&pulldown
    let bit = bit + 1
  end

  foreach load 0 10u 100u 1m 3m
    alter iload dc = $load

    * check that the bias runs and the output regulates
    op
    let biasgood = 0
    let outputgood = 0
    let biascurrent = i(vibamp)
    let biasgood = (biascurrent gt 0.5e-6) * (v(BIASOK) gt 0.5*v(VRECT))
    let outputgood = (v(VOUT) gt 1.1) * (v(VOUT) lt 1.3)
    echo "case code $code load $load vout $&v(VOUT) gate $&v(GATE) ibamp $&biascurrent"
    * A case that cannot be measured prints a failing margin, so it is never dropped.
    if biasgood * outputgood = 0
      echo "case not measured, bias or output not running"
      echo "phase_margin_deg = 0"
      if $code = 0
        echo "gate_margin_deg = 0"
      end
      destroy all
      continue
    end

    * inject at FB, voltage then current
    alter vprobefb acmag = 1
    alter iprobefb acmag = 0
    ac dec 12 1k 100meg
    let voltageratio = -v(FB)/v(FBAMP)
    set voltageplot = $curplot
    alter vprobefb acmag = 0
    alter iprobefb acmag = 1
    ac dec 12 1k 100meg
    alter iprobefb acmag = 0

    * combine both ratios into the loop gain (Tian)
    let receiver = -i(vprobefb)
    let currentratio = (1 - receiver)/receiver
    let tv = {$voltageplot}.voltageratio
    let loopgain = (tv*currentratio - 1)/(tv + currentratio + 2)
    let loopdb = db(loopgain)
    let loopphase = cph(loopgain)*degrees

    * read the margin at the last crossover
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
      echo "phase_margin_deg = $&margin"
      echo "crossover_khz = $&crossoverkhz"
    else
      echo "no crossover found at FB"
      echo "phase_margin_deg = 0"
    end

    * The trim code hardly moves the local loop through Cc, so GATE is broken
    * at code 0 only.
    if $code = 0

      * inject at GATE, voltage then current
      alter vprobegate acmag = 1
      alter iprobegate acmag = 0
      ac dec 12 1k 100meg
      let voltageratio = -v(GATE)/v(GATEPASS)
      let gateadmittance = -i(vprobegate)/v(GATEPASS)
      let gatecap = imag(gateadmittance)/(2*pi*frequency)
      set voltageplot = $curplot
      alter vprobegate acmag = 0
      alter iprobegate acmag = 1
      ac dec 12 1k 100meg
      alter iprobegate acmag = 0

      * combine both ratios into the loop gain (Tian)
      let receiver = -i(vprobegate)
      let currentratio = (1 - receiver)/receiver
      let tv = {$voltageplot}.voltageratio
      let loopgain = (tv*currentratio - 1)/(tv + currentratio + 2)
      let loopdb = db(loopgain)
      let loopphase = cph(loopgain)*degrees
      let gatecapacitance = {$voltageplot}.gatecap

      * read the margin and the pass gate capacitance at 1 MHz
      let crossover = -1
      let phaseatcrossover = -1000
      let capacitance = -1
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
        echo "gate_margin_deg = $&margin"
      else
        echo "no crossover found at GATE"
        echo "gate_margin_deg = 0"
      end
      meas ac capacitance find gatecapacitance at = 1e6
      if capacitance > 0
        let capacitancepf = capacitance*1e12
        echo "gate_cap_pf = $&capacitancepf"
      end
    end

    * drop the plots of this case
    destroy all
  end
end
.endc
.end
