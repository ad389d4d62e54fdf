* jelvreg power good
.subckt power_good VRECT VOUT VREF EN IBPG BIASOK PG VSS

* reference mirror
XMPR IBPG IBPG VRECT VRECT sg13_hv_pmos w=4u l=4u ng=1 ; gm/ID 9 at 0.5 uA, takes IBPG
XMPB NBIAS IBPG VRECT VRECT sg13_hv_pmos w=4u l=4u ng=1 ; 0.5 uA copy for the nMOS bias
XMNB NBIAS NBIAS VSS VSS sg13_hv_nmos w=40u l=4u ng=4 ; 12 nA/um, weak inversion so the tail saturates at a low drain voltage

* divider
XRTOP VOUT DIV VSS rhigh w=1u l=411.3u b=0 ; 580 kohm, divider near 1 uA
XRBOT DIV HYS VSS rhigh w=1u l=431.6u b=0 ; 612 kohm, PG rises near 1.179 V
XRHYS HYS VSS VSS rhigh w=1u l=0.7u b=0 ; 1 kohm, 2 mV of static hysteresis, the comparator's delay adds the rest
XMHYS HYS Y VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1 ; 0.4 kohm at a 1.8 V gate, shorts RHYS while PG is low

* comparator
XMIN XD DIV TAIL VSS sg13_hv_nmos w=240u l=0.6u ng=12 ; W/L 400 lifts TAIL to 40 mV at ss_cold, 144 um2 for a 3.3 mV sigma at VOUT
XMIR X VREF TAIL VSS sg13_hv_nmos w=240u l=0.6u ng=12 ; matched to MIN
XMTAIL TAIL NBIAS VSS VSS sg13_hv_nmos w=120u l=4u ng=12 ; 1.5 uA, three times MNB for speed at a 30 mV/us decay
XMLD XD XD VRECT VRECT sg13_hv_pmos w=8u l=2u ng=1 ; 16 um2 for matching, W/L 4 keeps XD up at a 1.17 V rail
XMLO X XD VRECT VRECT sg13_hv_pmos w=8u l=2u ng=1 ; matched to MLD

* second stage
XMX Y X VRECT VRECT sg13_hv_pmos w=4u l=1u ng=1 ; W/L of MLD, small to keep X light, its offset is divided by the first stage gain
XMOK Y BIASOK STACK1 VSS sg13_hv_nmos w=2u l=0.6u ng=1 ; switch, opens while BIASOK is low
XMEN STACK1 EN STACK2 VSS sg13_hv_nmos w=2u l=0.6u ng=1 ; switch, opens while EN is low
XMSINK STACK2 NBIAS VSS VSS sg13_hv_nmos w=20u l=4u ng=2 ; 0.25 uA, beats the weak pull twice at ff_hot, MX beats it 2.4 to 1 at ss_cold

* deassertion pulls
XMFE Y EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u ng=1 ; logic only, minimum length for the full rail
XMFO Y BIASOK VRECT VRECT sg13_hv_pmos w=1u l=0.5u ng=1 ; logic only, minimum length for the full rail
XMWD VRECT WEAK WEAK VRECT sg13_hv_pmos w=0.5u l=2u ng=1 ; diode drop that starves the weak pull at a low rail
XMWP Y VSS WEAK VRECT sg13_hv_pmos w=0.5u l=160u ng=1 ; weak pull, 20 nA at 2.4 V and half the sink at fast devices, 0 C and 3.3 V, wins once IBPG is gone

* estimated wire load of Y, which runs to MHYS beside the divider
* The load also softens the edge of the hysteresis loop, without which ngspice can stall on it.
cw_y Y VSS 50f

* output inverter on VOUT
XMOP PG Y VOUT VOUT sg13_hv_pmos w=0.5u l=2u ng=1 ; weak, to keep the crossover current drawn from VOUT small
XMON PG Y VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 ; weak, matched to MOP
.ends power_good
