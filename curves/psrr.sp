* Regulator supply rejection

.include spice/jelvreg.spice

* rail with a small signal, and the storage capacitor
vsupply SUPPLY 0 dc {vdd} ac 1
rsupply SUPPLY VRECT 0.5
lstorage VRECT STORAGETOP 0.5n
rstorage STORAGETOP STORAGEMID 0.1
cstorage STORAGEMID 0 100n

* enable
renable VRECT EN 1k

* bias and regulator core at code 0, loop closed
.include benches/regulator_setup.inc
vclosefb FBAMP FB 0
vclosegate GATEPASS GATE 0

* power-good load on the bias
rpowergood VRECT IBPG 1meg
rbiasok BIASOK 0 100meg

* load
cload VOUT 0 1n
iload VOUT 0 0

.nodeset v(VOUT)=1.2 v(FB)=0.6

.control
save VOUT GATE FB BIASOK VRECT i(vibamp)
set wr_singlescale
set wr_vecnames

foreach load 0 3m
  alter iload dc = $load
  if $load = 0
    set suffix = _0ma
    set datafile = psrr_0ma.txt
  else
    set suffix = _3ma
    set datafile = psrr_3ma.txt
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

  * take the rejection against VRECT itself, so the storage network drops out
  ac dec 40 100 100meg
  let rejectiondb = -db(v(VOUT)/v(VRECT))
  wrdata $datafile rejectiondb

  * read the rejection at the datasheet frequencies
  let at100hz = -1000
  let at10khz = -1000
  let at1mhz = -1000
  let atcarrier = -1000
  meas ac at100hz find rejectiondb at = 100
  meas ac at10khz find rejectiondb at = 10k
  meas ac at1mhz find rejectiondb at = 1meg
  meas ac atcarrier find rejectiondb at = 13.56meg

  * read the last point directly, because find at the sweep's end falls just outside it
  let last = length(rejectiondb) - 1
  let at100mhz = rejectiondb[last]
  let lastfrequency = real(frequency[last])
  echo "case load $load last point at $&lastfrequency Hz"
  if (at100hz > -999) & (at10khz > -999) & (at1mhz > -999) & (atcarrier > -999) & (at100mhz > -999)
    echo "psrr_100hz_db$suffix = $&at100hz"
    echo "psrr_10khz_db$suffix = $&at10khz"
    echo "psrr_1mhz_db$suffix = $&at1mhz"
    echo "psrr_13m56hz_db$suffix = $&atcarrier"
    echo "psrr_100mhz_db$suffix = $&at100mhz"
  else
    echo "case load $load has no rejection at a datasheet frequency"
  end

  destroy all
end
.endc
.end
