jelvreg off-state current, EN low, carrier off

* enable low
ren EN 0 10k

* the regulator is off
.csparam output_required = 0

.include benches/standby.inc
.end
