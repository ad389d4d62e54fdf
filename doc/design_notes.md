# Design notes

Each design failure met on the way to the first working schematic is kept here with its cause and fix. The figures come from schematic simulations at the corners named.

## Rectifier

### Bridge drops against idle leakage

The nMOS drop could not be brought to the planned 0.2 V. A sweep of VG (0.4 to 0.7 V) and of the bridge nMOS width (0.5 to 3 mm) on an ideal 3.0 V rail showed that every step in VG that shortens the drop raises the idle current of the off nMOS by more than it saves, because that device sits at 3 V drain while its gate is at VG. The best point was near VG = 0.45 V with 2 mm per side, which gives a 0.33 V nMOS drop and a 0.09 V pMOS drop at tt. The differential peak is therefore 3.43 V at 3.0 V and 1 mA, so the pMOS gates are driven through coupling capacitors rather than straight from the opposite AC node.

### Gate coupling that latched

The first coupled-gate version restored the pMOS gates from below, with a clamp about 0.5 V above VSS and a resistor to VSS. With no carrier both gates fell to VSS, both pMOS turned on and shorted the tank to VRECT, and the carrier could not start on a charged rail. The gates are now pulled up to VRECT and clamped from above, so the pMOS are off without a carrier.

### Clamp reference kicked by the clamp gate

The clamp reference node had no capacitor of its own and followed the 2 V gate swing through the clamp's gate capacitance, so the top of the gate swing wandered between 1.8 and 2.9 V over tens of microseconds. A 2.4 pF cap_cmim from the node to VRECT holds it.

### Clamp level moving the wrong way over corners

A clamp level set by a mirror of the replica current put the gate top 0.34 V below VRECT at ss_cold and 0.69 V below at ff_hot, because the mirror works at a 2 V drain and its gain changes with the corner. That gave either 3.32 V of gate stress at ss_cold (3.25 V, 3 mA) or 71% efficiency at ff_hot, where the off pMOS conducts backwards. The level now comes from a resistive divider under a diode-connected pMOS, so it is a fifth of VRECT less one pMOS threshold and moves little with the corner.

### Efficiency window

An averaging window that was not a whole number of carrier cycles read the tank's reactive power as loss and gave 81% where whole cycles give 88%. Every window now starts and ends on whole cycles.

### Operating point of the benches

The operating point failed with .ic on the storage capacitor at a 2.9 V precharge (tt) and at 3.25 V (ss_cold), and also with B-source probes built from abs() and max() of inner nodes. The fallback transient operating point then started the rail near 1 V, and the unlimited power control drove it to 4.1 to 4.5 V. The probes are now computed after the run, the precharge is a held source that releases after the operating point, and the integrator stops at plus or minus the starting amplitude.

In the first design the bridgestress operating point at ss_cold still converged only through the transient fallback. CLAMP and its divider then hung from a switch that is open without the carrier. With the divider always on (below), the bridgestress and rectifier operating points converge without the fallback at tt, ss_cold and ff_hot.

### Gate stress at a carrier start

When the carrier starts at full amplitude on a charged rail, the AC nodes fall from near VRECT to below VSS in the first cycle, before VG and the clamp level have formed. In the first design the gates rested at VRECT, the clamp divider was switched on by FEED and needed about 8 us (2.4 pF through 3.2 Mohm) to reach its level, and VG needed about 14 us through XRF. At ss_cold with 3.25 V and 3 mA the AC nodes dipped to -0.8 V while the gates rose 0.3 V above VRECT, and the gate-source voltage reached 4.31 V at 1.6 us. At 3.0 V and 1 mA it reached 3.82, 3.89 and 3.74 V (tt, ss_cold, ff_hot). The steady-state figures that the benches printed then missed this, so the rectifier and bridgestress benches now take every gate figure from t = 0.

Four changes were tried. The figures of the first row come from the rectifier bench as it stood then. The figures marked short come from 6 us ngspice runs of the bridgestress or rectifier circuit outside signoff, which cover the start but not the steady state. The others come from `signoff sim` runs of the named bench on the schematic, one corner at a time.

| Change | Start figures | Result |
|---|---|---|
| Three times the divider current, a 0.5 pF hold capacitor, clamps three times wider and a smaller VG capacitor | 3.4 to 3.8 V | Dropped. It cost 2 to 4 points of efficiency. |
| A 13 Mohm leg from CLAMP to VSS that is always on beside the switched divider, a 5 pF capacitor from FEED to VG (XCK) and 3.75 pF pump capacitors | bridgestress 3.68, 3.76 and 3.60 V, rectifier 3.35 V at ss_cold (short) | Dropped. At 0.17 uA the diode and resistor drops both shrink, so CLAMP rests 0.43 V above its running level. With XCK, VG forms in four cycles. |
| The whole divider always on at 0.3 uA (1 um diode, 1.6 and 6.4 Mohm), 10 Mohm pull-ups, XCK, 7.4 pF pump capacitors and 1.9 pF coupling | bridgestress 3.27 V at ss_cold, rectifier 2.79 V at tt and 2.71 V at ff_hot | Dropped. Efficiency fell to 82.7% at tt and 61.9% at ff_hot, because the 10 um clamps now ran at a fifth of their current, the gate top fell by 0.09 V and the off pMOS conducted backwards. |
| As above with 2 um clamps, 1.7 pF coupling and a switch (XMCX) that shorts 2 Mohm of the divider while FEED is low | see below | Kept. |

The 2 um clamps restore the current density of the first design, so the gate top and the efficiency return to within 1.5 points of their earlier values. Until FEED has formed, XMCX holds the clamp about 0.1 V lower, and the smaller coupling capacitor narrows the gate swing. Together they keep both ends of the swing inside the limits during the three cycles before VG has formed. The clamp then settles with a time constant of about 3 us.

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| rectifier | efficiency_pct | 85.11 | 86.70 | 72.00 |
| rectifier | pmos_gate_start_max_v | 2.81 | 2.88 | 2.78 |
| bridgestress | gate_stress_v | 3.15 | 3.24 | 3.11 |
| offstate | current_ua | 0.69 | 0.57 | 0.91 |

The divider and the pull-ups now draw current without the carrier. The off-state current of the whole macro at 85 C and 3.3 V rose from 0.012 to 0.024 uA to 0.57 to 0.91 uA, which uses most of the 1 uA of the offstate row at ff_hot, and the quiescent bench reads 40.3 uA at tt against 39.9 uA before. The rectifier bench at 3.0 V meets its row with about 0.4 V to spare, but bridgestress at 3.25 V and ss_cold keeps only 56 mV. Its largest value occurs in the second cycle after the start, while a bridge pMOS conducts with its AC node at 3.47 V and its gate at 0.23 V (short run).

### Pump swing and substrate injection

The carrier pump that made FEED passed the whole AC swing. Its nodes PUMP1 and PUMP2 rested at VSS, were clamped there by nMOS diodes (XMK1, XMK2, gate and drain on VSS) and rose to the AC peak less one diode drop, so at a 3.25 V rail and 3 mA XMK carried up to 3.36 V from gate to the PUMP diffusion and XMF the same from gate to bulk on every cycle (review fault D1). While the carrier is off the AC nodes rest at VRECT and the pump nodes at VSS, so each pump capacitor held the whole rail at a carrier start, and its charge had to leave through a 2 um diode in the first swings: PUMP fell to -1.71, -1.85 and -1.38 V (tt, ss_cold, ff_hot), forward-biasing its n+ junctions, while the bridge nMOS drains themselves went no lower than -0.45 to -0.63 V (short runs, below). Reading every device from t = 0 (device_stress_v) showed two more faults that bridge_gate_stress did not read: in the first 200 ns the bridge nMOS carried 3.32 to 3.36 V from gate to drain, because VG rested at VSS and was kicked 50 mV below it by one AC node's swing while the other stood at VRECT plus the pMOS drop; and XMCX carried 3.29 V from its gate (FEED, kicked below VSS with VG) to its well at VRECT.

The fix:

- The pump hangs from VRECT. XMK1 and XMK2 are now 2 um pMOS switches from VRECT to the pump nodes, gated by PGATE1 and PGATE2, so each is on while the opposite AC node is low and its own AC node at its top, and weakly on at rest. A pump node thus rests at VRECT like its AC node, its capacitor holds nothing at a carrier start, and the node only moves down from there. XCD1 and XCD2 (1.9 pF to VRECT) pass 0.79 of the swing, so the pump nodes stay between 0.23 and 3.46 V from t = 0 (ss_cold, short). XMF1 and XMF2 are pMOS diodes from NFEED (held at VRECT by 5.5 Mohm without the carrier) to the pump nodes, and XMFE switches FEED to VRECT once NFEED has fallen. Every diffusion of the pump is p+ in a well at VRECT or VH, so none of them is an n+ node in the substrate.
- FEED now sits at VRECT while the carrier runs, so XRF is 2.9 Mohm for about the same 0.9 uA into VG at 3.0 V, and XCK is 4.4 pF for a lift of about 0.45 V, as before.
- VG rests at 0.08 V (XRD returns to a 0.18 Mohm tap, XRCT, at the foot of the clamp divider, which costs no current of its own), and XCG is 15 pF instead of 9.6 pF, so the first-cycle kicks leave VG, and with it FEED and the XMCX gate, at 0.015 V or more. Near 0.08 V each 10 mV more of rest level costs about 12 nA of off-state leakage of the bridge at ff_hot, 85 C and 3.3 V.

Figures from `signoff sim` runs, one corner at a time, with the rectifier on its schematic (offstate and quiescent with the extracted regulator core, as signoff runs them), before (the landed circuit, read by the new bench figures) and after the fix; where a cell holds two figures, the first is before and the second after. In the old circuit a rail ramp alone also charged FEED to 1.6 V through the pump capacitors and left VG at 0.13 V after 150 us (ss_cold at 85 C and 3.3 V, a short run of the rectifier alone), which had raised the off-state figures at tt and ss_cold; the new pump nodes follow the ramp.

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bridgestress | device_stress_v, before | 3.332 (XMN2 gate-drain) | 3.323 (XMN1 gate-drain) | 3.359 (XMK2 gate-source) |
| bridgestress | device_stress_v, after | 3.253 (XMN1 gate-drain) | 3.266 (XMN2 gate-drain) | 3.270 (XMN1 gate-drain) |
| bridgestress | substrate_low_v, before | -1.710 (PUMP2) | -1.850 (PUMP1) | -1.380 (PUMP1) |
| bridgestress | substrate_low_v, after | -0.437 (AC2) | -0.603 (AC1) | -0.430 (AC2) |
| bridgestress | lowest n-type node apart from the bridge drains, after | 0.020 (VG) | 0.015 (VG) | 0.032 (VG) |
| bridgestress | gate_stress_v | 3.147, 3.135 | 3.244, 3.201 | 3.114, 3.103 |
| rectifier | device_stress_v | 3.069, 2.996 | 3.064, 2.996 | 3.086, 3.010 |
| rectifier | substrate_low_v | -1.298, -0.319 | -1.465, -0.517 | -0.983, -0.349 |
| rectifier | efficiency_pct | 85.11, 85.59 | 86.70, 86.84 | 72.00, 73.36 |
| rectifier | pmos_gate_start_max_v | 2.812, 2.801 | 2.885, 2.853 | 2.777, 2.767 |
| offstate | current_ua | 0.689, 0.652 | 0.573, 0.503 | 0.903, 0.922 |
| quiescent | current_ua | 40.81, 40.77 | 34.16, 34.12 | 51.73, 51.75 |
| quiescent | rect_ua | 0.396, 0.362 | 0.172, 0.138 | 0.897, 0.916 |

The chain (whole macro on the carrier, extracted core) reads vout_error_mv 1.037, 0.902 and 0.547 and ripple_mvpp 0.004, 0.012 and 0.007 at tt, ss_cold and ff_hot, against 1.026, 0.907, 0.554 and 0.005, 0.013, 0.006 before (section CI time with the model benches), and coil_peak_v 3.773 V at ff_hot against 3.792 V for the old rectifier in the same deck (an ngspice run of that `signoff sim` deck). The pg bench at ss_cold still meets its rows (1.171 to 1.176 V, decay_fall_3ma_v 1.163 V).

After this fix the largest device voltage was the bridge nMOS gate to drain in the first 150 ns of a carrier start at 3.25 V, 30 to 47 mV inside the limit; in steady state the largest is the bridge pMOS gate (gate_stress_v). The lowest n-type node is always a bridge nMOS drain, and nothing else goes below VSS.

The figures marked short come from 1.5 to 40 us ngspice runs of the bridgestress circuit (or, where said, of the rectifier alone) outside signoff. Tried first and dropped:

| Change | Figures | Result |
|---|---|---|
| nMOS pump kept, XMK gated by VG, 20 to 800 um wide, up to 2 pF from each pump node to VSS | pump top 2.8 to 3.1 V with 1.4 to 2 pF, but PUMP at the start -0.63 to -1.05 V against -0.53 to -0.63 V on the AC nodes (ss_cold, short) | Dropped. The pump capacitor still holds the whole rail at rest and its charge passes XMK in the first swing; 800 um came only within 20 mV of the bridge and added about 5 pF to VG. |
| As above with 3.7 and 2 pF pump capacitors | PUMP -0.63 V, level with the AC nodes, but the bridge nMOS gate-drain 3.35 and 3.40 V at ss_cold (short) | Dropped. FEED and VG formed later. |
| Pump hung from VRECT, 1 um XMK, 2 um XMF with wells on NFEED, 4 um XMFE | NFEED stayed near 2.2 V; bridge nMOS gate-drain 3.35 to 3.50 V (short) | The pump top forward-biased the XMF wells, so FEED formed late. XMF wells moved to VRECT and the devices widened (XMK 2 um, XMF 4 um, XMFE 10 um). |
| As kept, with the XMCX well moved from VRECT to CLAMP | bridgestress and rectifier within 1 mV and 0.01 points of the figures above | Reverted. The chain's operating point at ss_cold (rail set by .ic) then failed and its transient fallback took the rail to 4.1 V, so chain printed no output figures. With FEED resting at VG's 0.08 V, XMCX keeps 3.22 V or less from gate to well (short). |
| As kept, with VG resting at 0.065 V and 9.6 pF XCG | bridge nMOS gate-drain 3.291 V at ff_hot (short) | Too little margin. A 0.09 V rest gave 3.272 V but about 70 nA more off-state current at ff_hot (DC operating point), so the rest level is 0.08 V with the larger XCG. |

### Bridge nMOS gate at a carrier start on a 3.3 V rail

The stress rows held the rail at 3.25 V, 50 mV below the top of its range. With the rail at 3.3 V and 3 mA and the carrier starting at full amplitude at t = 0, the bridge nMOS gate to drain reached 3.302 V at tt, 3.295 V at ss_cold and 3.320 V at ff_hot in the second carrier cycle. The high AC node then sits 60 to 90 mV above the rail, because its pMOS carries the tank current into the storage capacitor, while the other node's swing kicks VG down from its 0.08 V rest to 0.017 to 0.035 V. FEED lifts VG only from the third cycle on. The bridgestress testbench now holds the rail at 3.3 V.

VG must rest higher, but the rest level sets the bridge's idle leakage, about an e-fold per 44 mV at ff_hot, 85 C and 3.3 V. There the rectifier drew 0.92 uA without the carrier, of which 0.63 uA went down the clamp divider, 0.23 uA through the pull-ups and 0.06 uA through the bridge. The divider now runs at half its current, each resistor twice as long, and its foot XRCT rests VG at 0.14 V, where the bridge leaks 0.27 uA.

The currents and the lowest VG come from short ngspice runs of the rectifier alone (DC currents at ff_hot, 85 C and 3.3 V) and of the first 3 us of the bridgestress deck. The other figures come from `signoff sim` runs at tt, ss_cold and ff_hot.

| Change | Figures | Result |
|---|---|---|
| VG rest 0.17 V (XRCT 135 um), divider current unchanged | device_stress_v 3.207, 3.219 and 3.232 V, offstate 1.319 uA at ff_hot | Dropped. The bridge leaked 0.46 uA. |
| Divider at half its current, VG rest 0.14 V, XMCR 0.5 um wide to keep its current density | 3.234, 3.243 and 3.255 V, efficiency 75.86% and offstate 0.810 uA at ff_hot | Dropped. The chain's operating point at ss_cold failed gmin and source stepping, and its transient fallback left the rail at 4.07 V with the carrier stopped. |
| As above with XMCR 1 um by 1 um | 3.239, 3.235 and 3.263 V, efficiency 70.77% at ff_hot | Dropped, 2.6 points below the efficiency that it replaced. |
| As above with XMCR as it was, 1 um by 0.5 um at half its former current | below | Kept. |

Figures before (the CI run of commit 73a7964, and for bridgestress a `signoff sim` run of the 3.3 V deck on commit 80322a5) and after (`signoff sim` runs of commit 142361e), rectifier on its schematic and core extracted where a testbench holds it:

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bridgestress | device_stress_v, before | 3.302 | 3.295 | 3.320 |
| bridgestress | device_stress_v, after | 3.230 | 3.250 | 3.250 |
| bridgestress | gate_stress_v, before | 3.174 | 3.237 | 3.142 |
| bridgestress | gate_stress_v, after | 3.219 | 3.214 | 3.193 |
| rectifier | efficiency_pct, before and after | 85.59, 85.97 | 86.84, 86.77 | 73.36, 78.14 |
| rectifier | pmos_gate_start_max_v, before and after | 2.801, 2.845 | 2.853, 2.862 | 2.767, 2.816 |
| rectifier | device_stress_v, before and after | 2.996, 2.933 | 2.996, 2.936 | 3.010, 2.945 |
| offstate | current_ua, before and after | 0.652, 0.483 | 0.503, 0.339 | 0.922, 0.818 |
| chain | vout_error_mv, before and after | 1.047, 1.048 | 0.89, 0.898 | 0.644, 0.649 |
| pg | decay_fall_3ma_v, before and after | 1.1641, 1.1642 | 1.1623, 1.1624 | 1.1649, 1.1649 |

At 1 mA (3.3 kohm) on the 3.3 V rail, device_stress_v is 3.232, 3.245 and 3.252 V. The quiescent current at tt is 52.63 uA against 52.76 uA, and the startup figures did not move. At the four crossings (crossings/crossings.toml, `signoff sim` of rectifier and bridgestress on commit 142361e) device_stress_v is 3.250 V at ss_cold_3v3 and ff_hot_1v8, 3.266 V at ss_bcs_hot_1v8, where the bridge pMOS gate sets it, and 3.222 V at ff_wcs_cold_3v3, and the efficiency is 86.77, 78.14, 84.11 and 86.42%.

## Regulator core

These notes record the design failures met while the regulator core was sized at tt and checked at ss_cold and ff_hot. Figures come from schematic simulations.

### Local Cc loop at high load

The first sizing followed the budget figures, with Cc of 10 pF, gm1 of 25 uS and 4.5 uA in each folding branch. The loop broken at GATE showed 60 degrees on the ladder current alone but 27 degrees at 100 uA, 5 degrees at 1 mA and none at 3 mA. The FB break also crossed a second time near 6 MHz at 3 mA. Above the cascode pole (gm_cascode / 2 pi Cc, about 1.6 MHz) the local loop from VOUT through Cc, the cascode and GATE is a double integrator on the gate and load capacitances. Its crossover grows with the square root of the pass gm, which rises 30 times from 20 uA to 3 mA.

Damping networks on GATE and a Miller branch from GATE to VOUT were worked through by hand and rejected, because each needed several picofarads that also pulled down the second pole on the ladder current alone. For both margins to hold, the cascode gm has to exceed the amplifier gm1 by a factor of about 25, whatever the value of Cc. The fix lowers Cc to 3 pF and gm1 to about 6 uS, keeping the crossover near 150 kHz. The tail drops to 2 uA and each folding branch rises to 6 uA with its cascode at gm/ID 24, all within the same 16 uA. The wake-up ramp with a steady 1 uA IBAMP stays at I_tail / Cc, about 0.66 V/us.

### Offset from the folding branches

With gm1 at 6 uS and 6 uA per folding branch, a mismatch sample run at tt gave a 27 mV sigma on VOUT. That is most of the plus and minus 36 mV trim range. The offset was set by the mismatch of the mirror and sink currents divided by the small gm1. The sinks were degenerated with 0.2 V of rppd, and the pMOS mirror with 60 mV. The mirror devices were also made larger (480 um2) and the pair grew to 190 um2. Thirty samples now give a 6.6 mV sigma, and every sample lies within 1%.

### Gain lost to substrate current

At ff_hot on the ladder current alone, GATE sits about 0.42 V below the 3.3 V rail. The output resistance there fell to 15 Mohm, and load regulation from 0 to 3 mA was 5.7 mV. The cause was impact-ionisation substrate current in the nMOS cascode, which had about 2.6 V from drain to source. That current flows straight to VSS, which puts about 12 Mohm across the output. A shield nMOS above each cascode now takes the swing above NSHIELD, which is three diode drops held at the rail below about 2.4 V. Each cascode sees less than 2 V, and the gain at that point is 68 dB.

### Load headroom at ff_hot

The high-swing load devices ran with only 0.09 V across them at ff_hot, because the rhigh drop that sets PCAS shrinks when hot and the pMOS cascodes suffered body effect. The cascodes now sit in their own wells tied to their sources. The PCAS resistor was raised to 330 kohm.

### Sink headroom after degeneration

The degenerated sinks lifted CC to 0.6 V at ss_cold, which left the output cascode in triode with GATE at 0.65 V at 3 mA. The NCAS resistor was cut from 280 to 150 kohm.

### Slow shield bias at wake-up

At first the shield bias charged the shield gates with 0.25 uA, which held GATE for about 1 us after enable. The shield devices are now 40 um wide and their bias is 0.5 uA.

### Start-up overshoot with the bias block

The wake-up bench at tt showed a 1.39 V peak on VOUT and the start-up bench at ff_hot 1.45 V, against the 1.32 V limit. In both, IBAMP from the bias start-up kick peaked near 33 uA for about 50 ns and stayed above 2 uA for several hundred nanoseconds. That current drove the tail to about 9 uA, and VOUT then ramped at 3 V/us. With a smooth 1 uA reference in its place, the same 1 us rail ramp peaked at 1.21 V at ff_hot. A pull-up on GATE tripped by a rise of CC was tried and removed, because its trip point moved with the bias current and at ff_hot it latched GATE at the rail during start-up. The fix went into the bias kick, under Bias and power-good below.

### Bench details

The loop bench at first read the margins at 10 points per decade with a linear magnitude crossing, which misjudged the GATE margin by up to 4 degrees. It now reads the crossing on the dB magnitude at 12 points per decade. Every operating point needed gmin stepping through the rppd ladder, so a nodeset near regulation was added. In ngspice control scripts, a `>` inside `let` is read as an output redirect, so the comparisons in `let` lines use `gt` and `lt`. The wake-up bench first measured its Cc replica by driving it from a current source, which left the operating point singular. It now drives the replica with a voltage ramp and reads its current.

### Load-step response

A chip that wakes its logic draws 0 to 3 mA from VOUT with edges of about 1 us. The analysis below sets what the regulator must do, and the attempts that follow it are numbered in one series with the five earlier ones.

**Response time.** A load that ramps at dI/dt onto the 1 nF load capacitor and is not answered for a time t takes VOUT down by (dI/dt) t^2 / 2C. At 3 mA/us that is 15 mV after 100 ns, 34 mV after 150 ns and 60 mV after 200 ns. The load_step_low row (1.14 V) therefore allows about 200 ns, and staying above PG's falling trip (1.165 to 1.173 V, about 30 mV down) about 140 ns. With 100 ns edges, 60 mV allows about 60 ns. The first cut crossed over near 150 kHz and answered in about 1 us.

**Charge on GATE.** On the loadstep bench at tt (schematic) GATE moves from 1.836 V at the ladder current to 1.340 V at 3 mA, 0.50 V on a pass gate of 0.58 pF at 20 uA and 0.89 pF at 3 mA (loop bench, gate_cap_pf), about 0.37 pC. The pass device leaves weak inversion after about 0.2 V of that swing, so the first 0.3 mA needs about 0.2 V within 100 to 150 ns, an average of 1 to 2 uA into GATE while VOUT has fallen by only 15 to 30 mV. Two paths move GATE. Cc carries Cc dVOUT/dt into GATE through the cascode, which moves GATE by Cc/C_gate times the change of VOUT (3.4 to 5 with 3 pF). The input stage adds gm1 times the error at FB (0.09 uA for 15 mV at 6 uS).

**What bounds a linear path.** Broken at GATE, the local loop through Cc crosses over near gm_pass Cc / (2 pi C_load C_gate). The pass gm is 30 times higher at 3 mA than at 20 uA, and the crossover must stay below the CC-node pole, gm_cascode / (2 pi Cc). With 6 uA in each folding branch this caps Cc near 3 pF. A transconductance gm_f straight from VOUT into GATE adds a second integrator at light load, and the loop through the pass device and the load then keeps a margin of only atan(omega_c Cc / gm_f), which limits gm_f to a few uS at 20 uA. Any fast path therefore needs one of three things: more cascode current, so that Cc can grow, a path whose gain is zero at DC, or one that acts mainly in the middle of the load range.

**Release.** When the load falls, the pass device keeps its current until GATE rises by the same 0.5 V, and the excess charges the 1 nF. Once GATE is at the rail only the ladder's 20 uA pulls VOUT back, at 20 mV/us, and the loop then comes out of the rail late and undershoots. The release therefore needs the same GATE speed as the step, in the other direction.

**Quiescent budget.** The first cut drew 40.8 uA of the 60 uA quiescent row at tt. Of the 19 uA free, the fast path may take 12 uA, data recovery will need 6 uA, and about 1 uA stays as margin.

**Earlier attempts.** The first cut fell to 1.1121, 1.1047 and 1.1098 V on the step and rose to 1.2949, 1.3012 and 1.3011 V on the release (tt, ss_cold, ff_hot, schematic), with PG falling at every corner. Five switched or kicked paths were tried, each recorded in the note named. The best was withdrawn after its review (doc/design_review.rst, K1 and K2).

| Attempt | Note | Best figures (schematic) | Outcome |
|---|---|---|---|
| 1. Cc of 6 pF, then 4 pF | Larger Cc | 1.143 V and 1.259 V at tt with 6 pF, PG falling | GATE-break margin 29 deg (6 pF) and 42 deg at ss_cold (4 pF) |
| 2. Switched pull-down and pull-up currents on GATE | Switched pull-down and pull-up currents | rows held at tt with 0.5 to 1 uA | relaxation oscillation at 8 uA, PG falling at ff_hot, limit cycles after a 100 ns release |
| 3. Proportional pull-down from a current-mode dead zone | Switched pull-down and pull-up currents | 1.140 V at tt, PG falling | too slow |
| 4. Step detector with capacitive kicks, three up-kick returns | Step detector with capacitive kicks (withdrawn), Release overshoot at ff_hot | 1.1438 V and 1.2685 V at ff_hot, PG at 1.144 V or more | release overshoot 8.5 mV over at ff_hot, withdrawn by its review (K1, K2) |
| 5. Kicks with the up kick blocked below the target | Operating point with the kick path, Release overshoot at ff_hot | 1.2554 V and 5.89 us wake-up at ff_hot | start-up bench stalled at tt |

**Choice.** Two measures were combined. The first spends the quiescent budget on a faster linear loop. The tail goes from 2 to 4 uA with half the degeneration (gm1 about 12 uS), Cc from 3 to 4 pF (crossover near 200 kHz), and the folding sinks from 7 to 13 uA, which raises the cascode gm and the CC-node pole so that the GATE break keeps its margin with the larger Cc. The second is a pass-current assist with no DC effect. A copy of the pass device (0.5 um by 2 um, about 1/3840, gate on GATEPASS), capped near 0.25 uA by XMLIMIT from PBIAS, develops its current across 1 Mohm (XRCOPY), and 1 pF (XCCOPY) couples that into NCAS, the gate node of both nMOS cascodes. A change of pass current moves both cascodes together. The output-side cascode answers at GATE at once, while the other side reaches GATE only through the pMOS mirror, so GATE is pushed further in the direction in which it already moves, down on a step and up on a release, for the mirror's response time. The assist draws no current without load and about 0.25 uA at 1 mA or more. The quiescent bench prints the fast path's share (fast_path_ua).

The other continuous candidates were set aside for these reasons:

| Candidate | Reason |
|---|---|
| Input stage whose current grows with the error (class AB, adaptive tail) | A weak-inversion pair gains one e-fold per 35 mV, so 15 mV at FB adds less than half of the tail. More needs a gain stage with a dead zone in front, which is the comparator-driven kind already tried five times. |
| Low-impedance buffer on the pass gate | An nMOS follower cannot lift GATE to within 0.4 V of a 3.3 V rail at light load, and a pMOS follower cannot bring it down to 0.65 V at 1.8 V and 3 mA at ss_cold. A buffer also moves the GATE pole into the local Cc loop, whose crossover is 30 times higher at 3 mA. |
| Sink on VOUT turned on above the target | Driven from GATE it acts only after the pass device is off, so the release peak is unchanged. Driven from its own amplifier its offset must stay inside the 10 to 20 mV between the trimmed output and the PG trip, which 40 mismatch samples would not hold. |
| Capacitively coupled differentiator from VOUT into a mirror on GATE | At the local crossover it adds to Cc, and at 3 mA it takes the GATE-break margin with it. |
| Load-proportional DC bias of the folding branches | Tried as attempt 8a below. It gave the best dips, but the operating point at ss_cold found a second solution. |

The attempts, each with its figures from `signoff sim` runs of copies of the loadstep and loop benches on the schematic, one corner at a time. VOUT low and high are the load_step_low and load_step_high figures, and PG says whether load_step_power_good held.

| Attempt | Change | VOUT low and high at tt (V) | At ff_hot (V) | GATE-break margin (deg) | Outcome |
|---|---|---|---|---|---|
| 6 | Load-dependent Cc: 9 pF more in series with a pMOS switch on VOUT, closed by a pass-current copy below about 50 uA | not settled before the step | | 34.5 and 28.2 at no load (tt) | Rejected. The switched 12 pF leaves the local loop at light load with too little margin, and the start-up overshoot decays only through the ladder. |
| 7 | Faster linear loop alone: tail 4 uA, 40 kohm, Cc 4 pF, sinks 10.5 uA | 1.1490 and 1.2623, PG falls | | 51.3 at tt | Rejected. load_step_high misses by 2.3 mV at tt, and PG falls. |
| 8a | As 7 with the pass-current copy fed into NCAS as DC, capped at 0.25 to 0.5 uA | 1.1637 and 1.2263, PG held | 1.1554 and 1.2239, PG falls | 50.9 at tt, 51.2 at ff_hot | Rejected. The loop bench's operating point at ss_cold and 1 mA settles at VOUT 1.163 V, 38 mV low, after a previous case, and at 3 mA it fails. Without a cap the copy latched GATE at 0.64 V at code -16 and 3 mA at tt. |
| 8b | As 7 with the copy coupled through 1 pF, sinks 12 uA | 1.1636 and 1.2388, PG held | 1.1544 and 1.2451, PG falls | 50.9 at tt, 49.1 at ff_hot | Kept with sinks of 13 uA (below). Every operating point of the loop bench converges. |
| 8c | 8b with Cc of 3.6 pF, or with Cc of 4.5 pF and a 4.5 uA tail | 1.1594 and 1.2424 (3.6 pF) | 1.1491 (3.6 pF), 1.1601 and PG held (4.5 pF) | 53.0 (3.6 pF), 40.4 (4.5 pF) at ff_hot | Rejected. The larger Cc holds PG at ff_hot but leaves 40 deg with the loop broken at GATE. |

The design kept is 8b with folding sinks of 13 uA (74 um, 15.4 kohm). Its figures, from a `signoff sim` run of the loop, loadstep and wakeup benches at the three corners on the extracted core of commit c94e5d9 and from `make schematic-core` on commit dd5b58d, whose core is the same, are below. The schematic core keeps the pass gate's overlap capacitance that the extracted devices lose (D4), so its figures are the worse ones for the load steps.

| Figure | View | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| load_step_low, vout_min_v (V) | extracted | 1.1700 | 1.1724 | 1.1629 |
| load_step_high, vout_max_v (V) | extracted | 1.2319 | 1.2391 | 1.2359 |
| load_step_power_good, pg_min_v (V) | extracted | 1.1701 | 1.1724 | 0.0077 (PG falls) |
| vout_min_fast_v and vout_max_fast_v, 100 ns edges (V) | extracted | 1.1134, 1.2764 | 1.1066, 1.2907 | 1.1024, 1.2748 |
| phase_margin, least (deg) | extracted | 67.49 | 73.07 | 62.60 |
| phase_margin_gate, least (deg) | extracted | 53.48 | 56.52 | 51.38 |
| wakeup, settle_us | extracted | 5.26 | 7.09 | 4.97 |
| load_step_low, vout_min_v (V) | schematic | 1.1634 | 1.1667 | 1.1541 |
| load_step_high, vout_max_v (V) | schematic | 1.2402 | 1.2465 | 1.2462 |
| load_step_power_good, pg_min_v (V) | schematic | 1.1635 | 1.1667 | -0.0003 (PG falls) |
| vout_min_fast_v and vout_max_fast_v, 100 ns edges (V) | schematic | 1.0974, 1.2888 | 1.0920, 1.3023 | 1.0839, 1.2891 |
| phase_margin, least (deg) | schematic | 64.51 | 70.51 | 59.26 |
| phase_margin_gate, least (deg) | schematic | 53.64 | 56.50 | 52.88 |
| wakeup, settle_us | schematic | 5.16 | 6.89 | 4.21 |

The load_step_low and load_step_high rows are met at every corner on both views. load_step_power_good is met at tt and ss_cold. At ff_hot VOUT dips to 1.1629 V on the extracted core and to 1.1541 V on the schematic, below PG's falling trip of about 1.173 V there, for about 0.3 us, and PG falls. The comparator is fastest at ff_hot, so a dip that the delay hides at tt is seen there. Attempt 8c shows that a larger Cc holds PG at ff_hot, but only at the cost of the margin with the loop broken at GATE, which is a row already met. The row stays in signoff/pending with attempts 6, 7, 8a, 8b and 8c named, and with attempts 1 to 5 before them.

With 100 ns edges, which gate nothing, VOUT still reaches 1.10 and 1.29 V and PG falls at every corner, because 60 mV allows only 60 ns.

The review of the change (doc/design_review.rst, Review of the pass-current assist) found that NCAS collapses by about 1.2 V when EN falls and that XCCOPY then dragged COPY to -0.6 V, 3.9 V across the copy device. XMCOPYOFF now holds COPY at VSS while EN is low, and the reviewer's shutdown deck on the mended netlist gives -6 mV at ff_hot. The switch is off while EN is high, and the loadstep bench at tt on the schematic gives the same figures with it (1.1634 and 1.2402 V).

### Step detector with capacitive kicks (withdrawn)

The error amplifier carried a step detector and two kick capacitors on GATE. The detector was an nMOS pair (1 uA tail) that compared VOUT with HOLD, a copy of VOUT through 2 Mohm of rhigh on 2 pF (about 4 us). Its two loads differed on purpose, so DIP tripped when VOUT fell 14 mV below HOLD and RISE tripped when VOUT rose 22 mV above it. A dip pulled node DOWNKICK down at 1.5 uA, and DOWNKICK drove GATE through 0.3 pF, so GATE was pulled down at about 1 uA for as long as the dip lasted. A rise did the same upward through a second 0.3 pF. The kick nodes returned to rest through about 10 nA. A comparator of FB against VREF (about 6 mV at FB) blocked the down kick while the output was above its target, and every detector and kick node was parked while EN was low. The additions drew about 3 uA.

The figures below come from `signoff sim` runs of the loadstep bench on the schematic with the kicks in place. The fast figures use 100 ns edges and are printed for the datasheet only.

| Corner | vout_min_v | vout_max_v | pg_min_v | vout_min_fast_v | vout_max_fast_v |
|---|---|---|---|---|---|
| tt | 1.1445 | 1.2528 | 1.1446 | 1.0544 | 1.3192 |
| ss_cold | 1.1490 | 1.2471 | 1.1491 | 1.0553 | 1.3376 |
| ff_hot | 1.1438 | 1.2685 | 1.1439 | 1.0529 | 1.3079 |

The highest output at ff_hot missed the 1.26 V row (see "Release overshoot at ff_hot" below). The other rows of the regulator read as follows with the kicks in place, from `signoff sim` runs on the schematic. The trim bench ran its 40 samples at tt only, and the pg bench at tt only.

| Row and figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase_margin_deg, least over loads and codes | 64.1 | 68.7 | 57.6 |
| gate_margin_deg, least over loads | 60.5 | 59.6 | 56.6 |
| wakeup settle_us | 6.67 | 8.52 | 6.54 |
| startup bias_ua | 1.013 | 0.811 | 1.376 |
| startup vout_peak_v, higher ramp | 1.2229 | 1.2246 | 1.2410 |
| quiescent current_ua (row at tt) | 42.9 | 35.9 | 54.5 |
| dropout droop_pct | 0.0065 | 0.0052 | 0.0140 |
| trim error_pct, worst of 40 samples | 0.79 | | |
| pg threshold_v and decay_fall_3ma_v | not measured | | |

The review worked cases through the plan by hand and found these faults, among others. After a release the fall at 20 mV/us through the ladder leaves HOLD 80 mV behind, so the down kick fires at zero load once the block of the FB comparator clears, and VOUT overshoots again. Each kick lasts as long as the detector stays tripped plus its release delay, so a kick can overshoot and fire the opposite kick, and PG drops. The kick charge scales with VRECT (0.33 pC at 1.8 V against about 0.45 pC needed, 0.78 pC at 3.3 V). The kick nodes recover in 54 to 107 us, so a second step within 20 us behaves like the first cut. A fix needs a metered one-shot kick with blanking, which is a new design and was not attempted.

### Larger Cc

The figures in this and the following notes, unless a note names a `signoff sim` run, come from copies of the loadstep, loop, wakeup and startup decks run in ngspice on the schematic with the corner header that signoff writes.

Cc of 6 pF alone raised the lowest output at tt to 1.143 V and lowered the highest to 1.259 V, but PG still fell, and the GATE-break margin dropped to 29 degrees at 1 mA (loop bench at tt). With 4 pF and the switched currents described next, both rows held at tt and ff_hot, but the GATE-break margin at ss_cold fell to 42 degrees at 1 mA. Cc stays at 3 pF.

### Switched pull-down and pull-up currents

The first boost switched a fixed current onto GATE whenever the output dipped below its held level, and another whenever FB rose above VREF. At 8 uA each they formed a relaxation oscillator, and VOUT swung between 0.88 and 1.77 V at tt, because at light load a short pull on GATE raises the pass current many times over before the detector can release. At 0.5 to 1 uA the rows held at tt, but PG fell at ff_hot, a limit cycle between 1.215 and 1.269 V followed the 100 ns release, and a dip threshold of 7 mV gave a sustained oscillation between 1.21 and 1.34 V. A proportional pull-down from a current-mode dead zone was too slow, and gave 1.140 V with PG falling at tt. Moving a bounded charge through a capacitor replaced the switched currents, because a kick cannot hold GATE at a rail and its slow return leaves no limit cycle.

### Down kick after a release

With a 7 mV dip threshold, the fall that follows a release at ff_hot tripped a down kick while GATE was still near the rail, and VOUT jumped to 1.279 V. The dip threshold is now 14 mV, and the HIGH comparator blocks the down kick while FB is more than about 6 mV above VREF.

### Operating point with the kick path

Mirror and kick nodes that had no DC path while their switches were open stopped gmin and source stepping. The wake-up bench then fell back to a transient operating point that lost the storage pre-charge, and the rail started at 0 V. The kick path now drives only capacitors, and every detector and kick node is parked while EN is low. A second gate in series with the up kick broke the operating point of the wake-up bench at tt again, and a block of RISE by an inverter of the HIGH comparator made the start-up bench stop with a collapsed time step at 510 us of the slow ramp at tt. Both were removed, so the up kick is not blocked below the target.

### Release overshoot at ff_hot

The return current of the up kick sets a trade-off at ff_hot. During a wake-up ramp the up kick fires once, and its return pulls GATE down, which holds VOUT above its final value for as long as the return lasts. During a load step the down kick can overshoot VOUT enough to fire the up kick too, which then has to recover before the release. Three return currents were tried at ff_hot:

| Up-kick return (XMUPRESET) | settle_us at ff_hot | vout_max_v at ff_hot |
|---|---|---|
| about 50 nA (1 um by 20 um) | 14.7 | 1.2551 |
| about 25 nA (0.5 um by 20 um) | 7.40 | 1.2721 |
| about 10 nA (0.5 um by 50 um), best | 6.54 | 1.2685 |

The 50 nA return moved VOUT by about 15 mV at the end of the wake-up, past the 1% band. The smaller returns leave the up kick spent when the release comes 25 us after the step. Blocking the up kick below the target gave 1.2554 V and a 5.89 us wake-up at ff_hot (`signoff sim` runs of the loadstep and wakeup benches), but that block stalled the start-up bench at tt, as described above. The wake-up row is binding, so the 10 nA return was the best of the three, and load_step_high missed by 8.5 mV at ff_hot.

### Power-good bench stall at tt with the kicks

With the kick path in place, the pg bench at tt stopped with a collapsed time step at 285.8 us of the slow ramps, at the falling PG edge of the code -16 case (VOUT at 1.165 V), while the detector and kick nodes are at rest. Moving the parking switches to the end of the netlist, another shape of XRHOLD and an up-kick return of 25 nA stall at the same instant, and a return of 50 nA stalls at 386 us instead. The first cut runs the same deck through. A copy of the deck that carries on after the stall gives decay_fall_3ma_v of 1.1558 V in the decay cases, but signoff voids a run with an ngspice error, so the power_good and pg_decay_loaded rows are not measured at tt. With the storage capacitor's 100 nF on the rail of the ramp cases, the same deck runs through at tt.

### Load-step bench start

At ss_cold the loadstep bench gets its operating point from ngspice's transient fallback, with the first cut too. HOLD then starts far from VOUT, and a step at 10 us found the detector unsettled. The first step now comes at 50 us.

With the powered-down start that replaced the transient fallback, VOUT at ff_hot rises to 3.25 V within 1 us, because GATE starts at 0 V, and then falls back through the ladder with its 60 us time constant, reaching 1.2007 V only at about 60 us. The bench therefore printed no figure at ff_hot. The first step now comes at 90 us, and ff_hot gives 1.1315 V and 1.2799 V with PG dropping (`signoff sim` run of the loadstep bench at ff_hot).

### GATE-break margin at 0 C and 3.3 V (open)

The crossings run (`make crossings`, doc/crossings.md) finds the margin with the loop broken at GATE at 37.97 deg with slow devices and 38.27 deg with fast devices and wcs passives, both at 0 C and 3.3 V on the extracted core, against 45 deg. A later `signoff sim crossings/crossings.toml loop --corner ff_wcs_cold_3v3` run on the extracted core gives the same 38.27 deg. The margin falls with load, from 74 deg at no load to 48 deg at 1 mA and 38 deg at 3 mA, where GATE sits at 2.31 V. The FB-break margin at the same crossings is 72.7 deg or more. The case is not confined to 0 C: with the rail at 3.3 V and 3 mA the GATE-break margin stays below 45 deg from 0 to 85 C, and with typical devices it is 42.89, 43.56 and 44.99 deg at 0, 27 and 85 C (`signoff sim` loop runs at tt with vdd 3.3 V on commit 142361e, extracted core), with the FB-break margin at 65.3 deg or more.

Broken at GATE, the loop runs through the pass device onto the 1 nF load, back through Cc into the CC node, and through the cascode XMCASR and the shield onto GATE. Above the output pole the pass device and the load integrate, Cc differentiates and GATE integrates, so the loop gain falls at 20 dB a decade and crosses over near gm_pass Cc / (2 pi C_load C_gate). The next pole is the CC node, where the cascode's source must take the current through Cc, at about (gm + gmb of XMCASR) / (2 pi (Cc + C_CC)). The margin is what that pole and the ones above it leave at the crossover.

The operating points below come from a copy of the loop deck at code 0 and 3 mA, run in ngspice on the schematic with the corner header that signoff writes. Its crossover and margin come from the same copy.

| Figure at 3 mA, schematic | ff_wcs_cold_3v3 | ss_cold_3v3 | ff_hot | ss_cold |
|---|---|---|---|---|
| GATE (V) | 2.305 | 2.164 | 2.341 | 0.652 |
| Pass device gm (mS) | 14.24 | 13.43 | 12.49 | 12.94 |
| Pass device gds (uS) | 63 | 61 | 58 | 327 |
| IBAMP (uA) | 0.876 | 0.873 | 1.376 | 0.811 |
| XMCASR current (uA) | 5.29 | 5.24 | 8.27 | 4.74 |
| XMCASR gm + gmb (uS) | 200 | 197 | 234 | 176 |
| XMCASR gds (uS) | 1.11 | 1.07 | 1.33 | 1.23 |
| Crossover, loop broken at GATE (MHz) | 5.62 | 5.62 | 5.09 | 4.10 |
| Margin, loop broken at GATE (deg) | 41.3 | 40.7 | 54.3 | 58.7 |

At ff_wcs_cold_3v3 and 3 mA the pass gate reads 0.92 pF at 1 MHz on the schematic and 0.69 pF on the extracted core (gate_cap_pf of the loop bench). With VOUT held by a large capacitor, GATE reads 0.96 pF in all at 3 MHz on the schematic, so the amplifier's output adds less than 0.05 pF. With VOUT and GATE both held, the CC node reads 143 uS and 2.91 pF at 5 MHz on the schematic and 150 uS and 3.13 pF on the extracted core, against the 3 pF of Cc. Its conductance is below the cascode's gm + gmb, because NCAS is held only by the 150 kohm of XRNCAS and the cascode gates. The CC node pole therefore sits near 8 MHz, and it takes about 36 deg of the 49 deg that the loop loses beyond 90 deg at the 5.6 MHz crossover. The SHIELDR and NCAS nodes take the rest.

Two things move together at 0 C and 3.3 V. The folding branches follow IBAMP, which is 0.88 uA at 0 C against 1.38 uA at ff_hot, so XMCASR carries 5.3 uA instead of 8.3 uA and the CC node pole falls with its gm + gmb, from 234 to 200 uS. At 3.3 V the pass device has 2.1 V across it and stays saturated, and at 0 C its mobility is highest, so its gm at 3 mA is the largest of any corner and the crossover is the highest. At 1.8 V the pass device is near triode (gds 327 uS) and the crossover drops to 4.1 MHz, which is why ss_cold keeps 58.7 deg at 3 mA. The extracted core reads about 3 deg lower than the schematic, because its smaller pass gate capacitance raises the crossover further. The local crossover thus climbs onto a CC node pole that the low bias has pulled down.

Three sizings were tried, none of which changes the amplifier's structure. Each was checked with `signoff sim crossings/crossings.toml loop --corner ss_cold_3v3,ff_wcs_cold_3v3 --schematic`. Each that met 45 deg there was also run with `signoff sim signoff/jelvreg.toml loop wakeup loadstep --corner tt,ss_cold,ff_hot --schematic`. The two sink attempts also ran the quiescent bench at tt and the startup bench at the three corners, because they raise the amplifier's current. The first cut was run the same way for comparison. Every figure in the two tables below is from the schematic core. No attempt was simulated on the extracted core, because that needs the layout redrawn.

| Attempt | Change | GATE margin at ss_cold_3v3 (deg) | GATE margin at ff_wcs_cold_3v3 (deg) | Least FB margin at both (deg) |
|---|---|---|---|---|
| First cut | none | 40.68 | 41.29 | 69.53 |
| 1 | Cc from 3 to 2.2 pF (XCC 38.3 um by 38.3 um) | 53.94 | 54.56 | 58.00 |
| 2 | Folding sinks from 7 to 10.5 uA (XMSINKF and XMSINKR 60 um, ng=6, XRSINKF and XRSINKR 147 um, 19 kohm) | 47.65 | 48.25 | 69.63 |
| 3 | Folding sinks from 7 to 14 uA (XMSINKF and XMSINKR 80 um, ng=8, XRSINKF and XRSINKR 110 um, 14.3 kohm) | 52.23 | 52.81 | 69.71 |

The sink attempts keep 0.2 V across each sink resistor, so the degeneration of the sinks stays as it was, and the cascode current grows by a little more than the sink current because the input pair's share stays the same.

| Row and figure, schematic | First cut | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| phase_margin, least over loads and codes (deg) | 58.04 at ff_hot | 45.91 at ff_hot | 59.42 at ff_hot | 65.50 at tt |
| phase_margin_gate, least over loads (deg) | 54.33 at ff_hot | 49.24 at ff_hot | 61.19 at ff_hot | 67.80 at tt |
| wakeup settle_us, worst (us) | 8.15 at ss_cold | 6.62 at ss_cold | 6.75 at ss_cold | 7.92 at ss_cold |
| load_step_low vout_min_v at tt and ss_cold (V) | 1.1147, 1.1074 | 1.1009, 1.0902 | 1.1157, 1.1079 | 1.1164, 1.1084 |
| load_step_high vout_max_v at tt and ss_cold (V) | 1.2921, 1.2985 | 1.3100, 1.3192 | 1.2913, 1.2970 | 1.2910, 1.2963 |
| quiescent current_ua at tt (uA) | 40.82 | not run | 47.79 | 54.81 |
| startup vout_peak_v, worst (V) | 1.2326 at ff_hot | not run | 1.2742 at ff_hot | 1.3150 at ff_hot |
| startup settle_error_mv, worst (mV) | 1.058 at tt | not run | 1.324 at ff_hot | 9.624 at ff_hot |

PG falls during the load step in every version. At ff_hot the loadstep bench prints no figure for any attempt, as for the first cut on the extracted core, because its powered-down start has not settled by the first step.

| Attempt | Verdict |
|---|---|
| 1 | Rejected. It meets the crossings with 9 deg to spare, but the FB margin on the ladder current alone falls to 45.9 deg at ff_hot, and both load-step extremes get worse by 14 to 21 mV. |
| 2 | Not taken. It keeps every other row that was run and moves the load-step extremes by less than 2 mV, but its 2.7 deg over the limit is less than the 3 deg that the extracted core lost against the schematic in the first cut. |
| 3 | Best margin, not taken. It keeps the loop and wake-up rows, draws 54.8 of the 60 uA at tt and moves the load-step extremes by less than 3 mV, but the startup overshoot at ff_hot rises from 1.233 to 1.315 V against the 1.32 V limit, and the settling error from 0.7 to 9.6 mV against 12 mV. The cause of that rise has not been analysed. |

The spice files keep the first cut, and the case stays in signoff/pending. Attempt 3 is the change to carry forward once its startup overshoot is understood. In layout/regulator_core.py it changes the XMSINK pattern in amplifier_nmos() from "ABBA" to "ABBAABBA" (four 20 um two-finger units a device), and the RSINKF and RSINKR chains in amplifier_resistors() from four 55 um segments to two. Attempt 2 needs three units a device and segments of 36.75 um. Either change must then be checked on the extracted core at both crossings and at every sign-off corner, with the trim, pg and startup benches included.

With the new amplifier (Load-step response, attempt 8b) the crossings run on commit dd5b58d (`make crossings`, extracted core) gives 37.80 deg at ss_cold_3v3 and 38.15 deg at ff_wcs_cold_3v3, both at 3 mA, and its review found the same on the schematic (fault A3): the 4 pF Cc moves the local crossover to about 7 MHz, onto the CC-node pole, which the larger folding current raised but not by enough at 0 C. Three sizings of the new amplifier were tried with `signoff sim crossings/crossings.toml loop --corner ss_cold_3v3,ff_wcs_cold_3v3 --schematic` and with the loadstep bench at the sign-off corners (`signoff sim`, schematic):

| Attempt | Change | GATE margin at ss_cold_3v3 and ff_wcs_cold_3v3 (deg) | Load steps (schematic) |
|---|---|---|---|
| 8b as kept | Cc 4 pF | 38.2 and 39.0 (review's own runs) | PG held at tt and ss_cold, 1.1541 V and PG falling at ff_hot |
| 9 | Cc 3.6 pF | 43.5 and 44.1 | PG falls at tt (1.1591 V) and ff_hot (1.1487 V) |
| 10 | 0.5 pF from NCAS to VSS, which stiffens the cascode gates | 46.9 and 47.4 | PG falls at tt, ss_cold and ff_hot (1.1602, 1.1633 and 1.1511 V), because the bypass takes a third of the assist's coupling |
| 11 | Cc 3 pF | 50.1 and 50.7 | load_step_low misses at ff_hot (1.1390 V), PG falls at tt |

Each sizing that reaches 45 deg at the crossings gives up the load-step figures that the kept design meets at the sign-off corners, so none is drawn, and the case stays in signoff/pending with attempts 9, 10 and 11 named, after the three sizings of the first cut above. Raising the cascode current further would keep both, but the fast path's share of the quiescent row is already 12.0 uA of the 12 uA allowed.

### Power-good rise at fast devices, 0 C and 3.3 V

At ff_wcs_cold_3v3 the full pg bench (`signoff sim crossings/crossings.toml pg --corner ff_wcs_cold_3v3`, extracted core, about 7 minutes) finds no rising and no falling edge of PG in any of its three slow-ramp cases, so the power_good row is not measured there. A copy of the run deck that writes the ramp waveforms shows PG below 17 mV for the whole 440 us, while VOUT ramps up to 1.212, 1.252 and 1.297 V at codes -16, 0 and +15. The decays give falling edges at 1.1721 V without load and 1.1635 V at 3 mA, both inside the rows.

The short pgtrip bench (`signoff sim crossings/crossings.toml pgtrip --corner ff_wcs_cold_3v3 --samples 0`, schematic) finds its rising edge at 60.1 us, 10 us after VOUT stops at 1.195 V, so it prints no rising threshold. The falling thresholds are 1.1714 V on the slow fall and 1.1546 V on the fast fall. On the 40 mismatch samples 36 of the 80 thresholds lie outside the window. Of these, 23 are missing rising edges printed as 0 V and 13 are rising edges above 1.188 V (up to 1.1949 V).

The miss is neither the comparator's offset nor the end of the short bench's ramp. In a copy of pgtrip with its internal nodes saved, the first stage trips as it should, and X is at 3.08 V by 40 us with VOUT at 1.185 V, which turns MX off. Y must then be pulled low by the second-stage sink XMSINK against the weak pull XMWP. At 0 C the sink follows the low bias and carries 224 nA, and at 3.3 V with fast devices the weak pull also carries 224 nA. With the rail held at 3.3 V for 260 us in the same copy, Y settles at 0.85 V, which keeps the PG inverter on VOUT low. In pgtrip the rail starts to fall at 55 us, which starves the weak pull, so Y drops and PG rises 5 us later. The pg bench holds its rail at 3.3 V for the whole ramp, so PG never rises there. The rising edge of the power_good row therefore misses at this crossing on both benches. A fix needs a sink that beats the weak pull at a cold, high rail, which is a change of the comparator, and the case stays in signoff/pending.

The weak pull-up XMWP was lengthened from 80 um to 160 um, which halves it to about 20 nA at 2.4 V and 112 nA at fast devices, 0 C and 3.3 V, so the sink beats it two to one there. It still wins once IBPG is gone, because the sink's current then goes with it. With the change, the pg bench at ff_wcs_cold_3v3 gives rising and falling edges at 1.1686 to 1.179 V and a loaded decay edge at 1.1635 V, and pgtrip on 40 samples gives 1.1639 to 1.1874 V and a fast falling edge of 1.1466 V or more (`signoff sim` runs of crossings/crossings.toml). At the sign-off corners the pg figures moved by at most 0.5 mV (1.172 to 1.1769 V at tt, 1.171 to 1.1758 V at ss_cold, 1.1728 to 1.178 V at ff_hot) and the pgtrip figures on 40 samples by at most 0.5 mV, and pgtrip at the other three crossings stays within its rows.

## Bias and power-good

### Bias start-up on a rail ramp
The first start-up held its sense node high only through the EN switch. With EN tied to the rail that switch never conducts, so on a 1 us ramp the node started at 0 V and waited for the 4 nA pull-up (ss_cold, 1.8 V). The kick came 5 us late, and BIASOK was high before any current flowed. A second try sensed the pMOS side of the core instead. It failed because PB lags the rail during a fast ramp, so the pMOS copy conducted a few nA in the zero state, tripped the sense and released the kick at once. The sense now looks at the nMOS side (NB), which stays at 0 V in the zero state, and a 75 fF cap_cmim from VRECT lifts the sense node with a fast ramp. The bias then starts within 1 us of a 1 us ramp and within 0.1 us of an EN edge at every corner.

### Bias line sensitivity
With 2 um nMOS the core current rose 15% from 1.8 to 3.3 V, because MN2 sees the rail on its drain while MN1 sits at one gate-source voltage. At 4 um the rise is 7%.

### Power-good offset from the second stage
The first comparator drove an nMOS second stage from X. That stage switched with X near its own threshold, far below XD, so the 1 um input pair ran at unequal drain voltages and the threshold sat 13 mV low at VOUT, moving with the corner. The second stage is now a pMOS equal to the mirror diode, so it switches with X near the XD level, where the pair is balanced. The thresholds then agree within 2 mV over tt, ss_cold and ff_hot.

### Power-good delay at a 30 mV/us decay
With a 0.5 uA tail and a large mirror the comparator fell 0.6 to 1.0 us after the divider crossed VREF, and VOUT had reached 1.128 V at ss_cold. The tail is now 1.0 uA and the mirror and second-stage devices are 2 um by 1 um, which cut the delay to 0.3 to 0.5 us. The static thresholds were also raised by 5 mV (rising 1.174 V, falling 1.165 V), which the unloaded window allows. The loaded fall is now at 1.157 V or above.

### pg testbench convergence
ngspice stopped with a collapsed time step at PG edges of the slow-ramp cases, at different edges on different corners. Three changes made the testbench run at every corner: the ramp cases take the rail from the source through 1 ohm without the storage model, the PG inverter on VOUT is weak (0.5 um by 2 um), and Y carries a 50 fF wire load. The ramps and the decays also run as two transients, so that the decay cases are held still while PG switches in the ramp cases. A .ic pre-charge failed at ss_cold, where the operating point did not converge and the rails started at 0 V. A pre-charge source on a switch replaced it.

### Start-up overshoot from the bias kick

The kick switch pulled PB to VSS with nothing to limit its current. MP1 then ran with the whole rail across it and charged NB far past its final level before MSS could pull SENSE low. On the wake-up bench at tt, NB reached 0.83 V against its final 0.56 V, IBAMP peaked at 32 uA and stayed above 2 uA for 350 ns. On the 1 us rail ramp at ff_hot the kick acted while the rail was still low, so IBAMP peaked at 4.7 uA and stayed above 2 uA for 770 ns. NB then relaxes slowly because its node carries the gates of MN2, MN1 and all the sinks. The amplifier copies IBAMP into its tail, so VOUT ramped at about 3 V/us and peaked at 1.446 V at ff_hot and 1.390 V on the wake-up bench at tt.

The kick path now ends in a 1.0 Mohm rhigh (XRK) below the EN switch, which degenerates both kick devices. The kick is about 1.3 uA at 2.4 V and 27 C, 2.0 uA at 85 C and 1.0 uA at 0 C. NB now rises at a bounded rate and passes its final level by at most 34 mV after an EN edge and 4 mV on the fast ramp. IBAMP peaks at 1.64 uA at tt and 2.22 uA at ff_hot on the wake-up bench, and at 1.66 uA on the fast ramp at ff_hot. The startup row now reads 1.235 V at ff_hot, 1.220 V at tt and 1.221 V at ss_cold, and at tt and ss_cold the 1 ms ramp sets the figure. The wake-up bench shows no overshoot at any corner, and its ramp slope fell from about 3 V/us to 0.8 to 1.5 V/us.

The bias starts more slowly after an EN edge. IBAMP reaches 90% of its final value 0.75 us after EN at tt and 1.08 us at ss_cold, and the wake-up settling time at ss_cold rose from 6.35 us to 7.09 us. The planted fault with the kick drain on NB still holds the core at zero current at every corner.

A long kick device driven from SENSE (0.5 um by 40 um) started the bias only about 11 us after the 1 us ramp at ss_cold. SENSE follows the ramp only through its capacitor and the starved pull-up, so it sat near 1.0 V on the 1.8 V rail and left the long device almost no overdrive. The same long device used as the EN switch started the bias at every corner, but the operating point of the pg bench then took 38,000 iterations with gmin and source stepping, and the ramp transient stopped with a collapsed time step.

A current-limited kick can make the first operating point with EN high harder to find. On the pg bench at tt it took 952 iterations before the change and from 843 to 6,980 with the resistor versions tried, depending on the netlist's exact form. The same devices with and without blank lines between them gave 1,066 and 6,980 iterations. The slow-ramp and decay cases of the pg bench can also stop with a collapsed time step at a PG edge while the bias is completely still. The resistor placed between the two kick switches (680 um) stopped that way in the decay at ss_cold on the pg bench as it stood before the storage ESL was damped, and the resistor below the EN switch at 680 um stopped at a falling PG edge in the ramp at ss_cold. The version kept passes pg at tt, ss_cold and ff_hot on the current bench, and the earlier version with the resistor between the switches now passes at ss_cold too. Any netlist change can move these stalls, so the pg bench should be rerun at every corner after each change to a block that it includes.

The new device shifts the fixed-seed mismatch draws of the devices after it, so individual trim samples change. The 40-sample trim bench at tt passes with a worst error of 0.285%. The pg bench at ss_cold needs 123 s of CPU against 90 s before.

### Power-good tail headroom and matching

At ss_cold with VOUT at 1.17 V the comparator's tail node sat at 22 mV and its device was in triode, so the tail carried 0.425 uA against a 0.409 uA reference instead of twice it, and the second stage lost its 2 to 1 margin over its sink. The short pgtrip bench, which drives VOUT and the rail directly so that it can run on mismatch samples, gave a 6.4 mV sigma on the rising trip at tt, a worst rising trip of 1.1881 V and a worst fall at 30 mV/us of 1.1397 V, both outside the window. The 2 um2 mirror devices and the 40 um2 pair set that sigma in about equal parts.

The pair is now 240 um by 0.6 um (W/L 400, 144 um2) and the mirror 8 um by 2 um. The tail runs at 1.5 uA from a reference diode twice as wide as before, which keeps both in weak inversion. The tail node now sits at 40 mV at ss_cold and carries 0.95 uA, 78% of its 1.23 uA target, and the second stage beats its sink 2.4 to 1 there. The sigma on the rising trip is 3.3 mV at every corner.

### Power-good delay after the larger pair

The larger pair and mirror slowed the fall at 30 mV/us. With a 200 um by 1 um pair, an 8 um by 2 um mirror and second-stage device and a 1 uA tail, PG fell 25 mV below its static threshold at ss_cold, against 10 mV before. The first stage is limited by its gain there, because X must slew from near the rail down to the XD level while DIV passes VREF at only 15 mV/us. The tail was raised to 1.5 uA, the second-stage pMOS was made 4 um by 1 um (its mismatch is divided by the first stage's gain), and the hysteresis resistor was cut from 10 kohm to 1 kohm, which lifts the static fall by 4 mV. The comparator's own delay still gives about 7 mV of hysteresis on the slow ramps.

A second-stage sink cut to 0.125 uA was also tried. At 3.3 V and 85 C the weak pull-up (about 180 nA) then held Y at 1.8 V, so PG never rose in the pg ramps at ff_hot. The sink stays at 0.25 uA.

### Short power-good bench

The first version of pgtrip stepped the rail from the supply down to 1.2 V in 2 us. The wide pair's gate-drain capacitance then pulled DIV down by about 15 mV and PG fell with VOUT still at 1.195 V. The rail now falls at 30 mV/us, as it does at 3 mA on the storage capacitor. The bench's fall at 30 mV/us comes 5 mV lower than the full pg bench's decay at 3 mA with the same circuit (1.1541 V against 1.1594 V at tt before the change), because its VOUT turns down abruptly at 1.2 V.

### pg operating point at ss_cold

At ss_cold the operating point of the pg bench failed gmin and source stepping and came only from ngspice's transient fallback. Node hints (.nodeset) for each case's output, feedback node and PG level made gmin stepping converge on the schematic, but not once the bench selected KLU for the extracted core. Both runs of the bench now start powered down (uic) from a state that the bench sets: every node at 0 V and the storage capacitors of the decay cases charged to the supply. The cases start up within 20 us, and every edge is taken after that. The rail that the three ramp cases share carries the storage capacitor's 100 nF and the ramps run with a maximum step of 0.5 us, because ngspice otherwise stalled on that rail at a PG edge at tt.

The loadstep bench starts the same way, with its storage capacitor charged, because its operating point at ss_cold also came from the transient fallback.

### Inline comments on device lines

signoff reads a `*` after a device as part of the line, so a size comment written that way was taken as the subcircuit name. Comments after a device now start with `;`, which ngspice and signoff both treat as a comment.

### Chain rail at the fast corner

The chain testbench first aimed the rail at the corner supply and let a peak detector cap the coil's differential peak at 3.3 V. At ff_hot the rail started at 3.3 V and had to fall about 0.4 V through a 1 mA load, which takes longer than the 30 us run, so the rail was still drifting and no figure was printed. A later version held the rail at 2.85 V, which left the macro untested with the carrier between 2.85 and 3.3 V.

The rail target is now the corner supply or 3.25 V, whichever is lower, and the testbench starts the storage capacitor at that target. The coil is no longer capped, because the bridgestress bench judges the bridge devices with the rail at 3.3 V and 3 mA. The testbench prints the coil's differential peak as coil_peak_v (2.84 V at tt and 3.69 V at ff_hot, schematic, `signoff sim` chain runs). At ff_hot the rail is held at 3.255 V and the output error is 0.38 mV. It prints no output figures when the rail is more than 50 mV from its target.

### Comparisons in control scripts

In ngspice control scripts `<` and `>` redirect input and output outside `if` and `while`. A `stop when` condition written with `<` was therefore ignored, and the comparisons in `let`, `meas` and `stop` lines now use `lt` and `gt`.

### Trim testbench run time

The trim bench first took every point as a separate operating point, and each needed gmin stepping through the rppd ladder (0.6 s a point, 40 s a sample). It then measured the code range ends, estimated the code from them, measured the codes around the estimate and held the chosen code through DC sweeps of rail and load at each temperature (about 17 s a sample on the schematic).

On the extracted core that took 53 s a sample, and the operating points became fragile. In a run of 40 samples at tt, 3 samples failed because one operating point of the code search did not finish within 600 s, although gmin stepping, source stepping and the transient fallback were all tried. A netlist with the parallel fingers merged failed on 23 of 40 samples in the same way. The bench now takes no operating point. Each deck is a transient from a powered-down start (uic), with the rail ramped up and the trim pins, rail and load stepped as PWL staircases through plateaus of 25 us, and VOUT is read at the end of each plateau. A plateau whose output still moves by more than 20 uV in its last 5 us fails the sample. With 3 uV, 16 of 40 samples at tt failed at 85 C on the step from 2.4 to 3.3 V at no load, where the output still moved by up to 7.3 uV. The powered-down start has its own hazard. In one sample at ss_cold (sample 25) the run at 0 C stopped with a collapsed time step 1.1 us into the 5 us rail ramp. A run that stops that way is repeated on a rail ramp of 8 us and then 13 us, and that sample then settles normally. On one sample at tt the figures agree with the operating-point bench within 8.6 uV on the extracted core and 6.3 uV on the schematic. The hold sweep keeps the ends and the trim point of each range (1.8, 2.4 and 3.3 V by 0, 1 and 3 mA at 0, 27 and 85 C), because the output moves monotonically with rail and load. The worst points of the earlier 6 by 4 grid in the runs read here lay at its ends (0 C, 1.8 V, 0 mA and 85 C, 1.8 V, 3 mA).

### Simulation time on the extracted core

On the extracted core the chain bench had not finished after 20 minutes, against about 6 minutes on the schematic. The number of time points was the same, but the matrix factorization took 170 times longer, because the wiring capacitance couples many nets and the default solver fills the matrix in. KLU cuts that to about a sixth of the whole run, and the chain took about 17 minutes at tt. The chain now also starts the coil's EMF near its steady value for each rail target and runs 20 us instead of 30 us. At tt the rail had stayed within 3 mV of its target from the start, and at ss_cold and ff_hot the 20 us runs held it at 1.8016 and 3.2692 V, within the 50 mV that the bench requires. The chain, pg and loadstep benches select KLU in their own decks. It is not set for the whole configuration, because its operating points with gmin stepping failed on the trim decks, and because it breaks .noise.

The startup, wakeup, quiescent and offstate testbenches select KLU too. Each starts from a state that the testbench sets. Startup, quiescent and offstate start from an unpowered rail, and wakeup starts from the disabled macro on a storage capacitor charged by .ic, whose operating point converges with dynamic gmin stepping under either solver. The dropout testbench keeps the default solver, because with KLU its operating point at 2.4 V failed both kinds of gmin stepping at tt and came only from source stepping. It runs with a maximum step of 0.1 us instead of 20 ns. The output is flat within 1 uV in both averaging windows (20 to 30 us and 90 to 100 us), and its excursion of up to 4 mV after the rail edge has died away by 80 us. The five testbenches were run before and after at tt, ss_cold and ff_hot with `signoff sim` on the extracted core, two runs at a time. No printed figure moved by more than 0.03% (the wake-up ramp slope at tt, 1.5706 against 1.571 V/us). Of the figures that rows judge, only settle_us of wakeup moved, from 3.2897 to 3.2896 us at ff_hot. The whole CI run has not been repeated with these testbenches.

| Testbench | Change | CPU time a run before (s) | CPU time a run after (s) |
|---|---|---|---|
| startup | KLU | 188 to 253 | 53 to 60 |
| dropout | maximum step 0.1 us | 150 to 224 | 43 to 77 |
| wakeup | KLU | 144 to 166 | 39 to 52 |
| quiescent | KLU | 164 to 201 | 56 to 58 |
| offstate | KLU | 107 to 136 | 52 to 55 |

### CI time with the model benches

The clean-clone CI run of commit 93defab took 38 min 18 s, with the model and steps benches added. The chain started only after 16.8 min, because signoff queues the runs in the order of the locked rows and the 120 trim samples come first, and it then ran 790 to 912 s of CPU time. The steps bench swept the ladder with DC operating points, which took 379 s at ff_hot and again in the ladder fault's run at the end. Three changes followed. The ladder is now stepped through its codes in a transient from uic with KLU (28 s at ff_hot, table differences within 3 uV of the DC sweep at tt once the start has had 30 us to settle). The plateau transients of the trim and model benches select KLU, which gave the same figures to 1 uV on a sample at tt and cut its sweep from 40 to 33 s of CPU time. The chain runs with a relative tolerance of 1e-3 instead of 1e-4, which gave 368 to 379 s of CPU time and the same figures within 0.003 mV (vout_error_mv 1.026, 0.907 and 0.554 at tt, ss_cold and ff_hot against 1.025, 0.91 and 0.554, ripple_mvpp 0.005, 0.013 and 0.006 against 0.005, 0.013 and 0.007, from `signoff sim` runs of a copy of the deck). A larger maximum step did not shorten the chain or the trim sweep, because the error control and not the maximum step sets most of their steps. The clean-clone CI runs of commits 1125776 and 82587f0 then took 25 min 56 s and 28 min 47 s, with the chain starting after 13.4 and 15.8 min.

### Solvers and operating points on the redrawn core

The first clean-clone CI run of the redrawn core (of commit 54145f1, stopped before its end) found three testbenches that the new extracted netlist broke, although every figure that they judge had been met on the schematic.

- The plateau transients of the trim and model benches stopped in their first 2 ns under KLU, with the time step collapsing on VRECT. The same decks ran on the default solver, and without the wiring capacitances under KLU. A deck that stalls this way within its first 10 ns now runs again on the default solver (model/plateaus.py), which costs about 30% more CPU time on that deck.
- The pg bench, whose five cases each hold an extracted core, took steps near 60 ns through its slow ramps under KLU and had not finished after 20 minutes of CPU at any corner, with reltol of 1e-3 as well. On the default solver it takes the 0.5 us maximum step after the first 20 us, so it runs without KLU now.
- In the clean-clone CI run of commit 73a7964, which passed in 39 min 23 s, the startup bench under KLU took 939 s of CPU at ff_hot and was the last bench to finish. On the default solver the same deck gives the same figures (vout_peak_v 1.2414 V and settle_error_mv 1.867 at ff_hot, 1.2389 V and 0.877 at ss_cold) in about 4 minutes, and the planted bias fault still leaves bias_ua at 5e-5 uA at ff_hot (`signoff sim` runs on a copy of the tree), so the startup bench runs without KLU too. The whole CI was not run again after that change.
- The operating points of the chain (all corners) and of the model bench's noise run failed or went astray at ss_cold: the chain's fell back to a transient operating point that left the rail at 4.07 V with the carrier stopped, and the noise run converged at VOUT 1.024 V. Both decks now start Newton with GATE near its level at 1 mA (0.9 V and 0.95 V below the rail), from which both converge at every corner.

### Time step at the power-good falling edge

At ss_cold the unloaded rail decay stopped with 'timestep too small' on the rail node at the instant PG fell, where the hysteresis switch makes the comparator regenerative, so the row had no falling edge. A 10 ohm resistor across the 0.5 nH ESL of the storage model cured it. It damps the ESL only above about 3 GHz and leaves the model unchanged at the carrier and below. A maximum step of 0.5 us instead of 2 us also cured it, at about twice the CPU time, and both gave the same falling edge (1.1644 V).

### Time step at the pre-charge release and in the decays

With the rectifier's divider at half its current, the pg testbench's decays stopped with 'timestep too small' at ff_hot, on the loaded rail about 2 us before PG fell. A 1 us maximum step cured ff_hot, but then tt stopped at the release of the pre-charge switch (60.05 us) and ss_cold at the unloaded case's PG edge (1.526 ms). Copies of the deck that run only the decays reproduced each stop in a minute or two. Small changes moved the stops rather than removing them: with the ESL shorted and a smooth release together, ff_hot still stopped with 2 us steps and ss_cold with 1.5 us steps, and a tighter truncation error test alone still stopped at the switch's release.

The pre-charge is now a conductance of v(RELEASE) siemens, which follows the release ramp from 1 S to zero where the switch model jumped from 1 ohm to 1 Tohm, and the decays run with trtol=1 instead of the default 7. With both, the decay-only decks passed at tt, ss_cold and ff_hot with 1, 1.5 and 2 us maximum steps (nine runs, loaded falls within 0.1 mV of one another at each corner), and the whole testbench gives 1.1642, 1.1624 and 1.1649 V for the loaded fall against 1.1641, 1.1623 and 1.1649 V in the CI run of commit 73a7964. The ramps keep the default trtol.

## Error model and production trim

### Production trim from one measurement

The trim bench used to search the codes (both range ends, then the codes around the estimate), which a tester cannot afford and which left the production method untested. model/trim.py now measures VOUT once at code 0 (27 C, 2.4 V, 1 mA), predicts every code's output with the step table in model/step_table.csv, picks the nearest, and accepts the part if the output measured at that code lies within half the local step plus 0.6 mV of 1.20 V. The 0.6 mV is the step-table share of the trimmed-output budget. The trim bench calls the script on its own measurements, so the trimmed_output row tests the production method, and a project row (trim_verified) requires every sample to pass the verification. Before the change, the logs of the 120 trim samples of the clean-clone run of commit 50e1713 were read again with the table: the table's code was one that the old search had measured in every sample, and its output lay within 1.33 mV of 1.20 V against a window of 1.85 to 1.90 mV. The new bench takes two transients a sample instead of three. In the clean-clone CI runs of commits 1125776 and 82587f0 every one of the 120 samples passed the verification, and the worst trimmed error was 0.307% at tt, 0.211% at ss_cold and 0.287% at ff_hot.

### Step table

The table is the ladder alone in the extracted core at tt and 27 C, written by `make step-table`. The steps bench takes it in two transients. The first holds VOUT and the high trim pins at 1.20 V for every code. The second holds them at 1.20 V times each code's ratio from the first, which is the output that the closed loop settles at (1.163 to 1.241 V), because the nMOS trim switches have their gates at VOUT and their on-resistance follows it (see Ladder gain at each code's own output). A third transient, run once at tt, moved the table by at most 0.008 mV more, so the bench stops after two. The step_table row then compares the second transient with the committed table.

The second transient holds each code for 2 us instead of 0.5 us, with the time step limited to 100 ns. Cc carries the VOUT staircase into the disabled amplifier, whose slow internal nodes lag it and pull FB. At 0.5 us a code this lag tilted the table by about 0.02 mV at each end (tt, against 4 us a code). On the schematic core with Cc returned to ground instead of VOUT, the length of a code made no difference. Note that this coupling depends on the amplifier, although the ladder's DC ratios do not.

Against the old table, which was taken at 1.20 V for every code, the new table is higher at every positive code, by up to 0.596 mV at code +15, and differs by at most 0.070 mV at the negative codes (lower at code -8). At tt a step raises the output by 2.11 to 2.97 mV, against 2.09 to 2.91 mV before. The smallest step is from code -1 to 0, where every switch changes state, and the largest from +14 to +15.

The figures below come from `signoff sim signoff/jelvreg.toml steps --corner CORNER` on the extracted core at commit 0cb93c5. The CPU time is that of the two transients and varies by up to a quarter with the load of the shared machine (31 and 39 s in two runs at tt).

| Corner | table_error_mv and its code | Steps at 1.20 V | Corner against table at code +15 | CPU time |
|---|---|---|---|---|
| tt | 0 (the table itself) | 2.105 to 2.965 mV | 0 | 31 s |
| ss_cold | 0.4748 (code -16) | 1.959 to 2.962 mV | -0.162 mV | 38 s |
| ff_hot | 0.3134 (code -16) | 2.204 to 2.968 mV | +0.103 mV | 37 s |

The corners differ from the table because the switch resistance follows the devices and the rppd follows the resistor corner. The worst code at ss_cold and ff_hot is still code -16, which closes no switch and therefore does not depend on VOUT, and the figures are within 0.003 mV of those with the old bench and table (0.475 and 0.311 mV in the clean-clone CI run of commit 82587f0). At code +15 the corners now lie closer to the table than before (-0.321 and +0.208 mV). The old bench took 14 to 18 s a corner with its one transient (`signoff sim` on commit 4c333bb). With the ladder changes of the planted fault segment2_three_units in the layout and the schematic, the bench reads 3.878 mV at tt. The trim and model benches, which read the table, and `make model-records` were not rerun with the new table.

### Poly resistor noise

In .noise at tt and 27 C, an rppd unit (2 um by 8.5 um, 1133 ohm) reads 4.49 nV/rtHz against 4.33 nV/rtHz from 4kTR, and an rhigh resistor (2 um by 10 um, 7163 ohm) 11.19 against 10.90 nV/rtHz, flat from 1 to 10 kHz. Both therefore make thermal noise, 3 to 4% above 4kTR, and no flicker noise. The model bench repeats this check at each corner and fails if either is more than 5% away.

### Output noise

The .noise estimate at code 0 and 1 mA is 590 to 620 nV/rtHz at 10 kHz and 203 to 209 uV rms from 10 Hz to 100 kHz over the three corners (model bench). The density is flat from about 1 kHz to 200 kHz, so thermal noise dominates the band, and flicker noise only below about 1 kHz. At FB that is about 300 nV/rtHz, which is the order of the thermal noise of an input stage whose transconductance is only about 6 uS, as the crossover with a 3 pF Cc requires. The contributions were not broken down by device. A quieter amplifier would need a larger gm1 and therefore a larger Cc, which the GATE-break margin and the load-step response leave no room for, and the specification sets no noise limit.

### Ladder sweep at ff_hot

The ladder alone is a DC sweep of the code with the amplifier disabled, the pass device off and VOUT forced. At ff_hot the sweep of three temperatures takes 93 s of CPU time against 15 s at tt. The cause was not examined. The steps bench sweeps at 27 C only.

### Calibration apart from comparison

The model bench calibrates the model on runs that it does not compare. The ladder gain comes from the ladder alone at every code, and the offset, line and load terms from 15 closed-loop runs at code 0 (the trim point of 2.4 V and 1 mA, 1.8 and 3.3 V at 1 mA, 0 and 3 mA at 2.4 V, each at 0, 27 and 85 C). The comparison then runs the closed loop at 18 points at each of 0, 27, 50 and 85 C, 72 in all. The trimmed code runs at the four corners of the rail and load range, which calibration never visits, and at 2.0 V with 2 mA and 2.8 V with 0.5 mA. Each of codes -16, -8, +8 and +15 runs at the trim point, at one corner and at one point between the calibration rails and loads. The bench fails if a compared point is one of the calibration runs. Because the loop settles slowest at no load, no rail step in the sequence exceeds 0.9 V and the only rise into no load is 0.5 V. A first order with a 1.5 V rise at no load left a plateau moving by 22.4 uV in its last 5 us at ss_cold and 0 C, against the 20 uV that the bench allows.

Besides agreement_mv, the worst of all 72 points and the figure that model_agreement judges, the bench prints spread_code_mv, the worst at codes -16, -8, +8 and +15, and off_grid_mv, the worst at 50 C or at a rail or load between the calibration values. A model that ignored the code would miss code +15 by about 41 mV, the table's 3.4%. The rail and load terms are at most 0.03 mV/V and 0.03 mV/mA, so the comparison cannot tell their interpolation from a constant.

Figures on the extracted core, from `signoff sim signoff/jelvreg.toml model --corner CORNER` on commit 4b02b09, one corner or two at a time:

| Corner | Trimmed code | agreement_mv and its point | spread_code_mv | off_grid_mv | CPU time a run |
|---|---|---|---|---|---|
| tt | -1 | 0.0988 (code +15, 85 C, 1.8 V, 3 mA) | 0.0988 | 0.0684 (code -1, 50 C, 1.8 V, 3 mA) | 145 s |
| ss_cold | 0 | 0.0898 (code +15, 85 C, 1.8 V, 3 mA) | 0.0898 | 0.0699 (code +15, 0 C, 2.8 V, 2 mA) | 161 s |
| ff_hot | -1 | 0.1516 (code +15, 85 C, 1.8 V, 3 mA) | 0.1516 | 0.1068 (code -1, 50 C, 1.8 V, 3 mA) | 134 s |

The CPU time is that of the whole bench, of which the comparison takes 49 to 66 s. Before the change the bench took 95 s at tt and 113 s at ff_hot in runs of the same kind. The worst points lie at 1.8 V and 3 mA, where the model leaves out the interaction of rail and load. `make model-records` has not been rerun, so doc/curves/code_table.csv and doc/curves/model.csv still come from the earlier model.

### Ladder gain at each code's own output

The first comparison at the spread codes put the model below the transistors by up to 0.66 mV at code +15 and 0.31 mV at code +8, and above them by 0.08 mV at code -8 (tt), while the trimmed code agreed within 0.11 mV. The ladder alone had been measured with VOUT and the high trim pins at 1.20 V for every code, but in the closed loop both sit at the code's own output, 1.163 to 1.243 V. The trim switches are nMOS with their gates at VOUT and their channels near ground, so their on-resistance falls as VOUT rises, and the gain rises at the codes that close switches above 1.20 V. Code -16 closes none and showed no such error. The model bench now forces VOUT and the high pins at 1.20 V times each code's step-table ratio, in the same transient and at about the same CPU time. The first code's level is also held through the 30 us start, because a 37 mV step of VOUT at the first code's edge left FB unsettled at ff_hot and 85 C. The error at the spread codes fell to at most 0.15 mV.

The production step table is still taken with VOUT at 1.20 V for every code, so it carries the same error. Against the ladder at each code's own output it is 0.583 mV low at code +15 at tt and 27 C (model bench, commit 4b02b09), most of the 0.6 mV table allowance of the verification window. The steps bench and the table were left as they are.

## Layout of the regulator core

The regulator core is drawn by layout/regulator_core.py, which takes the kit's KLayout PCells for the devices and places them with gdstk. `make layout` writes build/gds/regulator_core.gds, `make layout-plot` redraws doc/regulator_core_layout.png, and `signoff run signoff/regulator_core.toml --only drc,lvs` checks the block in about 20 seconds. The core is laid out in four rows with a routing channel above each row and one below the last:

| Row | Contents |
|---|---|
| pMOS | pass device, VRECT well (enable, shutdown and bias devices, mirror loads), one well each for XMPCASF and XMPCASR, TAIL well with the input pair, VOUT well with the MSB inverter pMOS |
| nMOS | cascodes, shields, folding sinks, reference, shield stack, enable devices, MSB inverter nMOS and trim switches |
| ladder | the 77 rppd units in series order, with two dummies at each end |
| passive | amplifier resistors as straight segments in series, and Cc |

The input pair is eight two-finger units in the order ABBAABBA, the folding sinks are ABBA and the mirror loads ABBAABBAABBA, each with a dummy unit at both ends. Every pin runs on Metal2 to a Metal3 track of its net in the channel on its side, and nets that reach more than one channel join on a vertical Metal4 trunk. A device added to the error amplifier goes into the list of its well in the script, and its nets are routed with the rest. Long resistors are drawn as straight segments, which LVS merges back into the schematic's single device.

The pass device (24 fingers of 20 um) has a Metal2 strap along each source and drain finger, with a Via1 every 0.5 um, and each finger has its own Metal2 stub into a Metal3 bus, VOUT above the row and VRECT below it. Each stub lands on its bus through a column of eight Via2. A bus is 4 um wide over the pass device's stubs alone (x = 3.4 to 23.4 um for VOUT, 2.6 to 24.3 um for VRECT) and continues as a 0.4 um track to the few small devices that share its net, such as the MSB inverter pMOS on VOUT and the amplifier wells on VRECT. The VOUT and VRECT pins are each drawn once, as a 4 um square in the middle of the pass device's stubs (x = 13.4 um), and the load and the rail must connect there. The sense trunk below crosses the VRECT pin on Metal4, so a via stack from above must land on the pin beside it.

The ladder top and the bottom plate of Cc reach VOUT through a sense wire of their own, a Metal4 trunk at x = 13.4 um that joins the VOUT bus only under the pin, through two Via3. The load current therefore never flows in the wire that the loop senses. The script routes the sense wire under its own name, VOUT_SENSE, but it labels nothing with that name, so the extraction and LVS see a single net VOUT, as in the schematic. The pins are placed by the pass device's bus stubs and not by row positions, so devices added to the amplifier's well lists, such as a load-step fast path, move neither the pins nor the sense tap.

The SG13G2 Process Specification (Section 2.15, Maximum Current Densities) gives the limits below, for 11 years at 105 C, so they hold with margin at 85 C.

| Layer | Limit | Load at 3 mA |
|---|---|---|
| Metal3 bus (2 mA/um) | 8 mA for the 4 um bus | 3 mA at the pin, 1.5 mA on either side |
| Metal2 stub, 0.3 um wide (0.6 mA for 0.2 to 0.3 um) | 0.6 mA | 0.25 mA (3 mA over 12 drain fingers) |
| Via2 (0.4 mA each), eight per stub | 3.2 mA | 0.25 mA |
| Via1 (0.4 mA each), 40 per finger | 16 mA | 0.25 mA |
| Contact (0.3 mA each), 58 per finger | 17 mA | 0.25 mA |
| Metal4 sense trunk, 0.4 um wide (2 mA/um) | 0.8 mA | 20 uA (ladder) |
| Via3 (0.4 mA each), two at the tap | 0.8 mA | 20 uA (ladder) |

The Metal3 rule of 2 mA/um sets the bus width, which must be at least 1.5 um for 3 mA.

### Wiring drops at 3 mA

The extraction is capacitance only, so the resistive drops of the drawn wiring are worked out here by hand from the geometry that `make layout` draws. None of them is simulated. The SG13G2 Process Specification gives the sheet and via resistances below (Section 2.13, Resistances, Line Width Deltas, Temperature Coefficients, and Section 2.14, Contact & Via Resistances). The worst case takes the maximum at 27 C and raises the metals by their temperature coefficient to 85 C. No temperature coefficient is given for the vias.

| Layer | Target, 27 C | Maximum, 27 C | Maximum, 85 C |
|---|---|---|---|
| Metal2, Metal3, Metal4 | 88 mohm/sq | 103 mohm/sq | 124 mohm/sq (TC1 3500 ppm/K) |
| Via1, Via2, Via3 | 9 ohm per cut | 20 ohm per cut | 20 ohm per cut |
| Contact on pSD-Activ | 17 ohm per cut | 22 ohm per cut | 22 ohm per cut |

Each interior drain or source finger carries 0.25 mA. Its Metal2 strap collects the current evenly over the 19.9 um finger, which counts as half its length, and the stub then runs 5.2 um (drain) or 10.0 um (source) to the first Via2 on its bus. The bus carries the current of six stubs on either side into the pin, 7.9 mA um in all. The Metal1 under each strap is left out, which errs on the safe side.

| Path | Typical | Worst |
|---|---|---|
| Drain finger to the VOUT pin (contacts, Via1, 50.5 squares of Metal2, eight Via2, bus) | 1.7 mV | 2.7 mV |
| VRECT pin to a source finger (59 contacts, 66.5 squares of Metal2, the rest as above) | 2.0 mV | 3.1 mV |
| of which the VRECT bus itself | 0.17 mV | 0.25 mV |
| VOUT pin centre to its edge, 1.5 mA over half the 4 um square | 0.07 mV | 0.09 mV |
| Sense wire at the ladder's 20 uA (two Via3, 248 squares of Metal4, Via3, 27 squares of Metal3, Via2, 6 squares of Metal2, Via1) | 1.1 mV | 2.1 mV |

The drain and source drops, 3.7 mV typical and 5.8 mV worst in all, come out of the dropout headroom, inside the loop. At the pin, only the bus between the sense tap and the point where the load lands is left, which is at most 0.09 mV at 3 mA, or 0.03 mV/mA of load regulation. Before the sense wire, the pin ran along the whole 271 um VOUT bus, and the drop from the ladder tap to its far end was 17 to 20 mV. The ladder's own current through the sense wire raises VOUT by a fixed 1.1 to 2.1 mV at every code and load. The production trim measures VOUT at the pin, so it removes this offset with the rest of the code-0 error. Its metal part drifts by about 0.15 mV from 0 to 85 C.

### Estimated wire loads in LVS

The first LVS run refused the schematic because its estimated wire loads (cw_cc, cw_gatepass, cw_vout) are ideal capacitors, which can't be drawn. They were removed from spice/regulator_core.spice, because the extracted netlist now carries the wiring capacitance.

### Via pads below the minimum metal area

The first DRC run found two Metal3 and two Metal4 pads of 0.3 um by 0.3 um in the via stacks that bring the plates of Cc down to Metal2, below the minimum area of 0.144 um2 (M3.d, M4.d). Every via stack now has pads of 0.3 um by 0.5 um.

### Stubs crossing in a channel

The first routing found no place for a gate stub of NCAS from the nMOS row, because the pass device's source stubs, one every 1.76 um, cross the same channel from above. The tracks of each channel are now ordered so that nets fed from the row above run high and nets fed from below run low, and a stub is kept clear only of the stubs whose vertical extent overlaps its own.

### Operating points of the extracted core

On the extracted core, the loop testbench at tt found its first operating point but then failed dynamic gmin stepping, true gmin stepping and source stepping at code -16 and 10 uA, with singular-matrix warnings on the joints between resistor segments and inside the rppd models. The fallback transient operating point had not finished after 5 minutes, in two runs. The one operating point that did converge put VOUT 2.8 mV below the schematic's. The schematic converges by dynamic gmin stepping in every case. Neither removing the floating resistor bodies that the extraction keeps, nor merging the resistor segments back into single devices, nor removing the dummies made the operating point converge. A shunt of 1 pS from every node to ground (gshunt=1e-12) makes every operating point converge by dynamic gmin stepping, and the 15 cases then take about 2 minutes. With the shunt, the extracted VOUT agrees with the schematic's within 0.02 mV in every case. The shunt adds at most 3.3 pA at any node, far below the currents that the testbenches measure. It is set in the [spice] options of signoff/regulator_core.toml, and the macro configuration needs the same option to simulate the extracted core.

### Extracted loop margins

The loop testbench on the extracted core (`signoff sim signoff/regulator_core.toml loop --corner tt`, with gshunt) and the dropout testbench on the extracted core (`signoff sim signoff/jelvreg.toml dropout --corner tt`) are compared below with schematic runs of the same testbenches at tt.

| Figure at tt | Schematic | Extracted |
|---|---|---|
| Least phase margin, loop broken at FB | 64.4 deg | 68.8 deg |
| Least phase margin, loop broken at GATE | 59.0 deg | 54.4 deg |
| Pass gate capacitance at 1 MHz | 0.61 to 0.92 pF | 0.43 to 0.68 pF |
| Dropout line droop (dropout testbench) | 0.0065% | 0.0065% |

The GATE margin is least at 1 mA in both. The whole run of signoff/regulator_core.toml on the extracted core gives a least FB margin of 73.4 deg at ss_cold and 61.9 deg at ff_hot, and a least GATE margin of 56.5 deg at ss_cold and 50.5 deg at ff_hot. The pass gate capacitance that the loop testbench reads at 1 MHz is 0.18 to 0.25 pF lower on the extracted core, which is the likely cause of the lower GATE margin. The kit's MOS models add an estimate of the overlap and fringe capacitance of the drawn device when pre_layout=1, which the schematic uses by default, and the extracted netlist sets pre_layout=0. An AC run of the pass device alone, at a 1.84 V gate and a 1.2 V drain, gave 0.579 pF with pre_layout=1 and 0.377 pF with pre_layout=0, the same for one 24-finger device as for one-finger devices with m=24. The extraction adds only 55 fF of wiring capacitance on GATEPASS, so most of the kit's estimate is not replaced.

### Pass-gate capacitance of the extracted core (D4)

The kit's sg13_hv_pmos subcircuit passes its pre_layout parameter into the PSP model card. With pre_layout=0 the gate overlap length lov falls from 34.7 nm to 10.7 nm and the capacitance length offset dlq falls by 100 nm. The outer fringe term cfrw of this device is zero either way. The schematic takes the default pre_layout=1, while the extracted netlist that signoff writes gives every device pre_layout=0, and the capacitance-only extraction adds 55 fF of wiring on GATEPASS.

`make pass-gate` runs checks/pass_gate.sp (`signoff sim checks/checks.toml pass_gate --corner tt`). It holds the pass device alone (w=480u l=0.5u ng=24, as in spice/pass_device.spice) at the 2.4 V rail with its drain at 1.2 V, finds the gate drive for each drain current, and reads the gate capacitance at 1 MHz with drain and source held. It simulates the kit's device model alone at tt and 27 C:

| Drain current | Source-gate voltage | pre_layout=1 | pre_layout=0 | Lost |
|---|---|---|---|---|
| 20 uA (ladder alone) | 0.563 V | 0.584 pF | 0.380 pF | 0.204 pF |
| 1 mA | 0.860 V | 0.858 pF | 0.596 pF | 0.263 pF |
| 3 mA | 1.057 V | 0.894 pF | 0.624 pF | 0.271 pF |

A copy of the model card, run outside the project with one term switched at a time, split the 0.204 pF at 20 uA into 0.113 pF from lov and 0.091 pF from dlq. The 55 fF of extracted wiring replaces a fifth to a quarter of the loss, so the extracted core carries 0.15 to 0.22 pF less on GATEPASS than the drawn device has, and every figure that depends on the GATE pole (loop margins, load step, wake-up) reads too good there.

The extraction is the sign-off's own, so signoff/pending holds the row jelvreg-extraction:gate_overlap with a reason that starts with 'tool:', and `make schematic-core` stands in. It runs the loop, loadstep and wakeup testbenches on the schematic core at tt, ss_cold and ff_hot (`signoff sim signoff/jelvreg.toml loop loadstep wakeup --corner tt,ss_cold,ff_hot --schematic -j 2`, about 15 CPU minutes) into build/signoff/schematic-core. Of the schematic and extracted figures, the worse one is the one to quote. The target has not been run for these notes.
