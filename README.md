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

Every figure below is from the extracted layout. The five leaf cells are
extracted from their drawn layouts with capacitance only, and the top cell
that joins them adds the deep n-well junctions of the clamp. The figures come
from `bash .ci/run` on a clean clone of commit 02c43c3, which ran
`signoff run signoff/digrail.toml` (every row at all five corners) and
`signoff run signoff/digrail_layout.toml` (DRC, LVS and the drawn clamp row).
No figure is from the model yet.

| Row | Condition | Limit | Extracted at tt | Worst of five corners |
|---|---|---|---|---|
| esd_clamp, esd_clamp_drawn | Unpowered 1 A, 100 ns pulse: pad voltage from 25 ns | 4.5 V max | 2.68 V | 2.85 V at ss_hot |
| function_tt, function | Unpowered HBM-shaped discharge, 1 A peak: pad voltage after 25 ns | 4.5 V max | 2.49 V | 2.59 V at ss_hot |
| powerup_peak | 1 us ramp to 3.47 V: peak rail current | 1000 uA max | 25.8 uA | 29.4 uA at ff_hot |
| powerup_settle | Rail current 2 us after the ramp, less standby | 10 uA max | 0.0007 uA | 0.050 uA at ff_hot |
| bounce | 400 mV step with 1 ns edges on 3.3 V: peak clamp current | 1000 uA max | 201 uA | 211 uA at ff_hot |
| static_trigger | 3.47 to 4.0 V at 1 V/ms: peak rail current | 1000 uA max | 1.14 uA | 14.0 uA at ff_hot |
| release_settle | Release after a 1 A pulse on 3.3 V: settling time | 5 us max | 1.87 us | 2.68 us at sf_hot |
| release_ringing | Release: rebounds out of the 10 uA band | 0 max | 0 | 0 |
| oxide_stress | 3.47 V DC: largest 1.8 V device voltage | 1.98 V max | 1.735 V | 1.749 V at ff_hot |
| oxide_stress_mismatch | The same over 20 mismatch samples | 1.98 V max | 1.738 V | tt only |
| standby | Standby current, 3.3 V, 27 C | 3 uA max | 0.93 uA | tt only |
| standby_fast_hot (stretch) | Standby current, ff, 3.47 V, 125 C | 20 uA max | not run at tt | 8.52 uA at ff_hot |
| powerup_500ns (stretch) | 500 ns ramp to 3.47 V: peak rail current | 1000 uA max | 52.5 uA | 55.9 uA at ss_hot |
| model_agreement | Verilog-A model against the extracted clamp voltage | 8 % max | not built | not built |
| release_latched (own) | Release: lower clamp gate 20 ns after the pulse | 1.0 V min | 1.97 V | 1.95 V at fs_cold |
| release_idle (own) | Release: lower clamp gate before the second pulse | 0.1 V max | 0.00001 V | 0.0013 V at ff_hot |

The last two rows are the project's own. They show that the release bench set
the latch and that the clamp let go on a stiff rail.

The first nanosecond of the unpowered pulse has no limit, because ngspice has
no breakdown and the source and the rail capacitance set it. The same run
prints it from the esd bench on the extracted layout:

| Corner | Peak pad voltage (vpeak_v) | Time above 8 V (t8_ns) | Time to 4.5 V (t45_ns) |
|---|---|---|---|
| tt | 9.06 V | 0.11 ns | 0.98 ns |
| ss_hot | 9.55 V | 0.17 ns | 1.17 ns |
| ff_hot | 8.64 V | 0.09 ns | 0.92 ns |
| fs_cold | 8.77 V | 0.08 ns | 0.87 ns |
| sf_hot | 9.38 V | 0.15 ns | 1.10 ns |

The bounce row's clamp current is about 200 uA on the extracted layout,
against 68 to 70 uA on the schematic at ss_hot and sf_hot
(`signoff sim signoff/digrail.toml bounce --schematic`). Extraction finds
0.59 pF between the X and VSSC buses of the drawn clamp. X idles at MID and
follows half of the 400 mV step within 1 ns, so that capacitor alone carries
about 120 uA, which the meter at VSSC reads as clamp current.

In the same run on the extracted layout, MID is left about 110 mV above VDD/2
at tt after a release on a powered rail (release bench, `idle_mid_offset_mv`),
and returns with the divider's time constant of about 13 us. During the
unpowered HBM-shaped discharge MID moves by 80 to 98 mV within its first 400
ns (hbm bench, `mid_drift_mv`), which is more than the 50 mV that the plan
budgeted. No row limits either offset.

## Layout

![Layout of the assembly](doc/digrail_layout.png)

`make layout` draws the five leaf cells with the kit's device generators in
Magic and places them in the assembly `digrail` for the area and the plot
above. The clamp's two devices are four rows of 120 fingers each, the upper
one in deep n-well with its p-well on X, inside an n-well ring on VDD and a
substrate guard ring on VSS. The divider halves are interdigitated in one
array of 55 um segments under the common-centroid MIM array of the two ratio
capacitors. Leaf areas are the `CELL.area_um2` figures of the same run, and
the assembly's size is printed by `make layout`.

| Cell | Area |
|---|---|
| digrail_clamp | 3,870 um2 |
| digrail_bias | 9,054 um2 |
| digrail_detector | 581 um2 |
| digrail_predriver | 842 um2 |
| digrail_feedback | 2,248 um2 |
| digrail (assembly, 208.9 by 106.6 um) | 22,271 um2 |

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

You need the SKY130 kit under `$PDK_ROOT`, ngspice 45, Magic, Netgen,
KLayout, GNU make, patch, Python 3 and `signoff`, the project's sign-off
command, installed on the machine. The Makefile makes a Python environment in
`build/venv` with numpy and pytest.

Set up and run the main job, which draws the layout and judges every bench at
every corner against the specification:

```
make signoff
```

Run the tests of the figure extraction:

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

## Sign-off

Only the last line `SIGNOFF PASS` of `signoff run` on each configuration is a
sign-off. `signoff/digrail.toml` judges every row of the specification, and
`signoff/digrail_layout.toml` judges the drawn cells. Until the model is built
the first ends with `SIGNOFF OPEN`, and `signoff/pending` lists every figure
not yet met and every part of the specification not yet built, each with its
reason.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit per block, and the top cell `digrail` |
| `layout/` | The Magic layout script, with one part per block |
| `benches/` | One ngspice testbench per figure group |
| `measure/` | Figure extraction, run after each bench |
| `scripts/` | Crossing runs, record sweeps and plots |
| `tests/` | Tests of the figure extraction, and the planted faults |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `doc/` | Design review, design failures, crossing record and layout plot |
