# Digrail

Digrail is an active ESD power clamp for a 3.3 V I/O rail, built from SKY130
1.8 V devices stacked two high. An RC detector sees the fast edge of a
discharge, a stacked inverter pair drives both clamp gates toward the rail, and
a latch holds them there for the whole pulse. A timed shunt on the lower clamp
gate then lets the latch fall back, so a trigger on a powered rail cannot hold
the rail down. No 1.8 V device sees more than 1.98 V in normal operation, and
the design does not rely on snapback.

Within the edge of a discharge, before the predriver has acted, a capacitor
from VDD to each clamp gate lifts both gates, and a capacitive divider halves
the share of the edge that reaches the trigger node TRIGL. A switch from VG1 to
VG2 then takes the upper gate to the rail with the lower one, so no 1.8 V
device holds more than 4 V on the 1 A edge.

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

Every row of the specification is met, and so is every binding row of the
project's own. The figures below come from run 1a27247, `signoff run` on each of
the three configurations at all five corners at commit 1a27247. The rows of
`signoff/digrail.toml` and `signoff/digrail_layout.toml` simulate the five leaf
cells as extracted from their drawn layouts with capacitance only, joined by
the schematic top cell. The rows marked macro simulate the whole drawn and
wired macro as extracted. Every bench adds the deep n-well junctions of the
clamp, which extraction does not give. The rows marked own are the project's,
and a stretch row gates nothing.

| Row | Figure | Extracted at tt | Worst of five corners |
|---|---|---|---|
| esd_clamp, esd_clamp_drawn, esd_macro | Pad voltage from 25 ns, unpowered 1 A pulse | 2.32 V | 2.60 V at ss_hot |
| function_tt, function | Pad voltage after 25 ns, HBM-shaped discharge | 2.18 V | 2.44 V at ss_hot |
| powerup_peak | Peak rail current, 1 us ramp to 3.47 V | 34.2 uA | 37.3 uA at ss_hot |
| powerup_settle | Rail current 2 us after the ramp, less standby | 0.0007 uA | 0.049 uA at ff_hot |
| bounce, bounce_macro (own, macro) | Peak clamp current, 400 mV step | 340 uA | 366 uA at sf_hot |
| static_trigger | Peak rail current, 3.47 to 4.0 V at 1 V/ms | 1.15 uA | 14.0 uA at ff_hot |
| release_settle | Settling time after a 1 A pulse on 3.3 V | 1.92 us | 2.72 us at sf_hot |
| release_ringing | Rebounds out of the 10 uA band | 0 | 0 |
| oxide_stress | Largest 1.8 V device voltage at 3.47 V | 1.735 V | 1.749 V at ff_hot |
| oxide_stress_mismatch | The same over 20 mismatch samples | 1.737 V | tt only |
| standby | Standby current, 3.3 V, 27 C | 0.93 uA | tt only |
| standby_fast_hot (stretch) | Standby current, ff, 3.47 V, 125 C | not run at tt | 8.52 uA at ff_hot |
| powerup_500ns (stretch) | Peak rail current, 500 ns ramp | 74.6 uA | 83.1 uA at ss_hot |
| model_agreement | Model against extracted clamp voltage at 1 A | 3.1 % | 5.1 % at fs_cold |
| powerup_device, powerup500_device (own) | Largest 1.8 V device voltage on the 1 us and 500 ns ramps | 1.786 V, 1.789 V | 1.794 V at fs_cold |
| mid_offset (own) | MID less VDD/2 at 3.47 V | -0.006 mV | -14.3 mV at ff_hot |
| release_latched (own) | Lower clamp gate 20 ns after the pulse | 1.46 V | 1.42 V at fs_cold |
| release_idle (own) | Lower clamp gate before the second pulse | 0.00001 V | 0.0013 V at ff_hot |
| peak_1a (own, macro) | Peak pad voltage, unpowered 1 A pulse, at most 6.0 V | 4.37 V | 4.64 V at ss_hot |
| peak_1a_aimed (own, macro, stretch, missed) | The same, at most 4.5 V | 4.37 V | 4.64 V at ss_hot |
| device_1a (own, macro) | Largest 1.8 V device voltage over the 1 A pulse, at most 4.0 V | 3.36 V | 3.58 V at ss_hot |
| esd_2a (own, macro) | Pad voltage from 25 ns, unpowered 2 A pulse, at most 4.5 V | 3.68 V | 4.38 V at ff_hot |
| device_2a_upper, device_2a_lower (own, macro) | Each clamp device's drain-source voltage from 25 ns at 2 A, at most 4.0 V | 2.51 V, 0.77 V | 2.86 V at ss_hot, 1.26 V at ff_hot |
| bounce_0v8 (own, macro) | Peak clamp current, 0.8 V step, at most 1 mA | 678 uA | 731 uA at sf_hot |
| bounce_1v2 (own, macro, stretch, missed) | Peak clamp current, 1.2 V step, at most 1 mA | 1017 uA | 1193 uA at sf_hot |
| powerup_300ns (own, macro, stretch) | Peak rail current, 300 ns ramp, at most 1 mA | 136 uA | 155 uA at ss_hot |
| area (own, macro) | Macro area, at most 19,913 um2 | 18,852 um2 | |
| area_aimed (own, macro, stretch, missed) | Macro area, at most 18,254 um2 | 18,852 um2 | |

The edge rows judge the circuit against a 100 ps edge, where the pad and
every node that follows it peak before the latch has settled. On the 1 A edge
the worst device is the stage 2 pull-up XP2, from its gate A to VDD while A
falls, and TRIGL peaks at 2.14 V at tt and 2.44 V at ss_hot. Before the gate
lifts and TRIGL's divider (run 0e9cec7 on the extracted macro) the pad peaked
at 9.04 V at tt and 9.53 V at ss_hot, and the stage 1 input XN1 held 8.58 V
and 9.09 V from gate to source. The 1.2 V bounce step no longer sets the latch,
as it did in run 0e9cec7 at 1.4 A, but the lift's coupling onto VG1 and the
lower device's gate displacement current still take the clamp meter to
1.0 to 1.2 mA. The bounce figures include that displacement current.

The datasheet and the records under `doc/records/` were made before the gate
lifts, the switch and TRIGL's divider, in runs on commit ca91e08 and on
2026-12-23. They predate this circuit and are rerun in the next step. The
model's figures among them predate it too, and the model bench of run 1a27247
fits the model to this circuit at each corner for model_agreement.

## Layout

![Layout of the macro](doc/digrail_layout.png)

`make layout` draws the five leaf cells with the kit's device generators in
Magic, and then the macro `digrail` in a Magic session of its own, which
reads the leaves' GDS and wires them. The macro is 136.7 by 137.9 um,
18,852 um2 (`digrail.area_um2` of run 1a27247), 1.12 times the 16,873 um2 that
its leaves sum to. The area rows keep the limits that 1.2 and 1.1 times the
leaves' earlier sum of 16,595 um2 gave, before the detector grew by TRIGL's
divider.

The divider lies along the bottom. Above it the clamp sits at the right,
flipped so that VDD faces the divider and VSSC the top edge, and the core
sits at the clamp's gate side with the predriver next to the clamp's gate
feeds. VG1, VG2, X and TRIGL cross a 4.8 um channel between the core and the
clamp, which keeps the two deep n-wells 6.3 um apart. Each route's width,
length and resistance are given beside it in `layout/macro.tcl`.

The gate lifts cost no area. VG1's lift is ten capm2 plates, 729.1 um2 in
all, over the clamp's metal4 VDD sheet between its via3 lines, joined on
metal5 and dropped to the lower gate's bus (the layout script prints the capm2
area of each net). VG2's lift is the bias's fourth upper capacitor unit, whose
bottom plate moved from MID to VG2, and a metal3 branch of the VG2 route
reaches it along the row gap. TRIGL's divider, a PMOS of twelve 5 by 2 um
fingers in an n-well of its own on VSS, sits beside the detector's capacitor
in room that the macro had free.

| Route | Resistance by squares and cuts | Budget |
|---|---|---|
| VG1, predriver track to clamp feed | 3.4 ohm | 5 ohm |
| VG2, predriver riser to clamp feed, and its branch to the lift | 2.9 ohm, 3.7 ohm in all | 5 ohm |
| VG1 lift, metal5 plates to the gate bus | 1.07 ohm | |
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
