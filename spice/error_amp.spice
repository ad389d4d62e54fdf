* Error amplifier

.subckt error_amp VRECT EN VREF FB GATE CC VOUT IBAMP VSS

* enable inverter
XMENP ENB EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u ng=1 ; gate sees the rail
XMENN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 ; gate sees the rail

* shutdown switches
XMOFFP PBIAS EN VRECT VRECT sg13_hv_pmos w=2u l=0.5u ng=1 ; parks the pMOS mirrors at the rail
XMOFFG GATE EN VRECT VRECT sg13_hv_pmos w=4u l=0.5u ng=1 ; turns the pass device off
XMOFFN NBIAS ENB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 ; parks the folding sinks

* Park the step detector and both kick nodes at their resting levels, so that
* no kick is spent or owed when EN rises.
XMOFFSTEP STEPBIAS ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 ; parks the detector sinks
XMOFFDIP DIP EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u ng=1 ; switch
XMOFFRISE RISE EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u ng=1 ; switch
XMOFFDIPN DIPN ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 ; switch
XMOFFHIGH HIGH ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 ; switch
XMOFFNOTHIGH NOTHIGH EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u ng=1 ; switch
XMOFFDOWN DOWNKICK EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u ng=1 ; switch
XMOFFUP UPKICK ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 ; switch

* reference branch
XMREF PBIAS PBIAS VRECT VRECT sg13_hv_pmos w=20u l=1u ng=2 ; 1 uA at 50 nA/um, gm/ID 19
XRPCAS PBIAS IBAMP VSS rhigh w=1u l=224u b=0 ; 330 kohm puts PCAS 0.33 V below PBIAS

* sink and cascode bias branch
XMBIAS NCAS PBIAS VRECT VRECT sg13_hv_pmos w=20u l=1u ng=2 ; 1 uA copy of IBAMP
XRNCAS NCAS NBIAS VSS rhigh w=1u l=100u b=0 ; 150 kohm sets the sink drain headroom
XMNREF NBIAS NBIAS NREF VSS sg13_hv_nmos w=6u l=4u ng=1 ; 1 uA at 170 nA/um, one seventh of a sink
XRNREF NREF VSS VSS rppd w=1u l=770u b=0 ; 200 kohm, seven times the sink degeneration

* tail
XMTAIL TAIL PBIAS VRECT VRECT sg13_hv_pmos w=40u l=1u ng=4 ; 2 uA, same density as XMREF

* input pair with degeneration
XMINF FOLD FB SOURCEF TAIL sg13_hv_pmos w=96u l=2u ng=8 ; 1 uA at 10 nA/um, gm/ID 23, 190 um2 for offset
XMINR CC VREF SOURCER TAIL sg13_hv_pmos w=96u l=2u ng=8 ; matched to XMINF
XRDEGF TAIL SOURCEF VSS rppd w=2u l=620u b=0 ; 80 kohm brings gm1 down to about 6 uS
XRDEGR TAIL SOURCER VSS rppd w=2u l=620u b=0 ; matched to XRDEGF

* folding sinks with degeneration
XMSINKF FOLD NBIAS SINKF VSS sg13_hv_nmos w=40u l=4u ng=4 ; 7 uA, 160 um2 for matching
XMSINKR CC NBIAS SINKR VSS sg13_hv_nmos w=40u l=4u ng=4 ; matched to XMSINKF
XRSINKF SINKF VSS VSS rppd w=2u l=220u b=0 ; 28.5 kohm, 0.2 V, cuts sink mismatch by four
XRSINKR SINKR VSS VSS rppd w=2u l=220u b=0 ; matched to XRSINKF

* nMOS cascodes
XMCASF SHIELDF NCAS FOLD VSS sg13_hv_nmos w=160u l=1u ng=16 ; 6 uA at 38 nA/um, gm/ID 24
XMCASR SHIELDR NCAS CC VSS sg13_hv_nmos w=160u l=1u ng=16 ; gm near 140 uS sets the CC node pole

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
XRLOADF VRECT LOADSOURCEF VSS rppd w=2u l=77u b=0 ; 10 kohm, 60 mV, halves the mirror mismatch
XRLOADR VRECT LOADSOURCER VSS rppd w=2u l=77u b=0 ; matched to XRLOADF
XMLOADF LOADF MIRROR LOADSOURCEF VRECT sg13_hv_pmos w=240u l=2u ng=12 ; 6 uA at 25 nA/um, 480 um2 for matching
XMLOADR LOADR MIRROR LOADSOURCER VRECT sg13_hv_pmos w=240u l=2u ng=12 ; matched to XMLOADF
XMPCASF MIRROR IBAMP LOADF LOADF sg13_hv_pmos w=120u l=1u ng=12 ; own well, no body effect on the load headroom
XMPCASR GATE IBAMP LOADR LOADR sg13_hv_pmos w=120u l=1u ng=12 ; matched to XMPCASF

* The step detector compares the output with its own level of the last few
* microseconds, so neither the offset nor the trim code enters its trip points.
XMSTEPBIAS STEPBIAS PBIAS VRECT VRECT sg13_hv_pmos w=20u l=1u ng=2 ; 1 uA copy of IBAMP
XMSTEPDIODE STEPBIAS STEPBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1 ; sets the detector tail and the kick sinks
XMSTEPTAIL STEPTAIL STEPBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1 ; 1 uA
XRHOLD VOUT HOLD VSS rhigh w=0.5u l=735u b=0 ; 2 Mohm, carries no DC current
XCHOLD HOLD VSS cap_cmim w=36u l=36u ; 2 pF, holds the output level for about 4 us
XMSTEPOUT RISE VOUT STEPTAIL VSS sg13_hv_nmos w=20u l=2u ng=2 ; weak inversion, 40 um2 for matching
XMSTEPHOLD DIP HOLD STEPTAIL VSS sg13_hv_nmos w=20u l=2u ng=2 ; matched to XMSTEPOUT
XMRISELOAD RISE PBIAS VRECT VRECT sg13_hv_pmos w=13u l=1u ng=1 ; 0.65 uA, trips 22 mV above the held level
XMDIPLOAD DIP PBIAS VRECT VRECT sg13_hv_pmos w=12u l=1u ng=1 ; 0.6 uA, trips 14 mV below the held level

* output above its target
XMHIGHTAIL HIGHTAIL PBIAS VRECT VRECT sg13_hv_pmos w=20u l=1u ng=2 ; 1 uA copy of IBAMP
XMHIGHFB HIGHMIRROR FB HIGHTAIL HIGHTAIL sg13_hv_pmos w=20u l=2u ng=2 ; weak inversion, 40 um2 for matching
XMHIGHREF HIGH VREF HIGHTAIL HIGHTAIL sg13_hv_pmos w=20u l=2u ng=2 ; matched to XMHIGHFB
XMHIGHDIODE HIGHMIRROR HIGHMIRROR VSS VSS sg13_hv_nmos w=4u l=4u ng=1 ; mirror input
XMHIGHCOPY HIGH HIGHMIRROR VSS VSS sg13_hv_nmos w=4.8u l=4u ng=1 ; 1.2 times, HIGH rises with FB 6 mV above VREF
XMHIGHINVERT NOTHIGH HIGH VSS VSS sg13_hv_nmos w=2u l=1u ng=1 ; inverter
XMHIGHINVLOAD NOTHIGH PBIAS VRECT VRECT sg13_hv_pmos w=4u l=1u ng=1 ; 0.2 uA, only while the output is high

* Kick GATE down through a capacitor on a dip. The kick node then recharges
* over tens of microseconds, so each kick moves a bounded charge and cannot wind
* GATE up, and the slow return is absorbed by the loop.
XMDIPINVERT DIPN DIP VRECT VRECT sg13_hv_pmos w=2u l=0.5u ng=1 ; gate sees the rail
XMDIPINVSINK DIPN STEPBIAS VSS VSS sg13_hv_nmos w=1u l=4u ng=1 ; 0.25 uA
XMDOWNSINK DOWNSINK STEPBIAS VSS VSS sg13_hv_nmos w=6u l=4u ng=1 ; 1.5 uA sets the kick rate
XMDOWNENABLE DOWNENABLED NOTHIGH DOWNSINK VSS sg13_hv_nmos w=2u l=0.6u ng=1 ; no down kick while the output is high
XMDOWNSWITCH DOWNKICK DIPN DOWNENABLED VSS sg13_hv_nmos w=2u l=0.6u ng=1 ; gate sees the rail
XMDOWNRESET DOWNKICK PBIAS VRECT VRECT sg13_hv_pmos w=1u l=5u ng=1 ; about 10 nA, recharges the kick node in tens of us
XCDOWN DOWNKICK GATE cap_cmim w=14.1u l=14.1u ; 0.3 pF, a full kick moves about 0.7 pC at 2.4 V

* kick GATE up through a capacitor on a rise
XMUPSOURCE UPSOURCE PBIAS VRECT VRECT sg13_hv_pmos w=30u l=1u ng=3 ; 1.5 uA sets the kick rate
XMUPSWITCH UPKICK RISE UPSOURCE VRECT sg13_hv_pmos w=2u l=0.5u ng=1 ; gate sees the rail
XMUPRESET UPKICK STEPBIAS VSS VSS sg13_hv_nmos w=0.5u l=50u ng=1 ; about 10 nA, discharges the kick node in tens of us
XCUP UPKICK GATE cap_cmim w=14.1u l=14.1u ; 0.3 pF, matched to XCDOWN

.ends error_amp
