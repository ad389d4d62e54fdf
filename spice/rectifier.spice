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
XCG VG VSS cap_cmim w=80u l=80u ; 9.6 pF, keeps the carrier ripple on VG near 65 mV
XRD VG VSS VSS rhigh w=0.5u l=500u ; 1.5 Mohm, empties XCG in 14 us once the carrier stops
XRF FEED VG VSS rhigh w=0.5u l=500u ; 1.5 Mohm, 0.9 uA from FEED

* carrier pump for FEED
XCP1 AC1 PUMP1 cap_cmim w=70u l=70u ; 7.4 pF, charges FEED and XCK within a few cycles of a carrier start
XCP2 AC2 PUMP2 cap_cmim w=70u l=70u ; matched to XCP1
XMK1 VSS VSS PUMP1 VSS sg13_hv_nmos w=2u l=0.6u ng=1 ; diode, a few uA peak
XMK2 VSS VSS PUMP2 VSS sg13_hv_nmos w=2u l=0.6u ng=1 ; diode, a few uA peak
XMF1 PUMP1 PUMP1 FEED VSS sg13_hv_nmos w=2u l=0.6u ng=1 ; diode, a few uA peak
XMF2 PUMP2 PUMP2 FEED VSS sg13_hv_nmos w=2u l=0.6u ng=1 ; diode, a few uA peak
XCF FEED VSS cap_cmim w=25u l=25u ; 0.94 pF, holds FEED between pump strokes

* VG start kick
* FEED forms in a few cycles but XRF needs about 14 us to charge VG, and until then the AC
* nodes dip to -0.6 V and overstress the pMOS gates. XCK lifts VG with FEED, and XMR drains any
* excess.
XCK FEED VG cap_cmim w=58u l=58u ; 5.0 pF against about 21 pF on VG, a 0.4 V lift from a 2 V FEED step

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
* at 3.25 V and 3 mA the gate top plus the nMOS drop is already 3.2 V. The divider runs without
* the carrier too, so that the clamp holds the gates from the first cycle of a carrier start.
* XMCX lowers the level by about 0.1 V until FEED has formed and VG has caught up.
XMC1 VSS CLAMP PGATE1 PGATE1 sg13_hv_pmos w=2u l=0.5u ng=1 ; about 0.3 uA/um in its pulses, the density of XMCR
XMC2 VSS CLAMP PGATE2 PGATE2 sg13_hv_pmos w=2u l=0.5u ng=1 ; matched to XMC1
XMCR CLAMPREF CLAMPREF VRECT VRECT sg13_hv_pmos w=1u l=0.5u ng=1 ; 0.3 uA/um at 0.3 uA
XRCU CLAMPREF CLAMP VSS rhigh w=0.5u l=550u ; 1.6 Mohm, a fifth of the divider
XRCD CLAMP CLAMPMID VSS rhigh w=0.5u l=673u ; 2 Mohm, shorted while the carrier is off
XRCE CLAMPMID VSS VSS rhigh w=0.5u l=1481u ; 4.4 Mohm, 0.3 uA at 3.0 V with XRCD
XMCX CLAMPMID FEED CLAMP VRECT sg13_hv_pmos w=1u l=0.5u ng=1 ; switch, on with FEED at VSS and off once FEED passes CLAMP
XCCL VRECT CLAMP cap_cmim w=40u l=40u ; 2.4 pF, holds CLAMP against the clamp gate kick

* dummy bridge for the wells
XMD1 VH PGATE1 AC1 VH sg13_hv_pmos w=10u l=0.5u ng=1 ; unloaded, charges only the well junctions
XMD2 VH PGATE2 AC2 VH sg13_hv_pmos w=10u l=0.5u ng=1 ; matched to XMD1
XCH VH VSS cap_cmim w=60u l=60u ; 5.4 pF, holds VH between the carrier peaks

.ends rectifier
