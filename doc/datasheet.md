# jelvreg datasheet

jelvreg takes the 13.56 MHz carrier of an implant's secondary coil and delivers a trimmed 1.20 V core rail
with power-good. It is built for a duty-cycled stimulator, where the rail between bursts is carried by an
off-chip 100 nF storage capacitor. A threshold-cancelled bridge charges that capacitor to a rail (VRECT)
that is left free between 1.8 and 3.3 V, and a low-dropout regulator with a 5-bit trim makes VOUT from it.
The regulator core (error amplifier, pass device, trim ladder and compensation capacitor) is drawn, and every
figure that involves it is simulated with its extracted netlist. The rectifier, bias and power-good are
schematics with estimated wire loads.

```
 AC1 ──┬────────────┐                        VRECT (100 nF off chip)
       │ rectifier  ├─────────┬──────────────────┬───────────────┐
 AC2 ──┴────────────┘         │                  │               │
                         ┌────┴────┐  IBAMP ┌────┴─────┐  GATE ┌─┴────────┐
 EN ────────────────────►│  bias   ├───────►│  error   ├──────►│   pass   ├──┬── VOUT 1.20 V
                         └────┬────┘ VREF ─►│ amplifier│       │  device  │  │   0 to 3 mA, 1 nF
                    IBPG,     │             └──┬────┬──┘       └──────────┘  │
                    BIASOK    │             FB │    └── CC ── Cc ────────────┤
                         ┌────┴─────┐          └── trim ladder ◄─────────────┤
 PG ◄────────────────────┤  power   │               TRIM4..TRIM0             │
                         │  good    │◄── own divider ◄───────────────────────┘
                         └──────────┘
```

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| AC1, AC2 | input | differential carrier | Coil terminals, with the tuning capacitor across them |
| VRECT | supply | 1.8 to 3.3 V | Rectified rail, to the off-chip storage capacitor |
| VOUT | output | 1.20 V | Core rail, 0 to 3 mA on 1 nF |
| VREF | input | 0.600 V | Reference, draws no DC current |
| EN | input | 0 or VRECT | High enables the regulator |
| TRIM4 to TRIM0 | input | 0 or VOUT | Trim code in two's complement, 00000 is nominal |
| PG | output | 0 or VOUT | High while VOUT is above its power-good threshold |
| VSS | ground | 0 | Substrate |

## Operating conditions

| Parameter | Value |
|---|---|
| Carrier | 13.56 MHz, coil of 1.2 uH with a Q of 20, tuned by about 115 pF |
| Rail (VRECT) | 1.8 to 3.3 V, on 100 nF with 0.1 ohm ESR and 0.5 nH |
| Temperature | 0 to 85 C |
| Load | 0 to 3 mA on 1 nF |
| Reference | 0.600 V through 1 kohm |

## Operation

### Power-up from the carrier

The coil drives AC1 and AC2, and the bridge charges VRECT. The bridge nMOS gates share one node held one
threshold above VSS by a replica, so their drop is small, and the replica is fed only while the carrier runs.
Without the carrier that node rests at about 0.14 V, so that a carrier starting at full amplitude on a rail
charged to 3.3 V leaves every rectifier device within 3.3 V from gate to source, drain and bulk.
The bridge pMOS gates follow the opposite AC node through coupling capacitors and are clamped below VRECT, so
no gate sees the coil's full differential peak, also when the carrier restarts on a charged rail. Your reader's
power control must hold the carrier so that VRECT stays at its target between 1.8 and 3.3 V. The storage
capacitor carries the rail between bursts.

### Enable

With EN high the bias starts, the error amplifier regulates the ladder tap FB to VREF, and VOUT settles at
1.20 V for the code on TRIM4 to TRIM0 within 10 us at 3 mA. With EN low the bias and amplifier draw no
current, the pass device is turned off, VOUT falls through the ladder and PG is low. The rectifier charges
VRECT whether EN is high or low. You can tie EN to VRECT, and VOUT then follows the rail up and settles at
1.20 V without exceeding 1.32 V.

### Trim

The trim code is two's complement from -16 to +15. All-low pins select code 0, which is also what the pins
read while VOUT is still rising, so you should drive them from VOUT-referred logic or fuses that read low
until they are loaded. Each step raises VOUT by 0.18 to 0.25% (2.11 to 2.97 mV at 1.20 V), and the range is
-3.1% to +3.4% of the output at code 0.

The production trim uses one measurement and one check, with the script model/trim.py:

1. Set code 0 and measure VOUT at 27 C, with VRECT at 2.4 V and a 1 mA load. Write the value in volts to a
   file, one number per file (lines that begin with '#' are ignored), or pass it on standard input.
2. Run `python3 model/trim.py pick FILE`. It predicts every code's output from the step table below and
   prints the nearest code and its pin levels (TRIM4 first).
3. Program that code, measure VOUT again under the same conditions and run
   `python3 model/trim.py verify CODE FILE`. It exits 0 and prints `verify = pass` if the output lies within
   half the local step plus 0.6 mV of 1.20 V, and exits 1 with `verify = reject` otherwise.

The production trim accepts VOUT at code 0 from 1.1587 to 1.2397 V. At these ends code +15 or code -16
still brings the output within half its own step of 1.20 V. A part outside this range cannot be trimmed,
and pick exits 2 with an error and prints no code. The script also exits 2, and prints no code or verdict,
for a missing, empty, non-numeric or out-of-range measurement (outside 0.9 to 1.5 V). The step table
is model/step_table.csv, the ratio of VOUT at each code to VOUT at code 0, taken from the ladder alone in the
extracted core at tt and 27 C (`make step-table`):

| Code | Ratio | Code | Ratio | Code | Ratio | Code | Ratio |
|---|---|---|---|---|---|---|---|
| -16 | 0.96886 | -8 | 0.98397 | 0 | 1.00000 | +8 | 1.01768 |
| -15 | 0.97070 | -7 | 0.98595 | +1 | 1.00215 | +9 | 1.02000 |
| -14 | 0.97255 | -6 | 0.98795 | +2 | 1.00431 | +10 | 1.02235 |
| -13 | 0.97443 | -5 | 0.98998 | +3 | 1.00650 | +11 | 1.02472 |
| -12 | 0.97630 | -4 | 0.99200 | +4 | 1.00870 | +12 | 1.02710 |
| -11 | 0.97821 | -3 | 0.99406 | +5 | 1.01093 | +13 | 1.02952 |
| -10 | 0.98014 | -2 | 0.99614 | +6 | 1.01318 | +14 | 1.03196 |
| -9 | 0.98208 | -1 | 0.99825 | +7 | 1.01546 | +15 | 1.03443 |

### Power-good

PG is driven from VOUT and rises when VOUT passes about 1.176 V on its way up. It falls when VOUT drops to
about 1.17 V, and always before VOUT leaves 1.14 V, also when the rail decays at 30 mV/us under a 3 mA load.
PG has its own divider from VOUT, so its threshold does not move with the trim code. PG is held low while EN
is low and whenever the bias reports a lost current.

### Carrier loss

When the carrier stops, VRECT decays through the macro's own current and your load. The bridge then leaks
like plain MOS diodes. As VRECT falls, the regulator drops out, and PG falls before VOUT leaves 1.14 V.

### Load steps

The regulator holds VOUT within 1.14 to 1.26 V through a 0 to 3 mA load step and its release with 1 us edges at every corner. Besides the slow, accurate loop through the error amplifier, a copy of the pass device's current is coupled into the amplifier's cascode bias, which speeds up GATE in whichever direction the load moves and draws no current without load. PG stays asserted through such a step at typical and slow corners. At fast devices, 85 C and 3.3 V the dip reaches about 1.155 to 1.163 V for about 0.3 us, below PG's falling trip, and PG deasserts briefly (see Open items). If your load can step by the whole range within 1 us, do not treat a PG deassertion shorter than 1 us during such a step as a brown-out. Steps with 100 ns edges take VOUT to about 1.10 and 1.29 V and deassert PG at every corner, so spread faster steps over at least 1 us. Output capacitors other than 1 nF are not characterised.

## Characteristics

Figures come from three kinds of run, named in each table:

- CI: the `signoff run signoff/jelvreg.toml` that `.ci/run` made on a clean clone of commit 1f6f090. The
  corners are tt (2.4 V, 27 C), ss_cold (1.8 V, 0 C, slow devices, worst-case resistors and capacitors) and
  ff_hot (3.3 V, 85 C, fast devices, best-case resistors and capacitors).
- Model: the error model of model/, with its parameters from the model bench at each corner on the extracted
  core, as `make model-records` ran it on commit 1125776, with the first-cut amplifier. It was not run again
  on the present amplifier, so the model rows below (line and load regulation, drift, trim yield) describe the
  first cut. The model bench itself ran in the CI run on the present core, and its figures are quoted as CI.
- Curves: the `make curves-small-signal` and `make curves-transient` runs named under each plot, outside CI.

The view is the extracted regulator core in every testbench that contains it (all but rectifier,
bridgestress and pgtrip), and the rectifier, bias and power-good are schematics.

### Accuracy and trim

| Parameter | Conditions | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|---|
| Output error at code 0, nominal devices | 27 C, 2.4 V, 1 mA | +1.051 mV | +0.555 mV | +1.378 mV | | CI, model |
| Output at code 0, mean and sigma of 40 samples | same | 1.20192 V, 5.06 mV | 1.20143 V, 5.09 mV | 1.20223 V, 5.04 mV | | CI, trim |
| Error after trim, worst of 40 samples | code chosen at 27 C, 2.4 V, 1 mA, held over 1.8 to 3.3 V, 0 to 85 C, 0 to 3 mA | 0.219% | 0.224% | 0.311% | 1% max | CI, trim |
| Step table error | ladder at the corner against the production table, 27 C | 0.001 mV | 0.487 mV | 0.305 mV | 0.6 mV max | CI, steps |
| Model against transistors | trimmed code and codes -16, -8, +8, +15, 72 points within 1.8 to 3.3 V, 0 to 3 mA, 0 to 85 C, none a calibration run | 0.173 mV | 0.150 mV | 0.417 mV | 3 mV max | CI, model |
| Line regulation | 1.8 to 3.3 V, 1 mA, 27 C | +0.012 mV/V | +0.016 mV/V | +0.009 mV/V | | model, `make model-records` |
| Load regulation | 0 to 3 mA, 2.4 V, 27 C | -0.018 mV/mA | -0.020 mV/mA | -0.015 mV/mA | | model, `make model-records` |
| Output drift | 0 to 85 C, code 0, 2.4 V, 1 mA | -10.1 ppm/K | -9.7 ppm/K | -10.4 ppm/K | | model, `make model-records` |
| Line change | 2.4 V to 1.8 V at 3 mA, slow, 0 C | | 0.0063% | | 1% max | CI, dropout |

The untrimmed error of a part is set by mismatch. Its sigma over the 40 trim samples of the CI run is 5.06,
5.09 and 5.04 mV (0.42%) at tt, ss_cold and ff_hot, so 3 sigma (15.3 mV at most) lies well within the range
of VOUT at code 0 that the production trim accepts (see Trim). The yield estimate of `make model-records`
(doc/curves/trim_yield.csv) was drawn with the first-cut amplifier's larger spread of about 7.9 mV, from the
trim samples of the CI run of commit 1125776. Over 100,000 model parts per corner with that spread, every
part at tt and ss_cold trims to within 1%, and at ff_hot 99,999 do and one is rejected by the verification.
The model's output drift comes from the trim switches, whose
resistance rises with temperature while the rppd ladder ratio does not move. The line and load regulation at
the other temperatures and loads are in doc/curves/line_load.csv, from the curves run, and agree with the
model within 0.002 mV/V and 0.002 mV/mA at 27 C.

![VOUT by code](code_table.png)

### Supply rejection and noise

Supply rejection from VRECT to VOUT, code 0, with the 100 nF storage capacitor and its ESR and ESL, in dB
(curves run, `signoff sim curves/small_signal.toml psrr` on commit 2c9c060). These curves and the loop-gain
and regulation curves below come from the first-cut amplifier (2 uA tail, 3 pF Cc) and were not run again on
the present one, whose crossover is near 200 kHz instead of 150 kHz, so take them as indicative until
`make curves-small-signal` is run again:

| Corner | Load | 100 Hz | 10 kHz | 1 MHz | 13.56 MHz | 100 MHz |
|---|---|---|---|---|---|---|
| tt | 0 | 90.9 | 50.3 | 17.3 | 55.4 | 71.8 |
| tt | 3 mA | 77.8 | 47.1 | 9.7 | 24.7 | 45.4 |
| ss_cold | 0 | 88.3 | 47.6 | 16.6 | 55.3 | 71.5 |
| ss_cold | 3 mA | 74.4 | 44.1 | 9.7 | 24.6 | 44.1 |
| ff_hot | 0 | 87.7 | 51.7 | 20.1 | 58.8 | 72.3 |
| ff_hot | 3 mA | 91.9 | 51.6 | 11.9 | 29.6 | 51.3 |

The rejection is least near the loop's crossover, 7.6 dB at 422 kHz at ss_cold and 3 mA. Above 10 MHz it
rests on the ideal 1 nF load capacitor, and a real capacitor's ESL will lower it. The reference's own
rejection is not included.

![Supply rejection](psrr.png)

The output noise is an estimate from ngspice's .noise of the closed loop at 1 mA and the corner's rail and
temperature, scaled by the ladder gain to the code that the model bench picks (model bench). ngspice has no
periodic noise analysis, so the noise folded by the carrier is not included, and neither is the reference's
own noise.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Density at 10 kHz | 377 nV/rtHz | 380 nV/rtHz | 389 nV/rtHz |
| 10 Hz to 100 kHz | 132 uV rms | 136 uV rms | 133 uV rms |
| 10 Hz to 1 MHz | 342 uV rms | 345 uV rms | 351 uV rms |

![Output noise](noise.png)

### Regulator dynamics and currents

| Parameter | Conditions | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|---|
| Phase margin, loop broken at FB | 0 to 3 mA, codes -16, 0, +15 | 64.5 deg | 70.5 deg | 59.3 deg | 45 deg min | schematic core (`make schematic-core`), worse than CI (67.4, 73.0, 62.6 deg) |
| Phase margin, loop broken at GATE | 0 to 3 mA, code 0 | 53.6 deg | 56.5 deg | 51.8 deg | 45 deg min | worse of CI, loop and `make schematic-core` |
| Crossover and margin at 0 mA | loop broken at FB, code 0 | 146 kHz, 70.2 deg | 122 kHz, 74.6 deg | 167 kHz, 63.5 deg | | curves |
| Crossover and margin at 3 mA | same | 155 kHz, 87.5 deg | 126 kHz, 88.0 deg | 190 kHz, 87.2 deg | | curves |
| Wake-up from EN to 1% | rail pre-charged to 2.4 V, 3 mA | 5.29 us | 7.13 us | 4.92 us | 10 us max | CI, wakeup |
| Lowest VOUT on a 0 to 3 mA step | 1 us edges | 1.1634 V | 1.1667 V | 1.1541 V | 1.14 V min | schematic core, worse than CI (1.1698, 1.1722, 1.1627 V) |
| Highest VOUT on the release | 1 us edges | 1.2402 V | 1.2465 V | 1.2462 V | 1.26 V max | schematic core, worse than CI (1.2326, 1.2398, 1.2365 V) |
| Lowest and highest VOUT with 100 ns edges | same steps | 1.0974, 1.2888 V | 1.0920, 1.3023 V | 1.0839, 1.2891 V | | schematic core, worse than CI |
| Peak VOUT at start-up | EN tied to the rail, 1 us and 1 ms ramps, no load | 1.228 V | 1.239 V | 1.241 V | 1.32 V max | CI, startup |
| Settled VOUT error after start-up | same | 1.07 mV | 0.88 mV | 1.87 mV | 12 mV max | CI, startup |
| Bias current after start-up | same | 1.01 uA | 0.81 uA | 1.38 uA | 0.5 uA min | CI, startup |
| Quiescent current | 2.4 V, no load, carrier off | 52.6 uA, of which 12.0 uA for the fast path | | | 60 uA max | CI, quiescent |
| Off-state current | EN low, 85 C, 3.3 V | 0.483 uA | 0.339 uA | 0.818 uA | 1 uA max | CI, offstate |
| Output error from the carrier | code 0, 1 mA, rail at the corner supply, at most 3.25 V | 1.05 mV | 0.90 mV | 0.65 mV | 12 mV max | CI, chain |
| Output ripple at 13.56 MHz | same | 0.004 mV | 0.011 mV | 0.005 mV | 5 mV max | CI, chain |

![Load step](load_step.png)

![Wake-up](wakeup.png)

![Loop gain and phase](loop_gain.png)

![Line and load regulation](line_load.png)

### Rectifier

| Parameter | Conditions | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|---|
| Efficiency | 1 mA, rail held at 3.0 V, steady state | 86.0% | 86.8% | 78.1% | 65% min | CI, rectifier |
| Largest pMOS gate voltage from the carrier's start | full-amplitude start on a 3.0 V rail, 1 mA | 2.85 V | 2.86 V | 2.82 V | 3.3 V max | CI, rectifier |
| Largest voltage across any rectifier gate from the carrier's start | same, every MOS, gate to source, drain and bulk | 2.93 V | 2.94 V | 2.94 V | 3.3 V max | CI, rectifier |
| Largest pMOS gate voltage from the carrier's start | full-amplitude start, rail held at 3.3 V, 3 mA | 3.219 V | 3.214 V | 3.193 V | 3.3 V max | CI, bridgestress |
| Largest voltage across any rectifier gate from the carrier's start | same, every MOS | 3.230 V | 3.250 V | 3.250 V | 3.3 V max | CI, bridgestress |
| Lowest n+ node in the substrate | same | -0.396 V | -0.560 V | -0.427 V | | CI, bridgestress (an AC node, the bridge nMOS drain) |

Efficiency over rail and load, rail held by the reader's power control, steady state (curves run of commit
142361e, `make curves-transient`, schematic rectifier):

| Rail | tt, 0.3 mA | tt, 1 mA | tt, 3 mA | ss_cold, 1 mA | ff_hot, 1 mA |
|---|---|---|---|---|---|
| 1.8 V | 84.2% | 81.5% | 76.0% | 81.7% | 80.5% |
| 2.4 V | 85.0% | 84.9% | 81.1% | 85.3% | 82.9% |
| 3.0 V | 82.8% | 86.0% | 83.9% | 86.8% | 78.1% |
| 3.3 V | 78.2% | 85.2% | 84.5% | 87.0% | 71.2% |

The specification sets the efficiency at 3.0 V and 1 mA. At higher rails and light loads the efficiency
falls, most at ff_hot (71.2% at 3.3 V and 1 mA). The losses were not broken down by device. Your power
control should keep the rail near the lowest target that your bursts allow.

![Rectifier efficiency](efficiency.png)

### Power-good

| Parameter | Conditions | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|---|
| Trip points at VOUT | rising on a slow ramp and falling in a rail decay, codes -16, 0, +15 | 1.1720 to 1.1769 V | 1.1710 to 1.1758 V | 1.1728 to 1.1780 V | 1.14 to 1.188 V | CI, pg |
| Falling edge, rail decay at 3 mA | carrier stopped | 1.1642 V | 1.1624 V | 1.1649 V | 1.14 V min | CI, pg |
| Trip points at VOUT, 40 samples | VOUT and rail driven, rising and slow fall | 1.1648 to 1.1841 V | 1.1638 to 1.1824 V | 1.1649 to 1.1860 V | 1.14 to 1.188 V | CI, pgtrip |
| Falling edge at 30 mV/us, 40 samples | VOUT and rail driven | 1.1485 V | 1.1427 V | 1.1512 V | 1.14 V min | CI, pgtrip |
| PG during a 0 to 3 mA step | 1 us edges | 1.1635 V | 1.1667 V | 0.00 V | 0.84 V min, not met at ff_hot | schematic core, worse than CI (1.1698, 1.1722, 0.00 V) |

![Coil voltage, rail and core rail in steady state at tt](chain_tt.png)

The plot shows the chain testbench at tt from the CI run, drawn by curves/plot_chain.py from its waveforms
(`make plots` draws it from the last `make sim`).

### Notes on the simulations

The pg and loadstep testbenches start powered down from a state that they set (uic, with the storage
capacitors charged), because their operating points otherwise need ngspice's transient fallback at ss_cold.
The trim and model testbenches reach every closed-loop point through plateaus of a transient for the same
reason, and the steps testbench steps the ladder through its codes in a transient. The chain, loadstep,
wakeup, quiescent, offstate, trim, model and steps testbenches select the KLU solver for their
transients, which factors the extracted core's matrix many times faster. The model testbench's .noise run
keeps the default solver, because KLU breaks .noise, and a plateau transient whose time step collapses in its first 10 ns under KLU, as it does on the redrawn core at tt, is run again on the default solver. The pg and startup testbenches keep the default solver, which ran them faster on the redrawn core, and pg takes its ramps in steps of at most 0.25 us, because a PG edge stalled the time step at ss_cold with 0.5 us. The pg decays run with a tighter truncation error test (trtol=1), and their pre-charge is released by a conductance that follows a 0.1 us ramp, because a switch's jump and PG's falling edges stalled the time step there. The chain runs at a relative tolerance of 1e-3, which moves its figures by
at most 0.003 mV against 1e-4. The extracted netlist carries a shunt of 1 pS from every node to ground
(gshunt), at most 3.3 pA a node, without which its operating points fail. The kit's MOS models drop their
own estimate of overlap and fringe capacitance in the extracted netlist (pre_layout=0), and the extraction
does not replace all of it, so the pass gate reads about 0.2 pF lower there than on the schematic.

## Error model

The model in model/error_model.py predicts the output as

    VOUT = G(code, T) * (VREF + Vos(T) + dVline(VRECT, T) + dVload(ILOAD, T))

where G is the ladder gain from the ladder alone with VOUT at each code's own output, Vos the offset at FB
at the trim point, and dVline and dVload the changes at FB from the trim point's rail and load, measured in
the closed loop at code 0 and interpolated linearly between 1.8, 2.4 and 3.3 V, 0, 1 and 3 mA and 0, 27 and
85 C. The model bench measures these at each corner on the extracted core and picks the code with the
production script's method. It then compares the model with the transistors on closed-loop runs apart from
those it was calibrated on, at the trimmed code and at codes -16, -8, +8 and +15, at 0, 27, 50 and 85 C and
at rails and loads on and between the calibration values. The
model leaves out the interaction of rail and load, the change of loop gain with the code, the reference's
error and noise, and the carrier ripple. `make model-records` writes the code table over temperature
(doc/curves/code_table.csv), the model's figures at each corner (doc/curves/model.csv) and a trim yield
estimate from the spread of the trim samples of the CI run of commit 1125776, with the first-cut amplifier
(doc/curves/trim_yield.csv).

## Layout

![Drawn regulator core](regulator_core_layout.png)

The regulator core is drawn by layout/regulator_core.py (`make layout`) in 292.0 um by 214.6 um
(62,663 um2). The input pair is common-centroid with dummies, the folding sinks and mirror loads are
interdigitated, the 77 ladder units sit in one row with two dummies at each end, and the pass device is one
array of 24 fingers between short 4 um Metal3 buses for VRECT and VOUT, which carry 8 mA by the Metal3
current-density rule of the SG13G2 Process Specification (Section 2.15). The VOUT and VRECT pins are each
drawn once, at the middle of the pass device. The ladder and Cc sense VOUT on a trunk of their own that joins
the VOUT bus only under the pin, so connect your load at the VOUT pin: the drop between the pin and the sense
point is 0.07 mV at 3 mA (0.09 mV at 85 C), worked from the drawn geometry (doc/design_notes.md, Wiring drops
at 3 mA). The core passes KLayout DRC with no error and matches its schematic in LVS, and its extracted
netlist carries capacitance only. Antenna and density rules are not run. `make layout-plot` draws the plot
above.

## Crossings

doc/crossings.md lists each block's shortest testbench at slow devices with 0 C and 3.3 V, fast devices
with 85 C and 1.8 V, slow devices with best-case passives at 85 C and 1.8 V, and fast devices with
worst-case passives at 0 C and 3.3 V, from `make crossings` on commit dd5b58d (extracted core, before the
switch that parks the copy node at shutdown, which is off in these runs). Two kinds of case miss there. The
phase margin with the loop broken at GATE falls to 37.8 deg at slow devices and 38.2 deg at fast devices with
worst-case passives, both at 0 C, 3.3 V and 3 mA, and PG falls during the load step at 85 C and 1.8 V, as at
ff_hot. The lowest and highest VOUT on the load steps meet 1.14 and 1.26 V at every crossing, and
power-good, start-up, wake-up and the rectifier meet their rows. The rectifier and bridgestress testbenches
also meet their rows at the four crossings with the present rectifier (`signoff sim` runs of commit 142361e,
doc/design_notes.md).

On the present tree, with the switch, the loop testbench gives 38.3 deg at slow devices and 38.6 deg at
fast devices with worst-case passives at 0 C (`signoff sim crossings/crossings.toml loop`, commit ae372b3,
extracted core). The GATE-break margin is low with the rail at 3.3 V and 3 mA from 0 to 85 C, not only at
the crossings. With typical devices it is 42.9, 43.6 and 44.99 deg at 0, 27 and 85 C (`signoff sim` loop
runs at tt with the rail at 3.3 V, commit 142361e, extracted core), while the margin with the loop broken at
FB stays at 65.3 deg or more, so the phase margin row holds. At ff_hot the GATE-break margin is 51.8 deg.

## Open items

signoff/pending lists every figure that is not met. PG deasserts for about 1 us during a 0 to 3 mA step with
1 us edges at ff_hot and at 85 C with 1.8 V (see Load steps above). The phase margin with the loop broken
at GATE falls below 45 deg with the rail at 3.3 V and 3 mA (see Crossings). Three sizings of the present amplifier reach 45 deg at the 0 C crossings, but each gives up
load-step figures, so none is drawn (doc/design_notes.md). The extraction drops
part of the pass gate's capacitance, so the GATE-dependent figures are also run on the schematic core and the
worse is quoted. The data recovery from the carrier is not built yet.
