* Regulator core

.include error_amp.spice
.include pass_device.spice
.include trim_ladder.spice

.subckt regulator_core VRECT VOUT FB FBAMP GATE GATEPASS VREF EN IBAMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS

* blocks
xamp VRECT EN VREF FBAMP GATE CC IBAMP VSS error_amp
xpass VRECT GATEPASS VOUT pass_device
xladder VOUT FB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS trim_ladder

* compensation, bottom plate on VOUT
* Cc is kept small so that the local loop from VOUT through Cc, the cascode and
* GATE stays damped at 3 mA, where the pass gm is 30 times its ladder-only value.
XCC CC VOUT cap_cmim w=45u l=45u ; 3 pF, crossover near 150 kHz with gm1 of 6 uS

.ends regulator_core
