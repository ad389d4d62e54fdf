* bias and regulator core as in the top level

* reference
vreference REFERENCE 0 {vref}
rreference REFERENCE VREF 1k

* bias with an ammeter on IBAMP
xbias VRECT EN IBAMPBIAS IBPG BIASOK 0 bias
vibamp IBAMP IBAMPBIAS 0

* regulator core with FB and GATE open, for the deck to join or break
xcore VRECT VOUT FB FBAMP GATE GATEPASS VREF EN IBAMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 0 regulator_core

* wire loads as in the top level
cwireibamp IBAMP 0 30f
cwireibpg IBPG 0 40f
cwirebiasok BIASOK 0 40f
cwirevref VREF 0 60f
cwiregate GATE 0 20f
cwirefb FB 0 10f

* trim pins low through 1 kohm, the nominal code
rtrim4 TRIM4 0 1k
rtrim3 TRIM3 0 1k
rtrim2 TRIM2 0 1k
rtrim1 TRIM1 0 1k
rtrim0 TRIM0 0 1k
