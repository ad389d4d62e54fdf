* Error amplifier

.subckt error_amp VRECT EN ENB VREF FB GATE CC IBAMP NCAS PBIAS VSS

* enable inverter
XMENP ENB EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u ng=1 ; gate sees the rail
XMENN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 ; gate sees the rail

* shutdown switches
XMOFFP PBIAS EN VRECT VRECT sg13_hv_pmos w=2u l=0.5u ng=1 ; parks the pMOS mirrors at the rail
XMOFFG GATE EN VRECT VRECT sg13_hv_pmos w=4u l=0.5u ng=1 ; turns the pass device off
XMOFFN NBIAS ENB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 ; parks the folding sinks

* reference branch
XMREF PBIAS PBIAS VRECT VRECT sg13_hv_pmos w=20u l=1u ng=2 ; 1 uA at 50 nA/um, gm/ID 19
XRPCAS PBIAS IBAMP VSS rhigh w=1u l=224u b=0 ; 330 kohm puts PCAS 0.33 V below PBIAS

* sink and cascode bias branch
XMBIAS NCAS PBIAS VRECT VRECT sg13_hv_pmos w=20u l=1u ng=2 ; 1 uA copy of IBAMP
XRNCAS NCAS NBIAS VSS rhigh w=1u l=100u b=0 ; 150 kohm sets the sink drain headroom
XMNREF NBIAS NBIAS NREF VSS sg13_hv_nmos w=6u l=4u ng=1 ; 1 uA at 170 nA/um, a thirteenth of a sink
XRNREF NREF VSS VSS rppd w=1u l=770u b=0 ; 200 kohm, thirteen times the sink degeneration

* tail
XMTAIL TAIL PBIAS VRECT VRECT sg13_hv_pmos w=80u l=1u ng=8 ; 4 uA, same density as XMREF, slews 4 pF at 1 V/us

* input pair with degeneration
XMINF FOLD FB SOURCEF TAIL sg13_hv_pmos w=96u l=2u ng=8 ; 2 uA at 21 nA/um, weak inversion, 190 um2 for offset
XMINR CC VREF SOURCER TAIL sg13_hv_pmos w=96u l=2u ng=8 ; matched to XMINF
XRDEGF TAIL SOURCEF VSS rppd w=2u l=310u b=0 ; 40 kohm sets gm1 near 12 uS, crossover near 200 kHz with 4 pF
XRDEGR TAIL SOURCER VSS rppd w=2u l=310u b=0 ; matched to XRDEGF

* folding sinks with degeneration
XMSINKF FOLD NBIAS SINKF VSS sg13_hv_nmos w=74u l=4u ng=8 ; 13 uA, keeps the CC pole above the GATE-break crossover
XMSINKR CC NBIAS SINKR VSS sg13_hv_nmos w=74u l=4u ng=8 ; matched to XMSINKF
XRSINKF SINKF VSS VSS rppd w=2u l=118.6u b=0 ; 15.4 kohm, 0.2 V, cuts sink mismatch by four
XRSINKR SINKR VSS VSS rppd w=2u l=118.6u b=0 ; matched to XRSINKF

* nMOS cascodes
XMCASF SHIELDF NCAS FOLD VSS sg13_hv_nmos w=160u l=1u ng=16 ; 11 uA at 69 nA/um, weak inversion
XMCASR SHIELDR NCAS CC VSS sg13_hv_nmos w=160u l=1u ng=16 ; gm near 250 uS sets the CC node pole

* Shield the cascodes from the rail, because above about 2 V of drain-source
* voltage their substrate current to VSS would bypass the cascode and cut the gain.
XMSHIELDF MIRROR NSHIELD SHIELDF VSS sg13_hv_nmos w=40u l=1u ng=4 ; takes the drain swing above NSHIELD
XMSHIELDR GATE NSHIELD SHIELDR VSS sg13_hv_nmos w=40u l=1u ng=4 ; matched to XMSHIELDF

* shield bias, three diodes
XMSHIELDBIAS NSHIELD PBIAS VRECT VRECT sg13_hv_pmos w=10u l=1u ng=1 ; 0.5 uA copy of IBAMP
XMSTACK3 NSHIELD NSHIELD STACK2 VSS sg13_hv_nmos w=2u l=2u ng=1 ; held at the rail up to about 2.4 V
XMSTACK2 STACK2 STACK2 STACK1 VSS sg13_hv_nmos w=2u l=2u ng=1 ; same as XMSTACK3
XMSTACK1 STACK1 STACK1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; same as XMSTACK3

* high-swing pMOS mirror with degeneration
XRLOADF VRECT LOADSOURCEF VSS rppd w=2u l=77u b=0 ; 10 kohm, 0.11 V, halves the mirror mismatch
XRLOADR VRECT LOADSOURCER VSS rppd w=2u l=77u b=0 ; matched to XRLOADF
XMLOADF LOADF MIRROR LOADSOURCEF VRECT sg13_hv_pmos w=240u l=2u ng=12 ; 11 uA at 46 nA/um, 480 um2 for matching
XMLOADR LOADR MIRROR LOADSOURCER VRECT sg13_hv_pmos w=240u l=2u ng=12 ; matched to XMLOADF
XMPCASF MIRROR IBAMP LOADF LOADF sg13_hv_pmos w=120u l=1u ng=12 ; own well, no body effect on the load headroom
XMPCASR GATE IBAMP LOADR LOADR sg13_hv_pmos w=120u l=1u ng=12 ; matched to XMPCASF

.ends error_amp
