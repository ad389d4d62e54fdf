* Regulator line and load regulation

.include spice/jelvreg.spice

* rail driven at VRECT directly, without the storage network
vsupply VRECT 0 {vdd}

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
save VOUT BIASOK VRECT i(vibamp)
set wr_singlescale
set wr_vecnames

* sweep the rail at each load
foreach load 0 1m 3m
  alter iload dc = $load
  if $load = 0
    set suffix = _0ma
    set datafile = line_0ma.txt
  end
  if $load = 1m
    set suffix = _1ma
    set datafile = line_1ma.txt
  end
  if $load = 3m
    set suffix = _3ma
    set datafile = line_3ma.txt
  end

  dc vsupply 1.8 3.3 0.05
  let rail = v(VRECT)
  let output = v(VOUT)
  let biascurrent = i(vibamp)
  let good = (biascurrent gt 0.5e-6) * (v(BIASOK) gt 0.5*rail) * (output gt 1.1) * (output lt 1.3)
  wrdata $datafile output biascurrent good
  let last = length(output) - 1
  let goodcount = mean(good)*length(good)
  let total = length(good)
  echo "case load $load, $&goodcount of $&total points regulating"
  let point = 0
  while point <= last
    if good[point] = 0
      let failedrail = rail[point]
      echo "case load $load not regulating at rail $&failedrail"
    end
    let point = point + 1
  end
  if (good[0] > 0) & (good[last] > 0)
    let regulation = 1e3*(output[last] - output[0])/(rail[last] - rail[0])
    echo "line_mv_per_v$suffix = $&regulation"
  else
    echo "case load $load line regulation not measured, an end point is not regulating"
  end
  destroy all
end

* sweep the load at each rail
foreach supply 1.8 2.4 3.3
  alter vsupply dc = $supply
  if $supply = 1.8
    set suffix = _1v8
    set datafile = load_1v8.txt
  end
  if $supply = 2.4
    set suffix = _2v4
    set datafile = load_2v4.txt
  end
  if $supply = 3.3
    set suffix = _3v3
    set datafile = load_3v3.txt
  end

  dc iload 0 3m 0.1m
  let current = "i-sweep"
  let rail = v(VRECT)
  let output = v(VOUT)
  let biascurrent = i(vibamp)
  let good = (biascurrent gt 0.5e-6) * (v(BIASOK) gt 0.5*rail) * (output gt 1.1) * (output lt 1.3)
  wrdata $datafile output biascurrent good
  let last = length(output) - 1
  let goodcount = mean(good)*length(good)
  let total = length(good)
  echo "case rail $supply, $&goodcount of $&total points regulating"
  let point = 0
  while point <= last
    if good[point] = 0
      let failedload = current[point]*1e3
      echo "case rail $supply not regulating at $&failedload mA"
    end
    let point = point + 1
  end
  if (good[0] > 0) & (good[last] > 0)
    let regulation = (output[last] - output[0])/(current[last] - current[0])
    echo "load_mv_per_ma$suffix = $&regulation"
  else
    echo "case rail $supply load regulation not measured, an end point is not regulating"
  end
  destroy all
end
.endc
.end
