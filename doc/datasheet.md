# jelvreg datasheet

jelvreg takes the 13.56 MHz carrier of an implant's secondary coil and delivers a trimmed 1.20 V core rail
with power-good. It is built for a duty-cycled stimulator, where the rail between bursts is carried by an
off-chip 100 nF storage capacitor. The regulator core (error amplifier, pass device, trim ladder and
compensation capacitor) is drawn, and every figure of the macro is simulated with its extracted netlist. The
rectifier, bias and power-good are schematics with estimated wire loads.

## Operation

The coil drives AC1 and AC2. The bridge rectifier charges VRECT, and the reader's power control holds the
carrier so that VRECT stays at its target between 1.8 and 3.3 V. The bridge nMOS gates share one node held
one threshold above VSS by a replica, so their drop is small, and the replica is fed only while the carrier
runs. The bridge pMOS gates follow the opposite AC node through coupling capacitors and are clamped below
VRECT, so no gate sees the coil's full differential peak.

With EN high the bias starts, the error amplifier regulates the ladder tap to VREF and VOUT settles at
1.20 V for the code on TRIM4 to TRIM0. PG rises once VOUT passes its threshold. With EN low the bias and
amplifier draw no current, the pass device is turned off, VOUT falls through the ladder and PG is low. The
rectifier charges VRECT whether EN is high or low.

### Trim

The trim code is two's complement. All-low pins select code 0, the nominal ladder ratio, which is what the
pins read while VOUT is still rising. Each step up raises VOUT by about 0.2%, and the range is about
-3.1% to +3.4% of the nominal output. The production code is chosen at 27 C, 2.4 V and 1 mA and then held.

### Load steps

The regulator follows slow load changes over the whole 0 to 3 mA range, but not a step of the whole range
in 1 us. Such a step takes VOUT down by about 70 to 80 mV and its release up by about 75 to 85 mV, and PG
deasserts during the dip. The amplifier corrects the error through its compensation capacitor only, so a
faster step gives a larger excursion. If your load can step by more than about 1 mA within a few
microseconds, spread the step over time, and do not treat a short PG deassertion during such a step as a
brown-out. Output capacitors other than 1 nF are not characterised.

### Special cases

When the carrier stops, VRECT decays through the macro's own current. The bridge then leaks like plain MOS
diodes. As VOUT falls, PG falls before VOUT leaves 1.14 V, also at a 3 mA load.

When EN is tied to VRECT and the rail rises from zero, VOUT follows the rail and then settles at 1.20 V.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| AC1, AC2 | input | differential carrier | Coil terminals. The coil sees the bridge and the tuning capacitor only |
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

## Characteristics

Every figure in this section comes from the `signoff run signoff/jelvreg.toml` that `.ci/run` made on a clean
clone of commit 50e1713. The regulator core is its extracted netlist in every testbench that contains it
(all but rectifier, bridgestress and pgtrip), and the rectifier, bias and power-good are schematics. The last
column names the testbench. The corners are tt (2.4 V, 27 C), ss_cold (1.8 V, 0 C, slow devices, worst-case
resistors and capacitors) and ff_hot (3.3 V, 85 C, fast devices, best-case resistors and capacitors), with
the exceptions given in the conditions.

### Rectifier

| Parameter | Conditions | tt | ss_cold | ff_hot | Limit | Testbench |
|---|---|---|---|---|---|---|
| Efficiency | 1 mA, rail held at 3.0 V, steady state | 85.1% | 86.7% | 72.0% | 65% min | rectifier |
| Largest pMOS gate voltage from the carrier's start | full-amplitude start on a 3.0 V rail, 1 mA | 2.81 V | 2.88 V | 2.78 V | 3.3 V max | rectifier |
| Largest pMOS gate voltage from the carrier's start | rail held at 3.25 V, 3 mA | 3.147 V | 3.244 V | 3.114 V | 3.3 V max | bridgestress |

### Regulator

| Parameter | Conditions | tt | ss_cold | ff_hot | Limit | Testbench |
|---|---|---|---|---|---|---|
| Output error from the carrier | code 0, 1 mA, rail at the corner supply, at most 3.25 V | 1.02 mV | 0.91 mV | 0.55 mV | 12 mV max | chain |
| Output ripple at 13.56 MHz | same | 0.005 mV | 0.013 mV | 0.007 mV | 5 mV max | chain |
| Error after trim, worst of 40 samples | code chosen at 27 C, 2.4 V, 1 mA, held over 1.8 to 3.3 V, 0 to 85 C, 0 to 3 mA | 0.307% | 0.188% | 0.286% | 1% max | trim |
| Line regulation | 2.4 V to 1.8 V at 3 mA, slow, 0 C | | 0.0052% | | 1% max | dropout |
| Phase margin, loop broken at FB | 0 to 3 mA, codes -16, 0, +15 | 68.8 deg | 73.4 deg | 61.9 deg | 45 deg min | loop |
| Phase margin, loop broken at GATE | 0 to 3 mA, code 0 | 54.4 deg | 56.5 deg | 50.5 deg | 45 deg min | loop |
| Wake-up from EN to 1% | rail pre-charged to 2.4 V, 3 mA | 6.24 us | 8.01 us | 3.29 us | 10 us max | wakeup |
| Lowest VOUT on a 0 to 3 mA step | 1 us edges | 1.1310 V | 1.1225 V | not measured | 1.14 V min, not met | loadstep |
| Highest VOUT on the release | 1 us edges | 1.2762 V | 1.2838 V | not measured | 1.26 V max, not met | loadstep |
| Lowest and highest VOUT with 100 ns edges | same steps | 1.0800, 1.3080 V | 1.0712, 1.3243 V | not measured | | loadstep |
| Peak VOUT at start-up | EN tied to the rail, 1 us and 1 ms ramps, no load | 1.218 V | 1.219 V | 1.227 V | 1.32 V max | startup |
| Settled VOUT error after start-up | same | 1.06 mV | 0.87 mV | 0.71 mV | 12 mV max | startup |
| Bias current after start-up | same | 1.01 uA | 0.81 uA | 1.38 uA | 0.5 uA min | startup |
| Quiescent current | 2.4 V, no load, carrier off | 40.8 uA | | | 60 uA max | quiescent |
| Off-state current | EN low, 85 C, 3.3 V | 0.689 uA | 0.573 uA | 0.903 uA | 1 uA max | offstate |

### Power-good

| Parameter | Conditions | tt | ss_cold | ff_hot | Limit | Testbench |
|---|---|---|---|---|---|---|
| Trip points at VOUT | rising on a slow ramp and falling in a rail decay, codes -16, 0, +15 | 1.1721 to 1.1764 V | 1.1710 to 1.1756 V | 1.1728 to 1.1782 V | 1.14 to 1.188 V | pg |
| Falling edge, rail decay at 3 mA | carrier stopped | 1.1651 V | 1.1628 V | 1.1660 V | 1.14 V min | pg |
| Trip points at VOUT, 40 samples | VOUT and rail driven, rising and slow fall | 1.1648 to 1.1836 V | 1.1638 to 1.1822 V | 1.1649 to 1.1861 V | 1.14 to 1.188 V | pgtrip |
| Falling edge at 30 mV/us, 40 samples | VOUT and rail driven | 1.1485 V | 1.1427 V | 1.1512 V | 1.14 V min | pgtrip |
| PG during a 0 to 3 mA step | 1 us edges | 0.00 V | 0.00 V | not measured | 0.84 V min, not met | loadstep |

The thresholds move by less than 0.2 mV over the trim codes, because the comparator has its own divider. At
ff_hot the loadstep testbench's start from a powered-down state has not settled by its first step (VOUT is
1.302 V at 49 us), so it prints no figure there. A start from an operating point gave 1.1315 V and 1.2799 V
at ff_hot, with PG dropping.

![Coil voltage, rail and core rail in steady state at tt](chain_tt.png)

The plot shows the chain testbench at tt from the same run, drawn by benches/plot_chain.py from its
waveforms (`make plots` draws it from the last `make sim`).

### Notes on the simulations

The pg and loadstep testbenches start powered down from a state that they set (uic, with the storage
capacitors charged), because their operating points otherwise need ngspice's transient fallback at ss_cold.
The trim testbench reaches every point through plateaus of a transient for the same reason. The chain, pg and
loadstep testbenches select the KLU solver, which factors the extracted core's matrix many times faster.
The extracted netlist carries a shunt of 1 pS from every node to ground (gshunt), at most 3.3 pA a node,
without which its operating points fail. The kit's MOS models drop their own estimate of overlap and fringe
capacitance in the extracted netlist (pre_layout=0), and the extraction does not replace all of it, so the
pass gate reads about 0.2 pF lower there than on the schematic.

## Layout

![Drawn regulator core](regulator_core_layout.png)

The regulator core is drawn by layout/regulator_core.py (`make layout`) in 279.3 um by 209.0 um
(58,389 um2). The input pair is common-centroid with dummies, the folding sinks and mirror loads are
interdigitated, the 77 ladder units sit in one row with two dummies at each end, and the pass device is one
array of 24 fingers on 4 um Metal3 buses for VRECT and VOUT, which carry 8 mA by the Metal3 current-density
rule of the SG13G2 Process Specification (Section 2.15). Every port is labelled on Metal3 in the top cell. The
core passes KLayout DRC with no error and matches its schematic in netgen LVS, and its extracted netlist
carries capacitance only. Antenna and density rules are not run. `make layout-plot` draws the plot above.

## Crossings

doc/crossings.md lists each block's shortest testbench at slow devices with 0 C and 3.3 V, fast devices
with 85 C and 1.8 V, slow devices with best-case passives at 85 C and 1.8 V, and fast devices with
worst-case passives at 0 C and 3.3 V. Three cases miss there. The phase margin with the loop broken at GATE
falls to 38 deg at 0 C and 3.3 V, PG does not rise within the short bench's ramp at fast devices, 0 C and
3.3 V, and the load steps miss as they do at the sign-off corners, except that the lowest VOUT on the step meets
1.14 V at the two 3.3 V crossings. The crossings were run on commit 1dd870a, whose circuits and
drawn core are those of this edition. The pg and loadstep testbenches have since changed only how they start
and which solver they use.

## Open items

signoff/pending lists what is not met or not built yet. The error model, the production trim script and the
circuit fault that moves a model figure are not built yet, so the model's agreement row is open. The
regulator does not hold VOUT within 1.14 to 1.26 V, or PG asserted, through a 0 to 3 mA step with 1 us
edges (see Load steps above). At the crossings, the phase margin with the loop broken at GATE falls below
45 deg at 0 C and 3.3 V, and the short power-good testbench finds no rising edge within its ramp at fast
devices, 0 C and 3.3 V.
