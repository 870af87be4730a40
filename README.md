# Digrail

Digrail is an active ESD power clamp for a 3.3 V I/O rail, built from SKY130
1.8 V devices stacked two high. An RC detector sees the fast edge of a
discharge, a stacked inverter pair drives both clamp gates toward the rail, and
a latch holds them there for the whole pulse. A timed shunt on the lower clamp
gate then lets the latch fall back, so a trigger on a powered rail cannot hold
the rail down. No 1.8 V device sees more than 1.98 V in normal operation, and
the design does not rely on snapback.

## Block diagram

```
 VDD ──┬───────────┬──────────────┬─────────────────────────────┬──────
       │           │              │                             │
  ┌────┴────┐ ┌────┴─────┐ ┌──────┴───────────────┐   VG2  ┌────┴─────┐
  │  bias   │ │ detector │ │ predriver            ├───────►│  clamp   │
  │ divider ├─┤  RC      ├►│ stage 1 ─A,AL► stage2│   VG1  │ upper    │
  │  + MIM  │ │          │ │ cascodes at MID      ├───┬───►│   X      │
  └────┬────┘ └────┬─────┘ └──────┬───────────────┘   │    │ lower    │
       │ MID ──────┼──────────────┘        ┌──────────┴──┐ └────┬─────┘
       │           │ TRIGL ◄────────────── │ feedback    │      │
       │           │                       │ latch diode │      │
       │           │                       │ REL timer   │      │
       │           │                       │ shunt       │      │
 VSS ──┴───────────┴───────────────────────┴─────────────┘      │
 VSSC ───────────────────────────────────────────────────────────┘
```

## Results

Every row of the specification is met. The limits and conditions of each row,
and every other figure, are in the [datasheet](doc/datasheet.rst), which names
the run behind each figure.

The extracted figures come from run ca91e08, `signoff run` on each of the
three configurations at all five corners at commit ca91e08. The rows of the
first two simulate the five leaf cells as extracted from their drawn layouts
with capacitance only, joined by the schematic top cell. The macro rows
simulate the whole drawn and wired macro as extracted. Every bench adds the
deep n-well junctions of the clamp, which extraction does not give. The
model's figures come from the Verilog-A model with the parameters that the
model bench fitted at tt, in the runs of `make characterise`, `make hbm`,
`make ramps` and `make bounce-sweep` on 2026-12-23, before the clamp's buses
were strapped in metal4.

| Row | Figure | Extracted at tt | Worst of five corners | Model at tt |
|---|---|---|---|---|
| esd_clamp, esd_clamp_drawn | Pad voltage from 25 ns, unpowered 1 A pulse | 2.68 V | 2.85 V at ss_hot | 2.69 V |
| esd_macro | The same on the whole extracted macro | 2.68 V | 2.85 V at ss_hot | |
| function_tt, function | Pad voltage after 25 ns, HBM-shaped discharge | 2.49 V | 2.59 V at ss_hot | 2.55 V |
| powerup_peak | Peak rail current, 1 us ramp to 3.47 V | 25.9 uA | 29.6 uA at ff_hot | 28.5 uA |
| powerup_settle | Rail current 2 us after the ramp, less standby | 0.0007 uA | 0.050 uA at ff_hot | not run |
| bounce | Peak clamp current, 400 mV step | 218 uA | 228 uA at ff_hot | 1.7 uA |
| bounce_macro (own) | The same on the whole extracted macro | 218 uA | 228 uA at ff_hot | |
| static_trigger | Peak rail current, 3.47 to 4.0 V at 1 V/ms | 1.14 uA | 14.0 uA at ff_hot | not run |
| release_settle | Settling time after a 1 A pulse on 3.3 V | 1.87 us | 2.68 us at sf_hot | not run |
| release_ringing | Rebounds out of the 10 uA band | 0 | 0 | not run |
| oxide_stress | Largest 1.8 V device voltage at 3.47 V | 1.735 V | 1.749 V at ff_hot | not modelled |
| oxide_stress_mismatch | The same over 20 mismatch samples | 1.738 V | tt only | not modelled |
| standby | Standby current, 3.3 V, 27 C | 0.93 uA | tt only | 0.93 uA, fitted |
| standby_fast_hot (stretch) | Standby current, ff, 3.47 V, 125 C | not run at tt | 8.52 uA at ff_hot | 8.61 uA at ff_hot, fitted |
| powerup_500ns (stretch) | Peak rail current, 500 ns ramp | 52.8 uA | 56.2 uA at ss_hot | 54.4 uA |
| model_agreement | Model against extracted clamp voltage at 1 A | 0.63 % | 2.56 % at ff_hot | |
| release_latched (own) | Lower clamp gate 20 ns after the pulse | 1.97 V | 1.95 V at fs_cold | not run |
| release_idle (own) | Lower clamp gate before the second pulse | 0.00001 V | 0.0013 V at ff_hot | not run |
| area (own) | Macro area, at most 1.2 times the leaves' 16,595 um2 | 18,852 um2 | | |
| area_aimed (own, stretch, missed) | Macro area, 1.1 times the leaves' sum or 18,254 um2 | 18,852 um2 | | |

The model_agreement figures come from `make characterise`, and CI measures
them again at every corner. The rows marked own are the project's. The
release rows show that the release bench set the latch and that the clamp let
go on a stiff rail. The area rows judge the macro against its leaves. At
1.14 times their sum it meets the 1.2 row and misses the 1.1 that it aims
at, which gates nothing.

The bounce row's clamp current is about 220 uA on the extracted layout,
against 68 to 70 uA on the schematic at ss_hot and sf_hot
(`signoff sim signoff/digrail.toml bounce --schematic`). Extraction finds
0.66 pF between the X bus and the VSSC bus and sheet of the drawn clamp. X
idles at MID and follows half of the 400 mV step within 1 ns, so that
capacitor alone carries about 130 uA, which the meter at VSSC reads as clamp
current. The model has no such capacitor.

In run 02c43c3 on the extracted layout, MID is left about 110 mV above
VDD/2 at tt after a release on a powered rail (release bench,
`idle_mid_offset_mv`), and returns with the divider's time constant of about
13 us. During the unpowered HBM-shaped discharge MID moves by 80 to 98 mV
within its first 400 ns (hbm bench, `mid_drift_mv`), which is more than the
50 mV that the plan budgeted. No row limits either offset.

## Layout

![Layout of the macro](doc/digrail_layout.png)

`make layout` draws the five leaf cells with the kit's device generators in
Magic, and then the macro `digrail` in a Magic session of its own, which
reads the leaves' GDS and wires them. The macro is 136.7 by 137.9 um,
18,852 um2 (`digrail.area_um2` of run ca91e08), 1.14 times the sum of its
leaves.

The divider lies along the bottom. Above it the clamp sits at the right,
flipped so that VDD faces the divider and VSSC the top edge, and the core
sits at the clamp's gate side with the predriver next to the clamp's gate
feeds. VG1, VG2, X and TRIGL cross a 4.8 um channel between the core and the
clamp, which keeps the two deep n-wells 6.3 um apart. Each route's width,
length and resistance are given beside it in `layout/macro.tcl`.

| Route | Resistance by squares and cuts | Budget |
|---|---|---|
| VG1, predriver track to clamp feed | 3.4 ohm | 5 ohm |
| VG2, predriver riser to clamp feed | 2.9 ohm | 5 ohm |
| VDD, finger straps to pin | 22.1 mohm | 50 mohm |
| VSSC, finger straps to pin | 21.9 mohm | 50 mohm |

Metal4 sheets over the clamp's two devices carry VDD and VSSC from every
comb column through via3 to the pins, so at 2 A no cross-section carries more
than 30 mA/um, against the 272 mA/um that 40 times the kit's 6.8 mA/um
rating allows. The counts stay under their budgets, so the benches carry only
their 0.2 ohm of clamp bus.

The macro is clean in KLayout's and Magic's DRC and matches its schematic in
LVS as one block, and every leaf does so on its own. The clamp's 960 fingers
would each be a device in an extracted netlist, so `make layout` writes the
clamp's and the macro's netlists itself with Magic's merge of parallel
devices and the same capacitors, and the configurations simulate those
through their `extracted` key.

## Ports

| Port | Direction | Pin | Description |
|---|---|---|---|
| VDD | inout | metal4 along the clamp's lower long edge, 66 um at y 68.1 to 72.2 um, reaching the right edge | Protected rail, 3.13 to 3.47 V in operation |
| VSS | inout | metal1 on the clamp's substrate ring at the right edge, x 136.2 to 136.5 um, y 86.6 to 90.6 um | Ground of the trigger circuit and the substrate taps |
| VSSC | inout | metal4 from the clamp's upper long edge to the top edge, 66 um at y 126.6 to 137.9 um | Source of the lower clamp device, which carries the discharge current. Join it to VSS on the ESD ground bus |

The macro's origin is its lower left corner. The LEF abstract gives the
pins and hides every other metal from metal1 to metal4 under obstructions,
so a chip's buses can reach VDD and VSSC from the right edge or from metal5
above the clamp without crossing the core.

## Getting started

You need the SKY130 kit under `$PDK_ROOT`, ngspice 45, OpenVAF, Magic,
Netgen, KLayout, xschem, Yosys, GNU make, patch, Python 3 and `signoff`, the
project's sign-off command, installed on the machine. The Makefile makes a Python
environment in `build/venv` with numpy, matplotlib and pytest.

Set up and run the main job, which draws the layout, compiles the model and
judges every bench at every corner against the specification:

```
make signoff
```

Run the tests of the figure extraction and the model fits:

```
make test
```

While designing, `make sim BENCH=release CORNER=fs_cold` runs one bench at one
corner and leaves its waveforms in `build/sim/`. `make crossings` runs each
block's shortest bench at the corner crossings, outside CI, and writes the
record `doc/crossings.rst`. `make layout-plot` redraws the layout picture.
`bash .ci/run` runs everything that CI runs.

Three targets run longer sweeps outside CI on the Verilog-A model at every
corner, with the extracted transistors at one or two corners beside it as a
check. Each first fits the model at every corner with the model bench, then
writes a CSV record and a plot under `doc/records/`. A run or a figure that
fails is kept in the record as a failed row with its reason, and the target
then exits non-zero.

| Target | Sweep | Transistor corners | Record |
|---|---|---|---|
| `make ramps` | Power-up ramp time, peak clamp and rail current | tt, sf_hot | `doc/records/ramps.csv` |
| `make bounce-sweep` | Bounce step height, peak clamp current | tt, sf_hot | `doc/records/bounce_sweep.csv` |
| `make hbm` | HBM-shaped discharge, pad voltage | tt | `doc/records/hbm.csv` |

Two more targets record figures for the datasheet on the extracted view.
`make characterise` runs the model bench at every corner and the release
bench at tt, and `make temperature` runs the esd bench at -40, 27 and 125 C
at every corner. `make datasheet` draws the datasheet's plots from the
records, and the layout picture.

## Sign-off

Only the last line `SIGNOFF PASS` of `signoff run` on each configuration is a
sign-off. `signoff/digrail.toml` judges every row of the specification and
the model's agreement, `signoff/digrail_layout.toml` judges the drawn leaf
cells, and `signoff/digrail_macro.toml` judges the wired macro as one block,
with its LEF abstract. Each plants its faults in a copy and requires that a
check catches them. `signoff/pending` lists every figure not yet met and every part of the
specification not yet built, each with its reason, and CI prints it.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit per block, and the top cell `digrail` |
| `layout/` | The Magic layout scripts, with one part per block and one for the macro's wiring |
| `views/` | The macro's xschem symbol `digrail.sym` and SystemVerilog blackbox `digrail.sv` |
| `model/` | The Verilog-A model of the clamp |
| `benches/` | One ngspice testbench per figure group, the model bench's block decks and the record sweeps' decks |
| `measure/` | Figure extraction, run after each bench, and the model bench with its fits |
| `scripts/` | Crossing runs, record sweeps and plots |
| `tests/` | Tests of the figure extraction, and the planted faults |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `build/` | Built, never committed: the GDS of every cell, the macro's LEF `build/layout/digrail.lef`, its extracted netlist `build/layout/digrail.spice` and the LVS schematic `build/schematic/digrail.spice` |
| `doc/` | Datasheet, design review, design failures, crossing record, plots and the records under `records/` |
