jelvreg off-state current, EN low, carrier off

* enable low
ren EN 0 10k

* the regulator is off
.csparam output_required = 0

* KLU factors the extracted core's coupled matrix many times faster than the
* default solver. Its operating point is the unpowered state at the start of
* the rail ramp.
.option klu

.include benches/standby.inc
.end
