* jelvreg rectifier
.subckt rectifier AC1 AC2 VRECT VSS

* bridge pMOS
XMP1 VRECT PGATE1 AC1 VH sg13_hv_pmos w=500u l=0.5u ng=50 ; triode at 2.7 V drive, 13 ohm gives 0.09 V at the 7 mA peak
XMP2 VRECT PGATE2 AC2 VH sg13_hv_pmos w=500u l=0.5u ng=50 ; matched to XMP1

* bridge nMOS
XMN1 AC1 VG VSS VSS sg13_hv_nmos w=2000u l=0.6u ng=100 ; 3.4 uA/um at the 7 mA peak with 0.8 V on the gate, about 8 nA/um idle at VG
XMN2 AC2 VG VSS VSS sg13_hv_nmos w=2000u l=0.6u ng=100 ; matched to XMN1

* threshold replica
XMR VG VG VSS VSS sg13_hv_nmos w=200u l=0.6u ng=10 ; 0.6 uA at 3 nA/um, gm/ID 29, same 20 um fingers as the bridge nMOS
XCG VG VSS cap_cmim w=100u l=100u ; 15 pF, with the bridge gates about 26 pF, so an AC node's swing kicks VG by about 2% of it
XRD VG VGREST VSS rhigh w=0.5u l=500u ; 1.5 Mohm, returns VG to VGREST with a 40 us time constant once the carrier stops
XRF FEED VG VSS rhigh w=0.5u l=960u ; 2.9 Mohm, 0.9 uA from FEED at a 3.0 V rail

* carrier pump for FEED
* Each pump node rests at VRECT through XMK while the carrier is off, as its AC node does, so its
* capacitor holds nothing at a carrier start and the node only follows the AC swing down from
* there. XCD passes 0.79 of that swing, which keeps the node above about 0.2 V from the first
* cycle on. The pump's diffusions are p+ in wells at VRECT or VH, so none of them can inject into
* the substrate. XMF pulls NFEED down to about a threshold above the pump's low, and XMFE then
* switches FEED to VRECT.
XCP1 AC1 PUMP1 cap_cmim w=70u l=70u ; 7.4 pF, pulls NFEED down within two cycles of a carrier start
XCP2 AC2 PUMP2 cap_cmim w=70u l=70u ; matched to XCP1
XCD1 PUMP1 VRECT cap_cmim w=36u l=36u ; 1.9 pF, keeps PUMP1 above 0.2 V and the XMF1 gate within 3.1 V of its well
XCD2 PUMP2 VRECT cap_cmim w=36u l=36u ; matched to XCD1
XMK1 PUMP1 PGATE1 VRECT VH sg13_hv_pmos w=2u l=0.5u ng=1 ; on while AC2 is low and AC1 at its top, holds the pump top within about 0.2 V of VRECT
XMK2 PUMP2 PGATE2 VRECT VH sg13_hv_pmos w=2u l=0.5u ng=1 ; matched to XMK1
XMF1 PUMP1 PUMP1 NFEED VRECT sg13_hv_pmos w=4u l=0.5u ng=1 ; diode, pulls NFEED to about a threshold above the low of PUMP1
XMF2 PUMP2 PUMP2 NFEED VRECT sg13_hv_pmos w=4u l=0.5u ng=1 ; matched to XMF1
XRN VRECT NFEED VSS rhigh w=0.5u l=1838u ; 5.5 Mohm, holds NFEED at VRECT without the carrier, 0.3 uA while it runs
XCN NFEED VRECT cap_cmim w=15u l=15u ; 0.34 pF, holds NFEED between pump strokes
XMFE FEED NFEED VRECT VRECT sg13_hv_pmos w=10u l=0.5u ng=1 ; switch, charges XCK and XCF in about 100 ns once NFEED falls
XCF FEED VSS cap_cmim w=25u l=25u ; 0.94 pF, holds FEED

* VG start kick
* FEED forms in a few cycles but XRF alone needs tens of us to charge VG, and until then the AC
* nodes dip to -0.6 V and overstress the pMOS gates. XCK lifts VG with FEED, and XMR drains any
* excess. Before the carrier, VG rests at VGREST, because a bridge nMOS drain reaches VRECT plus
* the pMOS drop in the first cycles, while VG is kicked down by the other AC node's swing. The rest
* level keeps that drain within 3.3 V of VG on a 3.3 V rail.
XCK FEED VG cap_cmim w=54u l=54u ; 4.4 pF against about 26 pF on VG, a 0.45 V lift from a 3.2 V FEED step

* pMOS gate coupling
* Each pMOS gate follows the opposite AC node at about 0.6 of its swing and is clamped about
* 0.5 V below VRECT, so it never sees the whole differential peak. The pull-ups keep both pMOS
* off while there is no carrier.
XCC1 AC2 PGATE1 cap_cmim w=34u l=34u ; 1.7 pF against about 1.3 pF of gate load, sets the gate swing
XCC2 AC1 PGATE2 cap_cmim w=34u l=34u ; matched to XCC1
XRU1 VRECT PGATE1 VSS rhigh w=0.5u l=3676u ; 10 Mohm, 50 nA into the clamp while the carrier is off
XRU2 VRECT PGATE2 VSS rhigh w=0.5u l=3676u ; matched to XRU1

* gate clamp
* The clamp sits a fifth of VRECT less one pMOS threshold below VRECT. Do not raise it, because
* at 3.3 V and 3 mA the gate top plus the nMOS drop is already 3.2 V. The divider runs without
* the carrier too, so that the clamp holds the gates from the first cycle of a carrier start.
* XMCX lowers the level by about 0.1 V until FEED has formed and VG has caught up.
XMC1 VSS CLAMP PGATE1 PGATE1 sg13_hv_pmos w=2u l=0.5u ng=1 ; about 0.3 uA/um in its pulses, twice the density of XMCR
XMC2 VSS CLAMP PGATE2 PGATE2 sg13_hv_pmos w=2u l=0.5u ng=1 ; matched to XMC1
XMCR CLAMPREF CLAMPREF VRECT VRECT sg13_hv_pmos w=1u l=0.5u ng=1 ; 0.15 uA/um at 0.15 uA
XRCU CLAMPREF CLAMP VSS rhigh w=0.5u l=1100u ; 3.2 Mohm, a fifth of the divider
XRCD CLAMP CLAMPMID VSS rhigh w=0.5u l=1346u ; 4 Mohm, shorted while the carrier is off
XRCE CLAMPMID VGREST VSS rhigh w=0.5u l=2737u ; 8.3 Mohm, 0.15 uA at 3.0 V with XRCD and XRCT
XRCT VGREST VSS VSS rhigh w=0.5u l=225u ; 0.68 Mohm, rests VG at 0.14 V, where the bridge leaks about 0.27 uA at ff_hot, 85 C and 3.3 V
XMCX CLAMPMID FEED CLAMP VRECT sg13_hv_pmos w=1u l=0.5u ng=1 ; switch, on with FEED near VSS and off once FEED passes CLAMP
XCCL VRECT CLAMP cap_cmim w=40u l=40u ; 2.4 pF, holds CLAMP against the clamp gate kick

* dummy bridge for the wells
XMD1 VH PGATE1 AC1 VH sg13_hv_pmos w=10u l=0.5u ng=1 ; unloaded, charges only the well junctions
XMD2 VH PGATE2 AC2 VH sg13_hv_pmos w=10u l=0.5u ng=1 ; matched to XMD1
XCH VH VSS cap_cmim w=60u l=60u ; 5.4 pF, holds VH between the carrier peaks

.ends rectifier
