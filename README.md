# jelvreg

jelvreg is an analog hard macro on IHP SG13G2 that powers a duty-cycled implantable stimulator from a
13.56 MHz inductive link. A threshold-cancelled bridge rectifies the coil carrier into a storage rail (VRECT)
that is left free between 1.8 and 3.3 V, so surplus link power is stored on the 100 nF off-chip capacitor
rather than burnt in a clamp. A trimmed low-dropout regulator makes the 1.20 V core rail (VOUT) from it and
asserts power-good (PG). Every device sits on VRECT, so the macro uses sg13_hv transistors, rppd and rhigh
resistors and cap_cmim capacitors only. The regulator core is drawn by a script, passes KLayout DRC and
netgen LVS, and every testbench simulates its extracted netlist. The rectifier, bias and power-good stay
schematics.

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
commit 68c969f (12 minutes on 8 cores). Every figure comes from the schematics, with estimated wire loads,
because no block is drawn yet. Worst is the worst value over the corners tt (2.4 V, 27 C), ss_cold (1.8 V,
0 C) and ff_hot (3.3 V, 85 C), and over the 40 mismatch samples of each corner where the row has them.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Rectifier efficiency at 1 mA on a pre-charged 3.0 V rail, steady state (schematic) | at least 65 | 73.497 | % | ff_hot | 73.497 | 86.513 | met on the schematic |
| Output error after trim at 27 C, 2.4 V, 1 mA, held over 1.8 to 3.3 V, 0 to 85 C and 0 to 3 mA | at most 1 | 0.5617 | % | ss_cold sample 5 | 0.0383 | 0.5617 | met on the schematic |
| Output change from a 2.4 V to a 1.8 V rail at 3 mA, slow and 0 C | at most 1 | 0.0051632 | % | ss_cold | 0.0051632 | 0.0051632 | met on the schematic |
| Loop phase margin from the ladder current alone up to 3 mA | at least 45 | 57.158 | deg | ff_hot | 57.158 | 87.864 | met on the schematic |
| Wake-up from enable to within 1% of the final output, rail pre-charged to 2.4 V, 3 mA | at most 10 | 7.0909 | us | ss_cold | 5.4703 | 7.0909 | met on the schematic |
| Quiescent current of the whole macro at 2.4 V and no load | at most 60 | 39.867 | uA | tt | 39.867 | 39.867 | met on the schematic |
| Model's trimmed output against the transistors | at most 3 |  | mV |  |  |  | not measured |
| Off-state current at 85 C and 3.3 V | at most 1 | 0.024365 | uA | ff_hot temp=85 vdd=3.3 | 0.011657 | 0.024365 | met on the schematic (stretch) |
| Output ripple at the carrier frequency | at most 5 | 0.008 | mV | ss_cold | 0.006 | 0.008 | met on the schematic (stretch) |
| Carrier to 1.20 V output through the whole macro at the nominal trim code, 1 mA, typical | at most 12 | 1.037 | mV | tt | 1.037 | 1.037 | met on the schematic |
| Carrier to 1.20 V output through the whole macro at the nominal trim code, 1 mA | at most 12 | 1.037 | mV | tt | 0.572 | 1.037 | met on the schematic |
| Output voltage at which power-good rises on a slow ramp and falls during a rail decay | at least 1.14, at most 1.188 | 1.1776 | V | ff_hot | 1.1639 | 1.1776 | met on the schematic |
| Bias current after start-up from a slow and a fast rail ramp | at least 0.5 | 0.8112 | uA | ss_cold | 0.8112 | 1.3762 | met on the schematic |
| Phase margin with the loop broken at GATE, which also opens the local Cc loop, ladder current alone up to 3 mA | at least 45 | 54.894 | deg | ff_hot | 54.894 | 75.699 | met on the schematic |
| Largest gate-source, gate-drain or gate-well voltage of any bridge or dummy pMOS, rail near 3.3 V at 3 mA | at most 3.3 | 3.1949 | V | ss_cold | 3.1434 | 3.1949 | met on the schematic |
| Largest gate voltage of any bridge pMOS while the carrier starts at full amplitude on a pre-charged 3.0 V rail at 1 mA | at most 3.3 | 3.8882 | V | ss_cold | 3.7352 | 3.8882 | missed on the schematic |
| Output voltage at the falling edge of power-good during a rail decay at 3 mA | at least 1.14 | 1.1568 | V | ss_cold | 1.1568 | 1.1601 | met on the schematic |
| Peak output during start-up from a rail ramp with EN tied to the rail, unloaded | at most 1.32 | 1.2348 | V | ff_hot | 1.201 | 1.2348 | met on the schematic |

Two rows are open and stand in signoff/pending with the parts not built yet. The model row waits for the
error model. The bridge pMOS gates exceed 3.3 V for about 2 us when the carrier starts at full amplitude on
a charged rail, although they stay below 3.2 V in steady state at every corner, also with a 3.25 V rail and
3 mA.

![Coil voltage, rail and core rail in steady state at tt](doc/chain_tt.png)

The plot shows the chain bench at tt from the same run, drawn by `benches/plot_chain.py` (`make plots` draws it
from the last `make sim`).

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
targets where it is missing, and .ci/run installs gdstk, which the layout script uses.

| Command | What it does |
|---|---|
| `make sim` | Runs the whole macro from the coil carrier at the typical corner and prints its figures |
| `make test` | Runs the unit tests, prints the open items of signoff/pending and runs `signoff run` on every configuration in signoff/ (this is what CI runs) |
| `make layout` | Draws the regulator core into build/gds/regulator_core.gds |
| `make layout-plot` | Redraws doc/regulator_core_layout.png from the drawn core |
| `make crossings` | Runs each block's shortest testbench at the crossings of the supply, temperature and process ranges and writes doc/crossings.md (not part of CI) |
| `make gmid` | Sweeps the gm/ID tables of sg13_hv_nmos and sg13_hv_pmos into doc/gmid/ |
| `make rectifier-precharge` | Runs the rectifier bench from 2.9 V and 3.1 V pre-charges and checks that the efficiencies agree |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. While rows or parts stand in
signoff/pending the run ends in SIGNOFF OPEN, and every open item is printed by `make test`.

## Repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a file: rectifier, bias, error_amp, pass_device, trim_ladder, regulator_core, power_good and the top level jelvreg |
| benches/ | ngspice testbenches, the trim command bench and the crossings run |
| layout/ | The gdstk script of the regulator core and its plot |
| signoff/ | The sign-off configurations of the macro and of the drawn core, the locked limits and the pending list |
| crossings/ | The configuration of the crossings run, which CI does not run |
| tests/ | Unit tests, test cases and planted faults |
| doc/ | Datasheet, design notes, design review and gm/ID tables |

The error model with the production trim script (model/) is not built yet, and signoff/pending lists it.
