jelvreg quiescent current, EN high, carrier off

* enable high
ren VRECT EN 10k

* the regulator must be running
.csparam output_required = 1

.include benches/standby.inc
.end
