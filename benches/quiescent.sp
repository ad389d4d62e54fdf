jelvreg quiescent current, EN high, carrier off

* enable high
ren VRECT EN 10k

* the regulator must be running
.csparam output_required = 1

* KLU factors the extracted core's coupled matrix many times faster than the
* default solver. Its operating point is the unpowered state at the start of
* the rail ramp.
.option klu

.include benches/standby.inc
.end
