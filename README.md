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

Each figure is from the schematic netlists at the typical corner (tt, 3.3 V, 27 C)
in `signoff run signoff/digrail.toml`, which judges every row at all five
corners, and the last column gives the worst of those five. No figure is from
the model or an extracted layout yet.

| Row | Condition | Limit | Figure at tt | Worst of five corners |
|---|---|---|---|---|
| esd_clamp | Unpowered 1 A, 100 ns pulse: pad voltage from 25 ns | 4.5 V max | 2.66 V | 2.84 V at ss_hot |
| function_tt, function | Unpowered HBM-shaped discharge, 1 A peak: pad voltage after 25 ns | 4.5 V max | 2.46 V | 2.56 V at ss_hot |
| powerup_peak | 1 us ramp to 3.47 V: peak rail current | 1000 uA max | 25.1 uA | 28.5 uA at ff_hot |
| powerup_settle | Rail current 2 us after the ramp, less standby | 10 uA max | 0.0017 uA | 0.047 uA at ff_hot |
| bounce | 400 mV step with 1 ns edges on 3.3 V: peak clamp current | 1000 uA max | 43.0 uA | 50.2 uA at ff_hot |
| static_trigger | 3.47 to 4.0 V at 1 V/ms: peak rail current | 1000 uA max | 1.16 uA | 13.9 uA at ff_hot |
| release_settle | Release after a 1 A pulse on 3.3 V: settling time | 5 us max | 1.78 us | 2.56 us at sf_hot |
| release_ringing | Release: rebounds out of the 10 uA band | 0 max | 0 | 0 |
| oxide_stress | 3.47 V DC: largest 1.8 V device voltage | 1.98 V max | 1.735 V | 1.749 V at ff_hot |
| oxide_stress_mismatch | The same over 20 mismatch samples | 1.98 V max | 1.737 V | 1.737 V (tt only) |
| standby | Standby current, 3.3 V, 27 C | 3 uA max | 0.95 uA | tt only |
| standby_fast_hot (stretch) | Standby current, ff, 3.47 V, 125 C | 20 uA max | not run at tt | 8.45 uA at ff_hot |
| powerup_500ns (stretch) | 500 ns ramp to 3.47 V: peak rail current | 1000 uA max | 51.7 uA | 54.5 uA at ss_hot |
| model_agreement | Verilog-A model against the extracted clamp voltage | 8 % max | not built | not built |
| release_latched (own) | Release: lower clamp gate 20 ns after the pulse | 1.0 V min | 1.92 V | 1.89 V at fs_cold |
| release_idle (own) | Release: lower clamp gate before the second pulse | 0.1 V max | 0.00001 V | 0.0012 V at ff_hot |

The last two rows are the project's own. They show that the release bench set
the latch and that the clamp let go on a stiff rail. After a release on a
powered rail, MID is left about 110 mV above VDD/2 at tt (release bench,
`idle_mid_offset_mv`) and returns with the divider's time constant of about
13 us.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | inout | Protected rail, 3.13 to 3.47 V in operation |
| VSS | inout | Ground of the trigger circuit and the substrate taps |
| VSSC | inout | Source of the lower clamp device, which carries the discharge current. Join it to VSS on the ESD ground bus |

## Getting started

You need the SKY130 kit under `$PDK_ROOT`, ngspice 45, GNU make, patch,
Python 3 and `signoff`, the project's sign-off command, installed on the
machine. The Makefile makes a Python environment in `build/venv` with numpy
and pytest.

Set up and run the main job, every bench at every corner judged against the
specification:

```
make signoff
```

Run the tests of the figure extraction:

```
make test
```

While designing, `make sim BENCH=release CORNER=fs_cold` runs one bench at one
corner and leaves its waveforms in `build/sim/`. `bash .ci/run` runs
everything that CI runs.

## Sign-off

Only the last line `SIGNOFF PASS` of `signoff run signoff/digrail.toml` is a
sign-off. Until then the run ends with `SIGNOFF OPEN`, and `signoff/pending`
lists every figure not yet met and every part of the specification not yet
built, each with its reason.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit per block, and the top cell `digrail` |
| `benches/` | One ngspice testbench per figure group |
| `measure/` | Figure extraction, run after each bench |
| `tests/` | Tests of the figure extraction, and the planted faults |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review and design failures |
