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
device holds more than 4 V on the 1 A edge of an unpowered rail.

The mid-rail divider is 7 Mohm of high-resistance poly, so the clamp draws
0.47 uA on a 3.3 V rail at 27 C (extracted leaves, run 1de13b3), and every
capacitor is a stack of the kit's two MIM layers over the devices or the
divider. The drawn macro is 13,907 um2 (run 1de13b3), under the kit's own
thick-oxide clamp, and brings all three pins out on metal4.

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
project's own. The figures below come from run 1de13b3, `signoff run` on each
of the three configurations at all five corners at commit 1de13b3. Later
commits changed comments, documents and the records' own benches, not the
circuit or its layout. The rows of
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
| powerup_peak | Peak rail current, 1 us ramp to 3.47 V | 34.4 uA | 37.8 uA at ss_hot |
| powerup_settle | Rail current 2 us after the ramp, less standby | 0.0003 uA | 0.047 uA at ff_hot |
| bounce, bounce_macro (own, macro) | Peak clamp current, 400 mV step | 339 uA | 365 uA at sf_hot |
| static_trigger | Peak rail current, 3.47 to 4.0 V at 1 V/ms | 0.58 uA | 13.4 uA at ff_hot |
| release_settle | Settling time after a 1 A pulse on 3.3 V through 1 ohm and the 100 nH bias tee | 1.92 us | 2.70 us at sf_hot |
| release_ringing | Rebounds out of the 10 uA band | 0 | 0 |
| oxide_stress | Largest 1.8 V device voltage at 3.47 V | 1.735 V | 1.750 V at ff_hot |
| oxide_stress_mismatch | The same over 20 mismatch samples | 1.737 V | tt only |
| standby | Standby current, 3.3 V, 27 C, at most 3 uA | 0.471 uA | tt only |
| standby_low (own) | The same, at most 0.5 uA | 0.471 uA | tt only |
| standby_low_aimed (own, stretch, missed) | The same, at most 0.2 uA | 0.471 uA | tt only |
| standby_fast_hot (stretch) | Standby current, ff, 3.47 V, 125 C | not run at tt | 8.00 uA at ff_hot |
| powerup_500ns (stretch) | Peak rail current, 500 ns ramp | 75.4 uA | 84.3 uA at ss_hot |
| model_agreement | Model against extracted clamp voltage at 1 A | 3.1 % | 5.1 % at fs_cold |
| powerup_device, powerup500_device (own) | Largest 1.8 V device voltage on the 1 us and 500 ns ramps | 1.778 V, 1.781 V | 1.786 V at fs_cold |
| mid_offset (own) | MID less VDD/2 at 3.47 V | -0.012 mV | -14.9 mV at ff_hot |
| release_latched (own) | Lower clamp gate 20 ns after the pulse | 1.46 V | 1.42 V at fs_cold |
| release_idle (own) | Lower clamp gate before the second pulse | 0.00001 V | 0.0013 V at ff_hot |
| peak_1a (own, macro) | Peak pad voltage, unpowered 1 A pulse, at most 6.0 V | 4.36 V | 4.63 V at ff_hot |
| peak_1a_aimed (own, macro, stretch, missed) | The same, at most 4.5 V | 4.36 V | 4.63 V at ff_hot |
| device_1a (own, macro) | Largest 1.8 V device voltage over the 1 A pulse, at most 4.0 V | 3.35 V | 3.56 V at ss_hot |
| esd_2a (own, macro) | Pad voltage from 25 ns, unpowered 2 A pulse, at most 4.5 V | 3.68 V | 4.38 V at ff_hot |
| device_2a_upper, device_2a_lower (own, macro) | Each clamp device's drain-source voltage from 25 ns at 2 A, at most 4.0 V | 2.51 V, 0.77 V | 2.86 V at ss_hot, 1.26 V at ff_hot |
| bounce_0v8 (own, macro) | Peak clamp current, 0.8 V step, at most 1 mA | 676 uA | 730 uA at sf_hot |
| bounce_1v2 (own, macro, stretch, missed) | Peak clamp current, 1.2 V step, at most 1 mA | 1015 uA | 1193 uA at sf_hot |
| powerup_300ns (own, macro, stretch) | Peak rail current, 300 ns ramp, at most 1 mA | 137 uA | 156 uA at ss_hot |
| area (own, macro) | Macro area, at most 14,000 um2 | 13,907 um2 | |
| area_aimed (own, macro, stretch, missed) | Macro area, at most 12,000 um2 | 13,907 um2 | |

The edge rows judge the circuit against a 100 ps edge, where the pad and
every node that follows it peak before the latch has settled. On the 1 A edge
the worst device is the stage 2 pull-up XP2, from its gate A to VDD while A
falls, and TRIGL peaks at 2.15 V at tt and 2.45 V at ss_hot (run 1de13b3,
extracted macro). Before the gate
lifts and TRIGL's divider (run 0e9cec7 on the extracted macro) the pad peaked
at 9.04 V at tt and 9.53 V at ss_hot, and the stage 1 input XN1 held 8.58 V
and 9.09 V from gate to source. The 1.2 V bounce step no longer sets the latch,
as it did in run 0e9cec7 at 1.4 A, but the lift's coupling onto VG1 and the
lower device's gate displacement current still take the clamp meter to
0.97 to 1.19 mA (run 1de13b3, extracted macro). The bounce figures include
that displacement current.

In run 1de13b3, on the extracted leaves, standby at tt is almost all the
divider's 0.463 uA. At ff_hot the standby bench breaks its 8.00 uA down by
leaf: 6.64 uA in the predriver, almost all the off-current of the stage 2
pull-up XP2, 0.84 uA in the clamp pair and 0.52 uA in the divider. Before
the divider grew (run 1a27247, extracted) standby was 0.93 uA at tt and
8.52 uA at ff_hot, and the macro was 18,852 um2.

## Ratings

The datasheet rates Digrail from run R, `make records` at commit daf1902
on the extracted macro, whose circuit and layout are those of run 1de13b3.
Pulses come from 50 ohm with a 100 ps edge and last 100 ns on an unpowered
rail. A human-body-model discharge of 2 kV peaks at 1.33 A, so 1 A is the
peak of a 1.5 kV discharge and 2 A that of a 3 kV discharge.

| Rating | Figure | Extracted at tt | Worst of five corners |
|---|---|---|---|
| 1 A | Pad voltage from 25 ns | 2.32 V | 2.60 V at ss_hot |
| 1 A | Largest 1.8 V device voltage over the whole pulse | 3.35 V, XP2 gate to VDD | 3.56 V at ss_hot, XP2 |
| 2 A | Pad voltage from 25 ns | 3.68 V | 4.38 V at ff_hot |
| 2 A | Largest 1.8 V device voltage from 25 ns | 3.24 V, XP2 gate to VDD | 3.92 V at ff_hot, XML gate to VSSC |
| 2 A | Pad peak within the edge | 6.50 V | 7.18 V at ff_hot |
| 2 A | Largest 1.8 V device voltage over the whole pulse | 5.00 V, XP2 gate to VDD | 5.72 V at ff_hot, XP2 |

Digrail is therefore rated for 1 A over the whole pulse and for 2 A from 25 ns. Within
the edge of a 2 A pulse XP2 passes the 4.0 V device budget at every corner,
which stays open with the circuit step for discharges on a powered rail and at
2 A. The datasheet also gives what you need to place the clamp on a rail: its
idle capacitance, its standby current across supply and temperature, the
current, hold and charge of the latch on a powered rail, a second pulse after
a release, and the largest resistance from VSSC to VSS at which 1 A still
holds 4.5 V (1.8 ohm at ss_hot).

## Records

`make records` reruns every record under `doc/records/`, the crossing record
`doc/crossings.rst`, the datasheet's plots and the layout picture from the
circuit at hand, with one ngspice thread a run and up to 8 runs at once. Each
record names in its first lines the commit and a digest of exactly the files
that it reads and of the tool versions, and `make test` recomputes every digest
from the tree. A record whose run failed keeps its failed row with the reason.
Run R took 7 min 22 s on 8 cores, of which the crossings took 174 s and the
bounce sweep 84 s.

| Record | What it sweeps | View |
|---|---|---|
| `ratings.csv` | 1 A and 2 A pulses, with the worst device named | extracted macro |
| `vclamp_temperature.csv` | the 1 A pulse at -40, 27 and 125 C | extracted macro |
| `clamp_iv.csv` | pulses of 0.25 to 2.2 A | extracted macro |
| `vssc_resistance.csv` | the 1 A pulse with 0 to 2.3 ohm from VSSC to VSS | extracted macro |
| `capacitance.csv` | small-signal capacitance at idle on 3.3 V | extracted macro |
| `standby.csv` | standby at 3.3 and 3.47 V and at -40, 27 and 125 C | extracted leaves |
| `powered_rail.csv`, `release_waveform.csv` | the release bench with 0.3, 1 and 3 ohm of supply | extracted macro |
| `second_pulse.csv` | a second pulse 1 and 3 us after the release, and at 11 us | extracted macro |
| `ramps.csv` | power-up ramps of 10 us to 10 ns | extracted macro |
| `bounce_sweep.csv` | bounce steps of 0.4 to 1.5 V | extracted macro |
| `hbm.csv` | the HBM-shaped discharge | extracted macro |
| `model_fit.csv` | the model bench's fits and agreement | extracted leaves |
| `doc/crossings.rst` | each block's shortest bench at the corner crossings and with mismatch | extracted leaves |

Every record runs at all five corners. The model is fitted and judged in its
own bench, and no record is drawn from it.

## Layout

![Layout of the macro](doc/digrail_layout.png)

`make layout` draws the five leaf cells with the kit's device generators in
Magic, and then the macro `digrail` in a Magic session of its own, which
reads the leaves' GDS and wires them. The macro is 110.0 by 126.4 um,
13,907 um2 (`digrail.area_um2` of run 1de13b3), 1.09 times the 12,779 um2
that its leaves sum to. The kit's I/O library LEF gives its own thick-oxide
clamp `sky130_fd_io__top_hvclamp` 75 by 200 um, 15,000 um2.

The leaves' sizes below are their `area_um2` figures of run 1de13b3.

| Leaf | Size | Area |
|---|---|---|
| bias | 109.1 by 60.8 um | 6,634 um2 |
| clamp | 66.2 by 58.5 um | 3,870 um2 |
| feedback | 39.0 by 27.5 um | 1,073 um2 |
| predriver | 26.3 by 32.1 um | 842 um2 |
| detector | 11.3 by 32.0 um | 360 um2 |

The bias lies along the bottom. Its divider, 128 pieces of 0.35 by 55 um
with the halves interdigitated, fills the whole leaf, and MID's capacitors
lie over it as stacks of the kit's two MIM layers: VSS on the metal3 below,
MID on the metal4 between, and VDD on the metal5 above. The VG2 lift is a
single MIM plate in one corner. The release timer's 3.9 pF and the
detector's 1 pF are stacks of the same kind over their own devices, with REL
and TRIGL on the middle plate between two plates of VSS and VDD. The layout
script prints the capm and capm2 area of each net.

Above the bias the clamp sits at the right, flipped so that VDD faces the
bias and VSSC the top edge, and the core column sits at its gate side: the
detector and the predriver side by side, the feedback above both. The
detector sits 3.4 um above the row, which keeps its n-well 4.5 um from the
predriver's deep n-well. VG1, VG2, X, TRIGL and VSS cross a 4.8 um
channel between the core and the clamp, which keeps the two deep n-wells
6.3 um apart. Each route's width, length and resistance are given beside it
in `layout/macro.tcl`.

VG1's lift is ten capm2 plates, 729.1 um2 in all, over the clamp's metal4
VDD sheet between its via3 lines, joined on metal5 and dropped to the lower
gate's bus. VG2's lift is the bias's own plate, which a metal3 branch of the
VG2 route reaches at the bias's top edge.

The route resistances below are counted by squares and cuts from the drawn
widths in `layout/macro.tcl` and the clamp's script, at the typical sheet and
via resistances of the kit's Magic technology file (3.41 ohm a via2 or via3
cut), not extracted.

| Route | Resistance by squares and cuts | Budget |
|---|---|---|
| VG1, predriver track to clamp feed | 3.6 ohm | 5 ohm |
| VG2, predriver riser to clamp feed | 2.8 ohm | 5 ohm |
| VG1 lift, metal5 plates to the gate bus | 1.07 ohm | |
| VDD strap, predriver risers to the clamp's sheet | 0.57 ohm | |
| VSS track, predriver rail to the bias's VSS plate | 2.4 ohm | |
| VDD, finger straps to pin | 21.7 mohm | 50 mohm |
| VSSC, finger straps to pin | 21.4 mohm | 50 mohm |

Metal4 sheets over the clamp's two devices carry VDD and VSSC from every
comb column through via3 to the pins, so at 2 A no cross-section carries more
than 30 mA/um, against the 272 mA/um that 40 times the kit's 6.8 mA/um
rating allows. VSS is the bias's metal4 strip along the bottom edge, over a
via3 row to its VSS plate. On the 1 A edge it carries about 0.16 A for
100 ps from MID's lower capacitors (8 pF taking about 2 V, by hand), 1.5 mA/um
of its width.

In run 1de13b3 the macro had no error in KLayout's or Magic's DRC and matched
its schematic in LVS as one block, and every leaf did so on its own. The clamp's 960 fingers
would each be a device in an extracted netlist, so `make layout` writes the
clamp's and the macro's netlists itself with Magic's merge of parallel
devices and the same capacitors, and the configurations simulate those
through their `extracted` key.

## Ports

| Port | Direction | Pin | Description |
|---|---|---|---|
| VDD | inout | metal4 along the clamp's lower long edge, 66 um at x 43.9 to 109.9 um and y 62.1 to 65.0 um | Protected rail, 3.13 to 3.47 V in operation |
| VSS | inout | metal4 along the bottom edge, x 0 to 109.1 um and y 0 to 2.0 um | Ground of the trigger circuit and the substrate taps |
| VSSC | inout | metal4 from the clamp's upper long edge to the top edge, 66 um at x 43.9 to 109.9 um and y 119.3 to 126.4 um | Source of the lower clamp device, which carries the discharge current. Join it to VSS on the ESD ground bus |

The macro's origin is its lower left corner. The LEF abstract gives the
pins and hides every other metal from metal1 to metal5 under obstructions,
since the capacitor plates use metal5. A chip's buses can reach VDD and VSSC
from the right edge and VSS from the bottom edge on metal4 without crossing
the core.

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
corner and leaves its waveforms in `build/sim/`. `make records` reruns every
record, the crossings and the plots, as the section Records describes, and
`make records PARTS="ramps bounce"` reruns some of them. `bash .ci/run` runs
everything that CI runs.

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
| `benches/` | One ngspice testbench per figure group, the model bench's block decks and the decks that only the records run |
| `measure/` | Figure extraction, run after each bench, and the model bench with its fits |
| `scripts/` | `make records`: the record sweeps, the crossing runs, the plots and each record's digest |
| `tests/` | Tests of the figure extraction, and the planted faults |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `build/` | Built, never committed: the GDS of every cell, the macro's LEF `build/layout/digrail.lef`, its extracted netlist `build/layout/digrail.spice` and the LVS schematic `build/schematic/digrail.spice` |
| `doc/` | Datasheet, design review, design failures, crossing record, plots and the records under `records/` |
