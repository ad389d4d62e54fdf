Design review
=============

The plan of jelvreg was reviewed against the specification before any circuit was designed, and a second
review of the plan followed. Each fault below was worked through with a concrete failing case, the plan was
changed, and a bench now prints the figure that shows the fix. The figures in the last column come from the
schematic at the corner named, in the runs listed under `Runs`_.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Bench, corner and figure seen
   * - R1
     - With FB far below VREF the whole tail current flows on one side, so VOUT ramps at I_tail / Cc. A 2 uA
       tail into 11 pF at ss_cold gives 0.15 V/us and a wake-up near 11.5 us.
     - High
     - The pair is degenerated with rppd so that a 5 uA tail keeps gm1 at its crossover value.
     - wakeup: settle_us is 5.47 us at tt, 7.09 us at ss_cold and 5.64 us at ff_hot. The mid-ramp slope of VOUT is
       1.45, 1.07 and 0.83 V/us against I_tail / Cc of 0.82, 0.55 and 0.94 V/us, so the ramp is not
       limited by the tail in this design. Cc is 3 pF and the tail 2 uA, because S1 below set gm1.
   * - R2
     - At 3.0 V and 1 mA the differential peak is the rail plus both drops, up to 3.55 V, across the
       cross-coupled pMOS gates.
     - High
     - The replica is fed only while the carrier runs, and the bridge is sized for small drops.
     - rectifier: at 3.0 V and 1 mA the differential peak is 3.43 V (tt, ss_cold) and 3.44 V (ff_hot). The
       drops came to 0.43 V, not 0.3 V, so the pMOS gates are coupled to the opposite AC node through
       cap_cmim and clamped below VRECT. The largest gate-source voltage is 2.83, 2.86 and 2.80 V, and the
       largest gate-drain and gate-well voltage 2.65, 2.74 and 2.56 V (tt, ss_cold, ff_hot).
   * - R3
     - A stop rule of 1 mV per 20 cycles admits 68 uA of charging current, 7% of the load.
     - Medium
     - The power control holds the rail, output power counts the storage energy over whole cycles, and the
       run is steady below 0.1 mV of phase-aligned drift per 20 cycles.
     - ``make rectifier-precharge``: at tt the efficiency is 85.259% from a 2.9 V pre-charge and 85.254% from 3.1 V, 0.005
       point apart.
   * - R4
     - Idle bridge leakage and an always-fed replica spend the off-state budget.
     - Medium
     - The replica's rhigh is fed from a node that exists only with the carrier.
     - quiescent and offstate: with the carrier off, the rectifier alone draws 0.008 uA at tt and 2.4 V (quiescent, whole
       macro 39.9 uA) and 0.011, 0.011 and 0.016 uA at 85 C and 3.3 V (offstate at tt, ss_cold and ff_hot,
       whole macro 0.014, 0.012 and 0.024 uA).
   * - R5
     - With 10 uA of ladder current the pass device's gm puts the second pole near the crossover at ff_hot.
     - High
     - The ladder carries 20 uA (about 60 kohm).
     - loop: with the loop broken at FB, the least margin over 0 to 3 mA and codes -16, 0 and +15 is 64.4
       degrees at tt, 69.7 at ss_cold and 57.2 at ff_hot. The crossover is 136 to 160, 115 to 132 and 155 to
       196 kHz, and the GATE capacitance 0.60 to 0.94 pF.
   * - R6
     - A power-good tap on the trimmed ladder moves the threshold with the code, out of the window.
     - Medium
     - power_good has its own rhigh divider from VOUT, and the code is two's complement with all-low pins
       nominal.
     - pg: PG rises at 1.1764, 1.1765 and 1.1765 V for codes -16, 0 and +15 at tt, at 1.1758 to 1.1759 V at
       ss_cold and at 1.1774 to 1.1776 V at ff_hot. It falls at 1.1648, 1.1640 and 1.1659 V with the
       same spread.
   * - R7
     - As the rail decays the comparator and bias lose headroom while VOUT is still high, so PG can stay
       asserted far below 1.14 V.
     - Medium
     - PG is forced low when the bias flags a lost current, and a weak pull toward deassertion wins when the
       comparator's tail collapses.
     - pg: in the unloaded decay PG falls at VOUT of 1.1650 V at tt, 1.1644 V at ss_cold and 1.1653 V at
       ff_hot. The comparator is an nMOS pair, which still decides with the rail close to VOUT.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Bench, corner and figure seen
   * - S1
     - Breaking the loop at FB leaves the local loop through Cc, the cascode and the pass device closed.
       At 3 mA it can cross near 5 MHz with little margin while the FB break reports a healthy figure.
     - High
     - The loop bench also breaks the loop at GATE, which opens both paths, and the project row
       phase_margin_gate holds that margin to 45 degrees at every load.
     - loop: the case held. With Cc of 10 pF and gm1 of 25 uS the GATE break gave 27 degrees at 100 uA and
       none at 3 mA. With Cc of 3 pF, gm1 near 6 uS and 6 uA cascodes the least GATE-break margin over the
       five loads is 59.0 degrees at tt, 58.8 at ss_cold and 54.9 at ff_hot.
   * - S2
     - With the rail just below 3.3 V at 3 mA the bridge pMOS gates see the rail plus both drops.
     - High
     - The pMOS gates are coupled to the opposite AC node through cap_cmim and clamped below VRECT, so
       they swing about 0.4 to 2.55 V at 3.0 V. The clamp above VSS that the plan named latched both pMOS
       on without a carrier and was dropped.
     - bridgestress: with the rail at 3.25 V and 3 mA the largest gate voltage is 3.17 V at tt, 3.19 V at ss_cold and
       3.14 V at ff_hot. A related case is still open. When the carrier starts at full amplitude on a
       charged 3.0 V rail the gates reach 3.82, 3.89 and 3.74 V for about 2 us (rectifier bench,
       pmos_gate_start_max_v), which stands in signoff/pending.
   * - S3
     - The rail decay of the power-good test has no load. At 3 mA the rail and VOUT fall 30 mV/us, so a slow
       comparator lets the core run below 1.14 V with PG asserted.
     - Medium
     - The pg bench also decays the rail at 3 mA, and the project row pg_decay_loaded holds VOUT at the
       falling edge to 1.14 V or more.
     - pg: the case held for the plan, whose decay had no load. At 3 mA PG falls at VOUT of 1.1594 V at tt,
       1.1568 V at ss_cold and 1.1601 V at ff_hot.
   * - S4
     - No bench measures the 1.32 V limit on VOUT while the rail rises with EN tied to it.
     - Medium
     - The startup bench prints the peak VOUT of both ramps, unloaded, and the project row startup_overshoot
       holds it to 1.32 V.
     - startup: the case held, through another cause. The bias start-up kick made the amplifier's reference surge,
       and VOUT peaked at 1.446 V on the 1 us ramp at ff_hot. The kick is now limited by a 1 Mohm rhigh.
       The peak over both ramps is 1.220 V at tt, 1.221 V at ss_cold and 1.235 V at ff_hot.

Review of the first cut
-----------------------

The first working schematic was reviewed by reading its netlists and benches and by short runs of copies at one
corner each. Seven faults were found, each with a failing case. The figures in the last column come from
``signoff sim`` runs of the bench named, one corner at a time, on the views that signoff/jelvreg.toml names at
the time (the drawn and extracted regulator core once it existed).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Bench, corner and figure seen
   * - C1
     - A 0 to 3 mA load step with 1 us edges takes VOUT to 1.116 V at tt and PG deasserts. On the release VOUT
       reaches 1.33 V, falls at the ladder's 20 uA into 1 nF and undershoots below PG's falling threshold.
     - High
     - A load-step bench on the whole macro with project rows load_step_low, load_step_high and
       load_step_power_good. Five amplifier changes were tried (doc/design_notes.md). The best, a step
       detector with capacitive kicks on GATE, was reviewed before it was drawn (below), and its two faults
       of high severity withdrew it. The drawn core keeps the first cut, and the three rows stand in
       signoff/pending.
     - loadstep (schematic): the first cut reaches 1.1121, 1.1047 and 1.1098 V on the step and 1.2949,
       1.3012 and 1.3011 V on the release, and PG drops (tt, ss_cold, ff_hot). The withdrawn kicks gave
       1.1445, 1.1490 and 1.1438 V and 1.2528, 1.2471 and 1.2685 V with PG held.
   * - C2
     - The bridge pMOS gates reach 4.31 V across gate and source when the carrier restarts at full amplitude on
       a charged 3.25 V rail at ss_cold, while the benches measured only after the rail was steady.
     - High
     - Both rectifier benches take every gate figure from t = 0. The clamp divider is always on, so the
       clamp level exists before the carrier, a switch on FEED holds it 0.1 V lower until the carrier has
       formed, and a capacitor from FEED to VG forms VG within four cycles. Two more attempts are recorded
       in doc/design_notes.md.
     - bridgestress from t = 0: gate_stress_v 3.147, 3.244 and 3.114 V (tt, ss_cold, ff_hot). rectifier:
       pmos_gate_start_max_v 2.81, 2.88 and 2.78 V, efficiency_pct 85.1, 86.7 and 72.0%. The cost is the
       off-state current, 0.69, 0.57 and 0.91 uA at 85 C and 3.3 V against 0.012 to 0.024 uA before.
   * - C3
     - With the pass gate tied to VRECT in a copy, startup and quiescent still met their rows.
     - High
     - startup prints the settled VOUT error after each ramp (project row startup_settled, at most 12 mV),
       and quiescent prints its current only while VOUT is within 1% of 1.20 V.
     - The same copy now fails both at tt: settle_error_mv is 1199.8 and 1200 mV, and quiescent prints no
       current, so the row is not measured. The design gives 1.06 mV and 40.8 uA at tt.
   * - C4
     - The power-good tail sits at 22 mV at ss_cold and carries 0.425 uA against a 0.409 uA reference, so the
       second stage loses its margin. Its mismatch was never run.
     - Medium
     - The pair is 240 um by 0.6 um, the mirror 8 um by 2 um and the tail 1.5 uA, all in weak inversion,
       and the hysteresis resistor is 1 kohm. The short bench pgtrip drives VOUT and the rail as the
       regulator does and runs on 40 samples at every corner (project rows power_good_matched and
       pg_decay_loaded_matched).
     - pgtrip, 40 samples: with the first comparator the rising trip reached 1.1881 V at tt (sample 26,
       outside the window) with a 6.4 mV sigma. Now the worst rising trips are 1.1836, 1.1822 and 1.1861 V
       and the worst falls at 30 mV/us 1.1485, 1.1427 and 1.1512 V (tt, ss_cold, ff_hot), with a 3.3 mV
       sigma. The tail node is at 40 mV at ss_cold. pg (nominal): power_good 1.1721 to 1.1764 V at tt,
       pg_decay_loaded 1.1651, 1.1628 and 1.1660 V.
   * - C5
     - The chain held the rail at 2.85 V at ff_hot, so the macro never ran from the carrier between 2.85 and
       3.3 V.
     - Medium
     - The chain holds the rail at the lower of the corner supply and 3.25 V and prints the coil's
       differential peak. Device stress is judged by bridgestress.
     - chain at ff_hot: rail 3.255 V, coil peak 3.69 V, vout_error_mv 0.377 mV and ripple 0.024 mV.
   * - C6
     - A loop case whose bias or output is not running prints no margin, so the row is judged on the rest.
     - Medium
     - Such a case, and a case with no crossover, prints a margin of 0.
     - loop at tt on a copy with the pass gate tied to VRECT: phase_margin_deg and gate_margin_deg are 0
       and both rows are missed.
   * - C7
     - The operating points of pg and bridgestress converged only through ngspice's transient fallback.
     - Low
     - pg starts both of its runs powered down (uic) from a state that it sets, with the storage
       capacitors of the decay cases charged, and its ramp rail carries 100 nF. The bridgestress operating
       point converges since the clamp divider is always on.
     - pg and bridgestress at tt, ss_cold and ff_hot: no transient operating point in the logs.

Review of the changed amplifier
-------------------------------

The step detector with capacitive kicks was reviewed before it was drawn, by a reviewer who had no part in
it and had only the specification and the changed plan. The review worked the cases below by hand, with no
simulation, and found the parts it lists last sound. Its two faults of high severity withdrew the change,
so no row below has a fix in the design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Fault
     - Failing case
     - Severity
     - Fix asked for
     - Outcome
   * - K1
     - After a release to zero load the output falls at the ladder's 20 mV/us and HOLD (4 us) lags it by
       80 mV, so DIP trips once the FB comparator's block clears near 1.204 V and a down kick of 0.3 to
       0.5 pC lifts VOUT again to about 1.29 to 1.33 V.
     - High
     - A held level fast enough to ignore the loop's own fall, and blanking of both kicks for about 10 us
       after either kick.
     - Change withdrawn. The loadstep bench at ff_hot showed a down kick after the release with a 7 mV
       threshold (1.279 V).
   * - K2
     - A kick lasts as long as the detector stays tripped plus its release delay of 0.14 to 0.25 us, which
       is worth 30 mV per 0.1 us at 3 mA, so a kick overshoots, fires the opposite kick and PG drops.
     - High
     - A metered one-shot kick of 0.25 to 0.3 pC, with the detector outputs clamped.
     - Change withdrawn.
   * - K3
     - The kick charge is 0.3 pF times the swing of the kick node, 0.33 pC at 1.8 V against about 0.45 pC
       needed and 0.78 pC at 3.3 V.
     - Medium
     - A kick swing fixed against its rest rail.
     - Change withdrawn.
   * - K4
     - The kick nodes recover through 10 nA in 54 to 107 us, so a second step within 20 us, as in a
       biphasic pulse, behaves like the first cut.
     - Medium
     - A recharge off GATE with a metered connection, and a row with two pulses 20 us apart.
     - Change withdrawn. The loadstep bench has one step and one release.
   * - K5
     - HIGH compares FB with VREF, but the loop holds FB at VREF plus the amplifier's offset, which can
       exceed the 6 mV threshold on mismatch samples and disable the down kick at rest.
     - Medium
     - Blanking in place of the comparator.
     - Change withdrawn.
   * - K6
     - The trip points rest on unmatched current ratios, about 4 mV sigma, so DIP can fire at rest with the
       ripple that the stretch row allows.
     - Medium
     - A deliberate input offset and a matched load bank.
     - Change withdrawn.
   * - K7
     - The 10 nA return devices look like about 2.6 Mohm, so each 0.3 pF kick capacitor loads GATE in the
       crossover band.
     - Medium
     - Both capacitors in the phase-margin analysis.
     - Change withdrawn. The loop bench with the kicks gave 57.6 deg at FB and 56.6 deg at GATE at ff_hot.
   * - K8
     - GATE falls about 1.1 V at wake-up and drags DOWNKICK with it, so the kick is 0.28 pC short for 33 us
       after EN.
     - Low
     - Park switches released after GATE has settled.
     - Change withdrawn.
   * - K9
     - An upward trim-code change of more than 35 mV trips RISE while VOUT is still below its new target.
     - Low
     - Kicks blocked below target and across code changes.
     - Change withdrawn.

The review found sound: the quiescent sum (42.9 uA against 60 uA), the nominal trip levels and their
temperature dependence, the headroom of the detector and the FB comparator at 1.8 V, the absence of a DC
path into the loop, slow rail ramps and start-up, wake-up and the rail decay after a carrier loss.

Faults found by later runs
--------------------------

These faults were found by the crossings run, by the clean-clone CI run of commit 50e1713, while the
production trim was built and by a bridgestress run with the rail at 3.3 V. Each row names the runs that
show it and its outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Bench, corner and figure seen
   * - X1
     - With the loop broken at GATE the margin is 37.97 deg at slow devices, 0 C and 3.3 V and 38.27 deg
       at fast devices with wcs passives, 0 C and 3.3 V, at 3 mA on the extracted core (``make crossings``).
       The local crossover through Cc rises with the pass device's gm onto the CC node's pole, which the
       low bias at 0 C pulls down.
     - Medium
     - Not mended. Three sizings were tried (Cc 2.2 pF, folding sinks 10.5 uA and 14 uA), and each costs
       another row or its margin.
     - loop at ss_cold_3v3 and ff_wcs_cold_3v3 on the schematic: 54.56, 48.25 and 52.81 deg for the three
       attempts against 41.29 deg for the first cut. The case stands in signoff/pending.
   * - X2
     - At fast devices, wcs passives, 0 C and 3.3 V, PG never rises while VOUT ramps to 1.297 V. The
       power-good second stage's sink (224 nA) only ties with the weak pull-up (224 nA), so Y settles at
       0.85 V.
     - High
     - The weak pull-up is halved (XMWP 160 um long).
     - pg at ff_wcs_cold_3v3: edges at 1.1686 to 1.179 V, loaded decay 1.1635 V. pgtrip there on 40
       samples: 1.1639 to 1.1874 V, fast fall 1.1466 V or more. pg at tt, ss_cold and ff_hot within 0.5 mV of
       their earlier figures.
   * - T1
     - The trim bench searched the codes (both range ends and the codes around the estimate), so the
       binding trimmed-output row did not test the method a tester uses, and nothing checked a production
       step table against the drawn ladder.
     - Medium
     - model/trim.py picks the code from one measurement at code 0 and the step table and verifies it, the
       trim bench calls it, and the trim_verified and step_table rows judge the result.
     - trim at tt on 40 samples: every sample verified, worst 0.307%. steps at ss_cold and ff_hot: 0.477 and
       0.314 mV against 0.6 mV. The ladder fault segment2_three_units gives 3.82 mV at tt.
   * - L1
     - The loadstep bench printed no figure at ff_hot, because VOUT from the powered-down start falls back
       through the ladder with a 60 us time constant and was still at 1.302 V at the first step (50 us).
     - Low
     - The first step comes at 90 us.
     - loadstep at ff_hot: 1.1315 V and 1.2799 V with PG dropping, and at tt the same figures as before
       (1.1310 V and 1.2762 V).
   * - X3
     - A carrier start on a 3.3 V rail at 3 mA puts 3.320 V on a bridge nMOS gate at ff_hot.
     - Low
     - VG rests at 0.14 V, the divider at half current.
     - bridgestress reads 3.250 V or less.

Review of the drawn core
------------------------

The landed macro, with the drawn core, the error model, the production trim and the datasheet, was reviewed
by reading its netlists, layout script, benches, model and datasheet, with short runs of copies at one corner
each, outside CI. Six faults were found. Each is listed with its outcome and the runs that now cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Bench, corner and figure seen
   * - D1
     - With the rail at 3.25 V and 3 mA the pump node PUMP1 peaks at 3.36 V (ff_hot), so the pump diodes
       carry 3.34 V from gate to diffusion or bulk on every cycle, and at a carrier start PUMP1 falls to
       -1.85 V (ss_cold), forward-biasing its n+ junctions into the substrate. The stress row read only the
       bridge and dummy pMOS gates.
     - High
     - The pump nodes hang from VRECT: pMOS switches gated by the bridge gates tie them to the rail, 1.9 pF
       to VRECT passes 0.79 of the AC swing, and the pump diodes are pMOS into a node held at VRECT, so every
       pump diffusion is p+ in a well at VRECT or VH. VG rests at 0.08 V from the foot of the clamp divider,
       because reading every device showed the bridge nMOS gate to drain at 3.32 to 3.36 V in the first
       200 ns. Both benches print device_stress_v over every rectifier MOS and terminal pair from t = 0, the
       device that sets it and substrate_low_v, with a row of at most 3.3 V on each.
     - bridgestress at 3.25 V and 3 mA: device_stress_v 3.253, 3.266 and 3.270 V (tt, ss_cold, ff_hot, set by
       the bridge nMOS gate to drain), against 3.332, 3.323 and 3.359 V before. substrate_low_v -0.437,
       -0.603 and -0.430 V at the AC nodes, against -1.710, -1.850 and -1.380 V at PUMP before. rectifier:
       efficiency 85.59, 86.84 and 73.36%, offstate 0.652, 0.503 and 0.922 uA.
   * - D2
     - The model was compared at the trimmed code on the same points on which it was calibrated, so a model
       that ignored the code term would have passed the 3 mV row.
     - Medium
     - The model is compared on 72 closed-loop points apart from its calibration, at the trimmed code and at
       codes -16, -8, +8 and +15, at 50 C and at rails and loads between the calibration values. The
       comparison found a real error of the code term (0.66 mV at +15, tt), because the ladder gain was taken
       with VOUT and the trim pins at 1.20 V for every code. The ladder is now taken at each code's own output,
       in the model bench and in the steps bench, and the step table was written again.
     - model on the extracted core (commit 4b02b09): agreement_mv 0.099, 0.090 and 0.152 mV (tt, ss_cold,
       ff_hot), each worst at code +15, 85 C, 1.8 V and 3 mA. steps: table_error_mv 0, 0.475 and 0.313 mV
       (commit 0cb93c5). A model without the code term misses code +15 by about 41 mV.
   * - D3
     - The ladder sensed VOUT at the pass device's end of a 270 um Metal3 bus that was pin along its whole
       length, so 17 to 20 mV at 3 mA lay outside the loop.
     - Medium
     - The ladder top and Cc reach VOUT on a sense trunk of their own that joins the bus only under the VOUT
       pin, drawn once at the middle of the pass device. The wide buses span only the pass device.
     - Drops worked from the drawn geometry (doc/design_notes.md, Wiring drops at 3 mA): the error at the pin
       is 0.07 mV at 3 mA (0.09 mV at 85 C). trim and dropout run at every corner in CI on the redrawn core.
   * - D4
     - The extracted devices carry pre_layout=0, which drops the models' gate overlap estimate, and the
       extraction adds only the wiring on GATEPASS, so GATE-dependent figures read too good on the extracted
       core.
     - Low
     - The sign-off's extraction writes the devices, so the case stands in signoff/pending under a key of the
       project's own whose reason starts with 'tool:'. ``make schematic-core`` runs loop, loadstep and wakeup
       on the schematic core at the three corners, and the datasheet quotes the worse figure.
     - ``make pass-gate``: the pass device alone reads 0.584 pF with pre_layout=1 and 0.380 pF with
       pre_layout=0 at tt and 20 uA (0.894 and 0.624 pF at 3 mA). The loss is the overlap length lov and the
       offset dlq of sg13_hv_pmos; its outer fringe cfrw is zero either way.
   * - D5
     - The datasheet gave a trim range of -37 to +41 mV, the codes' own moves, while the production script
       refuses a part at 1.240 V.
     - Low
     - The datasheet quotes the range of VOUT at code 0 that the step table and the script's own check
       accept, once, and a unit test reads that sentence and checks both ends against the script.
     - tests/test_production_trim.py: at each quoted end the part picks the end code and verifies, and one
       digit beyond it is refused (exit 2).
   * - D6
     - A 0 to 3 mA step with 1 us edges took VOUT to 1.1225 V at ss_cold and its release to 1.2838 V on the
       extracted core, and PG fell at every corner. The five earlier attempts were all switched or kicked
       paths.
     - High
     - A faster linear loop (tail 4 uA, 40 kohm degeneration, Cc 4 pF, folding sinks 13 uA) and a
       pass-current assist with no DC effect: a copy of the pass device coupled through 1 pF into the
       cascode bias NCAS (doc/design_notes.md, Load-step response). Reviewed before it was drawn (below).
     - loadstep on the extracted core: 1.1700, 1.1724 and 1.1629 V low and 1.2319, 1.2391 and 1.2359 V high
       (tt, ss_cold, ff_hot). PG holds at tt and ss_cold and falls at ff_hot, which stays in signoff/pending.

Review of the pass-current assist
---------------------------------

The changed amplifier (doc/design_notes.md, Load-step response) was reviewed before it was drawn, by one
reviewer that had no part in it and was given only the specification and the changed plan with its netlists.
The reviewer worked the asked cases through ngspice decks of its own on the schematic, with the bias and
power-good blocks and the bench's rail, and checked its loop-gain method against a known loop. It found five
faults. The release at zero load, a second step within 20 us, 100 ns steps, wake-up, start-up ramps and the
1.8 V rail at ss_cold were found sound, and a rail sweep up and down found no second operating point. The
reviewer did not check the extracted layout, the rectifier, the loaded-decay PG rows, noise or mismatch away
from tt.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Bench, corner and figure seen
   * - A1
     - A 0 to 3 mA step with 1 us edges at ff_hot takes VOUT to 1.1557 V, below PG's falling trip of
       1.1740 V, and PG is low for 3.2 us. At fast devices, 85 C and 1.8 V it is 1.1536 V. The dip bottoms
       0.27 us into the ramp, before the assist has moved NCAS by more than 14 mV.
     - High
     - Not mended. A copy ten times faster gave 1.163 V at ff_hot with PG still low (reviewer's run), and the
       larger Cc that holds PG (attempt 8c) costs the GATE-break margin. The row stays in signoff/pending
       with ten recorded attempts.
     - loadstep at ff_hot: 1.1629 V on the extracted core and 1.1541 V on the schematic core, PG falls.
       ``make crossings``: PG falls at ff_hot_1v8 and ss_bcs_hot_1v8 too.
   * - A2
     - The same step at tt dips to 1.1649 V, 7.9 mV under the static falling trip, and PG holds only through
       the comparator's delay. An offset of +3.4 mV at PG's reference input (2 sigma of its mismatch) drops
       PG.
     - Medium
     - Not mended, for the reason of A1. The load_step_power_good row runs without mismatch, and the
       datasheet tells you not to treat a PG deassertion shorter than 1 us during a full-range step as a
       brown-out.
     - loadstep at tt: pg_min_v 1.1701 V on the extracted core and 1.1635 V on the schematic core.
   * - A3
     - Broken at GATE at 0 C and 3.3 V, the loop keeps 38.2 deg at 3 mA with slow devices and 39.0 deg with
       fast devices, because the 4 pF Cc brings the local crossover (7.1 MHz) onto the CC-node pole.
     - High
     - Not mended. Three sizings of the new amplifier were tried at both crossings (doc/design_notes.md,
       GATE-break margin at 0 C and 3.3 V), and each that reaches 45 deg gives up load-step figures. The
       case stays in signoff/pending.
     - ``make crossings`` (extracted core): 37.80 and 38.15 deg at ss_cold_3v3 and ff_wcs_cold_3v3.
   * - A4
     - When EN falls with 3 mA on a 3.3 V rail, NCAS collapses in about 0.2 us and XCCOPY drags COPY to -0.55
       to -0.62 V, so the copy device sees 3.85 to 3.92 V from drain to source and well for about 1 us.
     - Medium
     - XMCOPYOFF (2 um by 0.6 um, gate on ENB) holds COPY at VSS while EN is low.
     - The reviewer's shutdown deck on the mended netlist: COPY falls to -6 mV at ff_hot and -4 mV at tt, and
       the copy device's largest drain-source voltage is 3.305 V, the rail itself.
   * - A5
     - The same EN fall couples VOUT's fall through Cc into CC, which reaches -0.26 to -0.39 V and
       forward-biases the n+ junctions of XMSINKR and XMCASR. This existed before, and Cc grew from 3 to
       4 pF.
     - Low
     - Accepted. At 0.4 V of forward bias the junctions pass far less than a microampere for about 1 us,
       which injects no charge that matters into the substrate, and the core is off.
     - The same deck: CC falls to -0.277 V at ff_hot and -0.348 V at tt.

Runs
----

The figures of the first and second reviews come from the schematic, in the `signoff run
signoff/jelvreg.toml` that `.ci/run` made on a clean clone of commit 68c969f, except R3, which comes from
``make rectifier-precharge`` at tt on the same commit. The S1 and S4 figures for the earlier designs come from
``signoff sim`` runs of the loop and startup benches at the corner named, made while the blocks were designed.

The figures of the review of the first cut come from ``signoff sim`` runs of the bench named, one corner at a
time. The rectifier, bias and power-good are schematics in every run. The regulator core is the schematic in
the C1, C2, C5 and C6 figures and in the copies with the pass gate tied to VRECT, and the extracted core in
the other C3 figures, in the pg figures of C4 and in C7. The pgtrip figures of C4 do not include the core. The K rows come from the
review's hand calculations, and their outcome column quotes ``signoff sim`` runs on the schematic.

The figures of the review of the drawn core and of the pass-current assist come from ``signoff sim`` runs of
the bench named at the corner named, on the core of commit c94e5d9, from ``make schematic-core`` and
``make crossings`` on commit dd5b58d, and, where a row says so, from the reviewer's own decks, which are not
part of the project.

The figures of the faults found by later runs come from ``signoff sim`` runs of the bench named, at the
corner named, with crossings/crossings.toml for the crossing corners. The X1 attempts and the pgtrip figures
are on the schematic core or include no core. The other figures are on the extracted core.
