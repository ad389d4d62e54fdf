# jelvreg

jelvreg is an analog hard macro on IHP SG13G2 that powers a duty-cycled implantable stimulator from a
13.56 MHz inductive link. A threshold-cancelled bridge rectifies the coil carrier into a storage rail (VRECT)
that is left free between 1.8 and 3.3 V, so surplus link power is stored on the 100 nF off-chip capacitor
rather than burnt in a clamp. A trimmed low-dropout regulator makes the 1.20 V core rail (VOUT) from it and
asserts power-good (PG). Every device sits on VRECT, so the macro uses sg13_hv transistors, rppd and rhigh
resistors and cap_cmim capacitors only. Beside the error amplifier's slow, accurate loop, a copy of the pass
device's current coupled into the amplifier's cascode bias speeds up the pass gate on load steps without
drawing current at no load. The regulator core is drawn by a script, passes KLayout DRC and LVS, and every
testbench simulates its extracted netlist. The rectifier, bias and power-good stay schematics.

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

## Results

The table is spec/table.md of the `signoff run signoff/jelvreg.toml` that `.ci/run` made on a clean clone of
commit 1f6f090, with the one row of `signoff run signoff/regulator_core.toml` from the same run last. The
whole run took 12 min 12 s on 8 cores and ended in SIGNOFF OPEN for the macro (25 of 26 spec items, the open
one in signoff/pending, and both planted faults caught) and SIGNOFF PASS for the drawn core. Worst is the
worst value over the corners tt (2.4 V, 27 C), ss_cold (1.8 V, 0 C) and ff_hot (3.3 V, 85 C), and over the 40
mismatch samples of each corner where the row has them. The last column gives the view. Every testbench that
contains the regulator core simulates its extracted netlist, and the rectifier, bias and power-good are
schematics. For the loop and load-step rows the table quotes the schematic core from `make schematic-core`
(commit dd5b58d, same core) where it is worse than the extracted one. signoff's status reads "met on the
schematic" for every row of the macro's configuration, because the rectifier, bias and power-good are
schematics, and it is shortened to "met" here. The model row compares the error model with the extracted core
at the code that the production trim picks.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | View |
|---|---|---|---|---|---|---|---|---|
| Rectifier efficiency at 1 mA on a pre-charged 3.0 V rail, steady state (schematic) | at least 65 | 78.138 | % | ff_hot | 78.138 | 86.769 | met | schematic |
| Output error after trim at 27 C, 2.4 V, 1 mA, held over 1.8 to 3.3 V, 0 to 85 C and 0 to 3 mA | at most 1 | 0.3106 | % | ff_hot sample 27 | 0.0265 | 0.3106 | met | extracted core |
| Output change from a 2.4 V to a 1.8 V rail at 3 mA, slow and 0 C | at most 1 | 0.0063291 | % | ss_cold | 0.0063291 | 0.0063291 | met | extracted core |
| Loop phase margin from the ladder current alone up to 3 mA | at least 45 | 59.258 | deg | ff_hot | 59.258 | 88.269 | met | schematic core (make schematic-core), worse than extracted |
| Wake-up from enable to within 1% of the final output, rail pre-charged to 2.4 V, 3 mA | at most 10 | 7.1266 | us | ss_cold | 4.9222 | 7.1266 | met | extracted core |
| Quiescent current of the whole macro at 2.4 V and no load | at most 60 | 52.627 | uA | tt | 52.627 | 52.627 | met | extracted core |
| Model's trimmed output against the transistors | at most 3 | 0.4166 | mV | ff_hot | 0.1503 | 0.4166 | met | model against extracted core |
| Off-state current at 85 C and 3.3 V | at most 1 | 0.81842 | uA | ff_hot temp=85 vdd=3.3 | 0.33866 | 0.81842 | met (stretch) | extracted core |
| Output ripple at the carrier frequency | at most 5 | 0.011 | mV | ss_cold | 0.004 | 0.011 | met (stretch) | extracted core |
| Carrier to 1.20 V output through the whole macro at the nominal trim code, 1 mA, typical | at most 12 | 1.048 | mV | tt | 1.048 | 1.048 | met | extracted core |
| Carrier to 1.20 V output through the whole macro at the nominal trim code, 1 mA | at most 12 | 1.048 | mV | tt | 0.649 | 1.048 | met | extracted core |
| Output voltage at which power-good rises on a slow ramp and falls during a rail decay | at least 1.14, at most 1.188 | 1.178 | V | ff_hot | 1.171 | 1.178 | met | extracted core |
| Bias current after start-up from a slow and a fast rail ramp | at least 0.5 | 0.81119 | uA | ss_cold | 0.81119 | 1.3762 | met | extracted core |
| Phase margin with the loop broken at GATE, which also opens the local Cc loop, ladder current alone up to 3 mA | at least 45 | 51.762 | deg | ff_hot | 51.762 | 66.131 | met | extracted core |
| Largest gate-source, gate-drain or gate-well voltage of any bridge or dummy pMOS, rail held at 3.3 V at 3 mA | at most 3.3 | 3.2191 | V | tt | 3.1929 | 3.2191 | met | schematic |
| Largest gate-source, gate-drain or gate-bulk voltage of any rectifier MOS device from the carrier start at t = 0, rail held at 3.3 V at 3 mA | at most 3.3 | 3.25 | V | ss_cold | 3.2305 | 3.25 | met | schematic |
| Largest gate voltage of any bridge pMOS while the carrier starts at full amplitude on a pre-charged 3.0 V rail at 1 mA | at most 3.3 | 2.8623 | V | ss_cold | 2.8158 | 2.8623 | met | schematic |
| Largest gate-source, gate-drain or gate-bulk voltage of any rectifier MOS device while the carrier starts at full amplitude on a pre-charged 3.0 V rail at 1 mA | at most 3.3 | 2.9447 | V | ff_hot | 2.9328 | 2.9447 | met | schematic |
| Output voltage at the falling edge of power-good during a rail decay at 3 mA | at least 1.14 | 1.1624 | V | ss_cold | 1.1624 | 1.1649 | met | extracted core |
| Peak output during start-up from a rail ramp with EN tied to the rail, unloaded | at most 1.32 | 1.2414 | V | ff_hot | 1.2172 | 1.2414 | met | extracted core |
| Output error after each start-up ramp with EN tied to the rail, unloaded | at most 12 | 1.867 | mV | ff_hot | 0.877 | 1.867 | met | extracted core |
| Output voltage at which power-good rises on a slow ramp and falls as the rail decays, on 40 mismatch samples | at least 1.14, at most 1.188 | 1.186 | V | ff_hot sample 26 | 1.1638 | 1.186 | met | schematic |
| Output voltage at the falling edge of power-good as the rail falls at 30 mV/us, on 40 mismatch samples | at least 1.14 | 1.1427 | V | ss_cold sample 28 | 1.1427 | 1.1656 | met | schematic |
| Lowest output during a 0 to 3 mA load step and its release with 1 us edges, rail from a source | at least 1.14 | 1.1541 | V | ff_hot | 1.1541 | 1.1667 | met | schematic core (make schematic-core), worse than extracted |
| Highest output during a 0 to 3 mA load step and its release with 1 us edges, rail from a source | at most 1.26 | 1.2465 | V | ss_cold | 1.2402 | 1.2465 | met | schematic core (make schematic-core), worse than extracted |
| Lowest power-good level during a 0 to 3 mA load step and its release with 1 us edges, 70% of the 1.20 V rail | at least 0.84 | -0.00011728 | V | ff_hot | -0.00011728 | 1.1722 | missed | extracted core |
| Production trim's verification at the picked code accepts the sample (1) or rejects it (0) | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met | extracted core |
| Largest difference between the ladder's step table at 27 C and the production trim table, as output voltage at 1.20 V | at most 0.6 | 0.4866 | mV | ss_cold | 0.0009 | 0.4866 | met | extracted core |
| Loop phase margin of the drawn regulator core from the ladder current alone up to 3 mA (extracted) | at least 45 | 62.555 | deg | ff_hot | 62.555 | 88.683 | met | extracted core |

One row stands in signoff/pending: PG deasserts for about 1 us during a 0 to 3 mA step with 1 us edges at
ff_hot, where VOUT dips to 1.163 V on the extracted core and 1.154 V on the schematic core, below PG's
falling trip. VOUT stays within 1.14 to 1.26 V through the steps at every corner. Ten attempts, the analysis
that bounds them and the review of the kept design are in doc/design_notes.md and doc/design_review.rst. The
crossings (doc/crossings.md) add the same PG case at 85 C and 1.8 V. With the rail at 3.3 V and 3 mA, from
0 to 85 C, the margin with the loop broken at GATE falls below 45 deg, to 38.3 deg at least (slow devices,
0 C), and six sizings were tried for it. The rows on the loop, load steps and
wake-up quote the worse of the extracted core (CI) and the schematic core (`make schematic-core`), because
the extraction drops part of the pass gate's capacitance (a 'tool:' row in signoff/pending). The datasheet
(doc/datasheet.md) gives every figure with the run that made it, the production trim procedure, the error
model's figures and the main curves.

![Coil voltage, rail and core rail in steady state at tt](doc/chain_tt.png)

The plot shows the chain bench at tt from the same run, drawn by `curves/plot_chain.py` (`make plots` draws it
from the last `make sim`).

![Drawn regulator core](doc/regulator_core_layout.png)

The drawn regulator core, 292.0 um by 214.6 um, as `make layout-plot` draws it. It passes KLayout DRC and
netgen LVS through signoff.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| AC1, AC2 | input | differential carrier | Secondary coil terminals, with the tuning capacitor across them |
| VRECT | supply | 1.8 to 3.3 V | Rectified rail, to the off-chip storage capacitor |
| VOUT | output | 1.20 V | Core rail, 0 to 3 mA on 1 nF |
| VREF | input | 0.600 V | Reference, draws no DC current |
| EN | input | 0 or VRECT | High enables the regulator |
| TRIM4 to TRIM0 | input | 0 or VOUT | Trim code in two's complement, 00000 is nominal, each step raises VOUT by about 0.2% |
| PG | output | 0 or VOUT | High while VOUT is above its power-good threshold |
| VSS | ground | 0 | Substrate |

The datasheet (doc/datasheet.md) gives the operation, special cases and every figure with the run that
made it.

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, KLayout, Magic and netgen, and the `signoff`
command, which judges every figure against the specification, runs DRC, LVS and the extraction, and is a
tool that this project needs but does not contain. Python 3 with NumPy and pytest is installed by the make
targets where it is missing, as is matplotlib for the plot targets, and .ci/run installs gdstk, which the
layout script uses. The production trim script, model/trim.py, needs Python 3 alone.

| Command | What it does |
|---|---|
| `make sim` | Runs the whole macro from the coil carrier at the typical corner and prints its figures |
| `make test` | Runs the unit tests, prints the open items of signoff/pending and runs `signoff run` on every configuration in signoff/ (this is what CI runs) |
| `make layout` | Draws the regulator core into build/gds/regulator_core.gds |
| `make layout-plot` | Redraws doc/regulator_core_layout.png from the drawn core |
| `make crossings` | Runs each block's shortest testbench at the crossings of the supply, temperature and process ranges and writes doc/crossings.md (not part of CI) |
| `make gmid` | Sweeps the gm/ID tables of sg13_hv_nmos and sg13_hv_pmos into doc/gmid/ |
| `make rectifier-precharge` | Runs the rectifier bench from 2.9 V and 3.1 V pre-charges and checks that the efficiencies agree |
| `make pass-gate` | Reads the pass device's gate capacitance at tt with the kit's layout estimate (pre_layout=1) and without it (pre_layout=0), as the extracted core has it (not part of CI) |
| `make schematic-core` | Runs the loop, loadstep and wakeup testbenches on the schematic core at tt, ss_cold and ff_hot, about 15 CPU minutes (not part of CI) |
| `make step-table` | Writes the production trim step table model/step_table.csv from the drawn ladder at tt |
| `make model-records` | Runs the model bench at every corner and writes the code table, the model's figures, a trim yield estimate and their plots (not part of CI) |
| `make curves-small-signal` | Runs the loop gain, supply rejection and regulation curves on the extracted core and draws their plots (not part of CI) |
| `make curves-transient` | Runs the efficiency grid, load-step and wake-up waveforms and draws their plots (not part of CI) |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. While rows or parts stand in
signoff/pending the run ends in SIGNOFF OPEN, and every open item is printed by `make test`.

## Repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a file: rectifier, bias, error_amp, pass_device, trim_ladder, regulator_core, power_good and the top level jelvreg |
| benches/ | The testbenches that signoff runs, the trim command bench and their shared includes |
| model/ | The error model, the production trim script (trim.py) with its step table, and the model and steps command benches |
| layout/ | The gdstk script of the regulator core and its plot |
| signoff/ | The sign-off configurations of the macro and of the drawn core, the locked limits and the pending list |
| crossings/ | The configuration and driver of the crossings run, which CI does not run |
| curves/ | The configurations, decks, drivers and plot scripts of the datasheet's curves, which CI does not run |
| checks/ | Checks outside CI: the rectifier's pre-charge run and the pass-gate capacitance deck |
| sizing/ | The gm/ID sweep of the hv devices |
| tests/ | Unit tests, test cases and planted faults |
| doc/ | Datasheet, design notes, design review, plots, curve tables and gm/ID tables |
