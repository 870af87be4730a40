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

The extracted figures come from `bash .ci/run` on a clean clone of commit
02c43c3, which ran `signoff run` on both configurations at all five corners.
The five leaf cells are extracted from their drawn layouts with capacitance
only, and the top cell that joins them adds the deep n-well junctions of the
clamp. The model's figures come from the Verilog-A model with the parameters
that the model bench fitted at tt, in the runs of `make characterise`,
`make hbm`, `make ramps` and `make bounce-sweep` on 2026-12-23.

| Row | Figure | Extracted at tt | Worst of five corners | Model at tt |
|---|---|---|---|---|
| esd_clamp, esd_clamp_drawn | Pad voltage from 25 ns, unpowered 1 A pulse | 2.68 V | 2.85 V at ss_hot | 2.69 V |
| function_tt, function | Pad voltage after 25 ns, HBM-shaped discharge | 2.49 V | 2.59 V at ss_hot | 2.55 V |
| powerup_peak | Peak rail current, 1 us ramp to 3.47 V | 25.8 uA | 29.4 uA at ff_hot | 28.5 uA |
| powerup_settle | Rail current 2 us after the ramp, less standby | 0.0007 uA | 0.050 uA at ff_hot | not run |
| bounce | Peak clamp current, 400 mV step | 201 uA | 211 uA at ff_hot | 1.7 uA |
| static_trigger | Peak rail current, 3.47 to 4.0 V at 1 V/ms | 1.14 uA | 14.0 uA at ff_hot | not run |
| release_settle | Settling time after a 1 A pulse on 3.3 V | 1.87 us | 2.68 us at sf_hot | not run |
| release_ringing | Rebounds out of the 10 uA band | 0 | 0 | not run |
| oxide_stress | Largest 1.8 V device voltage at 3.47 V | 1.735 V | 1.749 V at ff_hot | not modelled |
| oxide_stress_mismatch | The same over 20 mismatch samples | 1.738 V | tt only | not modelled |
| standby | Standby current, 3.3 V, 27 C | 0.93 uA | tt only | 0.93 uA, fitted |
| standby_fast_hot (stretch) | Standby current, ff, 3.47 V, 125 C | not run at tt | 8.52 uA at ff_hot | 8.61 uA at ff_hot, fitted |
| powerup_500ns (stretch) | Peak rail current, 500 ns ramp | 52.5 uA | 55.9 uA at ss_hot | 54.4 uA |
| model_agreement | Model against extracted clamp voltage at 1 A | 0.63 % | 2.56 % at ff_hot | |
| release_latched (own) | Lower clamp gate 20 ns after the pulse | 1.97 V | 1.95 V at fs_cold | not run |
| release_idle (own) | Lower clamp gate before the second pulse | 0.00001 V | 0.0013 V at ff_hot | not run |

The model_agreement figures come from `make characterise`, and CI measures
them again at every corner. The last two rows are the project's own. They
show that the release bench set the latch and that the clamp let go on a
stiff rail.

The bounce row's clamp current is about 200 uA on the extracted layout,
against 68 to 70 uA on the schematic at ss_hot and sf_hot
(`signoff sim signoff/digrail.toml bounce --schematic`). Extraction finds
0.59 pF between the X and VSSC buses of the drawn clamp. X idles at MID and
follows half of the 400 mV step within 1 ns, so that capacitor alone carries
about 120 uA, which the meter at VSSC reads as clamp current. The model has
no such capacitor.

In run 02c43c3 on the extracted layout, MID is left about 110 mV above
VDD/2 at tt after a release on a powered rail (release bench,
`idle_mid_offset_mv`), and returns with the divider's time constant of about
13 us. During the unpowered HBM-shaped discharge MID moves by 80 to 98 mV
within its first 400 ns (hbm bench, `mid_drift_mv`), which is more than the
50 mV that the plan budgeted. No row limits either offset.

## Layout

![Layout of the assembly](doc/digrail_layout.png)

`make layout` draws the five leaf cells with the kit's device generators in
Magic and places them in the assembly `digrail` for the area and the plot
above. The clamp's two devices are four rows of 120 fingers each, the upper
one in deep n-well with its p-well on X, inside an n-well ring on VDD and a
substrate guard ring on VSS. The divider halves are interdigitated in one
array of 55 um segments under the common-centroid MIM array of the two ratio
capacitors. The datasheet gives the size of the assembly and the area of each
cell.

Every leaf is clean in KLayout's and Magic's DRC and matches its schematic in
LVS. Each extracted leaf is the netlist that sign-off extracts, except the
clamp. Its 960 fingers would each be a device, so `make layout` writes the
clamp's netlist itself with Magic's merge of parallel devices and the same
capacitors, and both configurations simulate that netlist through their
`extracted` key.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | inout | Protected rail, 3.13 to 3.47 V in operation |
| VSS | inout | Ground of the trigger circuit and the substrate taps |
| VSSC | inout | Source of the lower clamp device, which carries the discharge current. Join it to VSS on the ESD ground bus |

## Getting started

You need the SKY130 kit under `$PDK_ROOT`, ngspice 45, OpenVAF, Magic,
Netgen, KLayout, GNU make, patch, Python 3 and `signoff`, the project's
sign-off command, installed on the machine. The Makefile makes a Python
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
the model's agreement, and `signoff/digrail_layout.toml` judges the drawn
cells. Each plants its faults in a copy and requires that a row catches
them. `signoff/pending` lists every figure not yet met and every part of the
specification not yet built, each with its reason, and CI prints it.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit per block, and the top cell `digrail` |
| `layout/` | The Magic layout script, with one part per block |
| `model/` | The Verilog-A model of the clamp |
| `benches/` | One ngspice testbench per figure group, the model bench's block decks and the record sweeps' decks |
| `measure/` | Figure extraction, run after each bench, and the model bench with its fits |
| `scripts/` | Crossing runs, record sweeps and plots |
| `tests/` | Tests of the figure extraction, and the planted faults |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `doc/` | Datasheet, design review, design failures, crossing record, plots and the records under `records/` |
