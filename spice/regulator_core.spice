* Regulator core

.include error_amp.spice
.include pass_device.spice
.include trim_ladder.spice

.subckt regulator_core VRECT VOUT FB FBAMP GATE GATEPASS VREF EN IBAMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS

* blocks
xamp VRECT EN ENB VREF FBAMP GATE CC IBAMP NCAS PBIAS VSS error_amp
xpass VRECT GATEPASS VOUT pass_device
xladder VOUT FB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS trim_ladder

* compensation, bottom plate on VOUT
* Cc stays small so that the local loop from VOUT through Cc, the cascode and
* GATE stays damped at 3 mA, where the pass gm is 30 times its ladder-only value.
XCC CC VOUT cap_cmim w=51.6u l=51.6u ; 4 pF, crossover near 200 kHz with gm1 of 12 uS

* pass current assist
* A copy of the pass current is coupled into the cascode bias, so a change of
* load moves both cascodes at once. The GATE side answers at once and the
* mirror side only through the pMOS mirror, so GATE is pushed the way it is
* already going for the mirror's response time. No DC current reaches NCAS.
XMLIMIT COPYLIMIT PBIAS VRECT VRECT sg13_hv_pmos w=5u l=1u ng=1 ; caps the copy near a quarter of IBAMP
XMCOPY COPY GATEPASS COPYLIMIT VRECT sg13_hv_pmos w=0.5u l=2u ng=1 ; 1/3840 of the pass device, 0.26 uA at 1 mA
XRCOPY COPY VSS VSS rhigh w=1u l=736u b=0 ; 1 Mohm, 0.26 V at 1 mA
XCCOPY NCAS COPY cap_cmim w=26u l=26u ; 1 pF into NCAS, bottom plate on COPY

* Hold COPY at VSS while EN is low, because NCAS falls by about 1.2 V at shutdown
* and would otherwise drag COPY 0.6 V below VSS, past 3.3 V across XMCOPY.
XMCOPYOFF COPY ENB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 ; gate sees the rail

.ends regulator_core
