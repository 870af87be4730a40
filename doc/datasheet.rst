Digrail datasheet
=================

Digrail is an active ESD power clamp for a 3.3 V I/O rail in SKY130. It is
built from 1.8 V devices stacked two high, so that no device sees more than
1.98 V while the rail is powered. An RC detector sees the fast edge of a
discharge, a stacked predriver drives both clamp gates towards the rail, and a
latch holds them there for the whole pulse. A timer then lets the latch go, so
a pulse on a powered rail cannot hold the rail down.

This guide gives you the ports and operating conditions, then every figure of
the specification and of the recorded sweeps, the layout and the views that
you place it with. Each figure names its view (extracted, schematic or model)
and the run that made it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Pin
     - Description
   * - VDD
     - metal4, x 43.9 to 109.9 um, y 62.1 to 65.0 um
     - Protected rail
   * - VSS
     - metal4, x 0 to 109.1 um, y 0 to 2.0 um
     - Ground of the trigger circuit and the substrate taps
   * - VSSC
     - metal4, x 43.9 to 109.9 um, y 119.3 to 126.4 um
     - Source of the lower clamp device, which carries the discharge current.
       Join it to VSS on the ESD ground bus

The pins are given from the macro's lower left corner. VDD and VSSC lie
along the clamp's two long edges and reach the macro's right edge, and VSS
runs along the bottom edge.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Rail in operation
     - 3.13 to 3.47 V
   * - Temperature
     - -40 to 125 C
   * - Discharge current checked
     - up to 2 A, 25 ns into a pulse on an unpowered rail

The clamp bus between the pad and VDD is taken as 0.2 ohm in every run, since
extraction gives capacitance only. ngspice has no junction breakdown, so no
figure here relies on snapback.

Runs
----

The electrical characteristics and the area table come from run F, on the
circuit as it now stands. Every other figure below predates it. Runs S, C, T,
R, B and H were made before the gate lifts, the switch from VG1 to VG2, the
8 kohm hold, TRIGL's divider, the 7 Mohm divider and the stacked capacitors
went in, and they are rerun in the next step.

Every figure below comes from one of these runs. A run on the extracted view
simulates the five leaf cells as extracted from their drawn layouts with
capacitance, joined by the schematic top cell. A run on the extracted macro
simulates the whole drawn and wired macro as extracted. Every bench adds the
deep n-well junctions of the clamp, which extraction does not give.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - View
     - Made
   * - F
     - ``signoff run`` on each of the three configurations, as
       ``make signoff`` runs them
     - extracted, and extracted macro
     - commit 1de13b3
   * - S
     - the same
     - extracted, and extracted macro
     - commit ca91e08
   * - C
     - ``make characterise``
     - extracted and model
     - 2026-12-23, records ``model.csv``, ``clamp_iv.csv`` and ``release.csv``
   * - T
     - ``make temperature``
     - extracted
     - 2026-12-23, record ``vclamp_temperature.csv``
   * - R
     - ``make ramps``
     - model, and extracted at tt and sf_hot
     - 2026-12-23, record ``ramps.csv``
   * - B
     - ``make bounce-sweep``
     - model, and extracted at tt and sf_hot
     - 2026-12-23, record ``bounce_sweep.csv``
   * - H
     - ``make hbm``
     - model, and extracted at tt
     - 2026-12-23, record ``hbm.csv``

Records live in ``doc/records/`` and say in their first lines how they were
made. The corners are those of the sign-off: tt at 3.3 V and 27 C, ss_hot at
3.13 V and 125 C, ff_hot at 3.47 V and 125 C, fs_cold at 3.13 V and -40 C,
and sf_hot at 3.47 V and 125 C. Benches whose supply the specification fixes
use that supply at every corner.

Electrical characteristics
--------------------------

Run F judged every row at all five corners, and every row was met. The
standby row under the kit's own clamp is the project's, and is given with
the specification's rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Condition
     - Limit
     - tt
     - Worst corner
   * - Clamp voltage
     - Unpowered 1 A, 100 ns pulse, pad voltage from 25 ns
     - 4.5 V max
     - 2.32 V
     - 2.60 V at ss_hot
   * - Clamp voltage, whole macro
     - The same, on the extracted macro
     - 4.5 V max
     - 2.32 V
     - 2.60 V at ss_hot
   * - Clamp voltage, HBM-shaped
     - Unpowered, 1 A peak, 10 ns rise, 150 ns decay, pad voltage after 25 ns
     - 4.5 V max
     - 2.18 V
     - 2.44 V at ss_hot
   * - Power-up peak
     - 1 us ramp to 3.47 V, peak rail current
     - 1000 uA max
     - 34.4 uA
     - 37.8 uA at ss_hot
   * - Power-up settling
     - Rail current 2 us after the ramp, less standby
     - 10 uA max
     - 0.0003 uA
     - 0.047 uA at ff_hot
   * - Bounce
     - 400 mV step with 1 ns edges on 3.3 V, peak clamp current
     - 1000 uA max
     - 339 uA
     - 365 uA at sf_hot
   * - Bounce, whole macro
     - The same, on the extracted macro
     - 1000 uA max
     - 338 uA
     - 365 uA at sf_hot
   * - Static trigger
     - 3.47 to 4.0 V at 1 V/ms, peak rail current
     - 1000 uA max
     - 0.58 uA
     - 13.4 uA at ff_hot
   * - Release time
     - After a 1 A pulse on 3.3 V, settling to 10 uA of standby
     - 5 us max
     - 1.92 us
     - 2.70 us at sf_hot
   * - Release ringing
     - Rebounds out of the 10 uA band
     - 0 max
     - 0
     - 0
   * - Oxide stress
     - 3.47 V DC, largest voltage on a 1.8 V device
     - 1.98 V max
     - 1.735 V
     - 1.750 V at ff_hot
   * - Oxide stress with mismatch
     - The same over 20 mismatch samples
     - 1.98 V max
     - 1.737 V
     - tt only
   * - Standby current
     - 3.3 V, 27 C
     - 3 uA max
     - 0.471 uA
     - tt only
   * - Standby current, under the kit's own clamp
     - 3.3 V, 27 C
     - 0.5 uA max
     - 0.471 uA
     - tt only
   * - Standby current, fast and hot (stretch)
     - ff, 3.47 V, 125 C
     - 20 uA max
     - not run
     - 8.00 uA at ff_hot
   * - Power-up peak, 500 ns (stretch)
     - 500 ns ramp to 3.47 V, peak rail current
     - 1000 uA max
     - 75.4 uA
     - 84.3 uA at ss_hot
   * - Model agreement
     - Model against extracted clamp voltage at 1 A, from the model bench of run F
     - 8 % max
     - 3.1 %
     - 5.1 % at fs_cold

Normal operation
----------------

On a powered rail the clamp idles with both gates low and draws the standby
current of the mid-rail divider. A power-up ramp is too slow to trip the
detector, and the table of run R below gives the fastest ramp that keeps the
clamp current under 1 mA at each corner. A step on the rail couples into the
clamp's gate and bus capacitance without tripping it. About 130 uA of the
bounce current on the extracted layout flows through the 0.66 pF between the
middle node of the stack and the VSSC bus and sheet, which the meter at VSSC
reads as clamp current.

Power-up ramps
~~~~~~~~~~~~~~

Run R ramps the rail from 0 to 3.47 V through 1 ohm in 10 us down to 10 ns.
The clamp current is the current at VSSC, since the rail current also
charges the rail capacitance. The table gives the fastest ramp of the sweep
for which it and every slower ramp keep the clamp current at 1 mA or less.

.. list-table::
   :header-rows: 1

   * - View
     - tt
     - ss_hot
     - ff_hot
     - fs_cold
     - sf_hot
   * - Model
     - 500 ns
     - 500 ns
     - 500 ns
     - 200 ns
     - 500 ns
   * - Extracted
     - 200 ns
     - not run
     - not run
     - not run
     - 500 ns

.. image:: datasheet_ramps.png
   :alt: Peak clamp current against ramp time at each corner

The model is pessimistic at tt, where it fires on the 200 ns ramp and the
extracted circuit does not. Below a rail of 1.4 V its trip point and its
stage 2 are extrapolated from the fits, and there the circuit's stage 2
barely lifts the gate.

Supply bounce
~~~~~~~~~~~~~

Run B steps a 3.3 V rail up and back by 0.4 to 1.5 V with 1 ns edges through
1 ohm. The table gives the largest step of the sweep for which it and every
smaller step keep the clamp current at 1 mA or less.

.. list-table::
   :header-rows: 1

   * - View
     - tt
     - ss_hot
     - ff_hot
     - fs_cold
     - sf_hot
   * - Model
     - 0.9 V
     - 0.9 V
     - 0.8 V
     - 1.1 V
     - 0.8 V
   * - Extracted
     - 0.9 V
     - not run
     - not run
     - not run
     - 0.8 V

Below the largest step the model's clamp current is a few microamperes,
1.7 uA at tt on the 400 mV step against 201 uA extracted, largely because
the model has no capacitance from the middle of the stack to VSSC.

Discharge
---------

A discharge on an unpowered rail lifts the detector node past the trip point
of stage 1 within the first nanosecond. Within the edge itself the lift
capacitors raise both clamp gates, and TRIGL's divider keeps the trigger node
at about half of the edge. The predriver then drives the lower clamp gate to
the rail, the switch XPD takes the upper gate with it, and the latch holds both
until the pulse ends. The figures of this section predate the lifts, the switch
and the divider, when the upper gate sat one threshold below the lower.

.. image:: datasheet_clamp_iv.png
   :alt: Clamp current against rail voltage at each corner

The points are the rail voltage at the clamp 25 ns into pulses of 0.25 to 2 A
(run C, extracted), and the lines are the model's fitted on-voltage and
on-resistance. Each run ends before its pulse falls, and the sweep stops at
2 A, since a pulse above 2 A on this clamp has been seen to stall ngspice at
its falling edge and that stall is not explained.

The clamp voltage at 1 A from 25 ns on, across temperature, comes from run T
on the extracted view. Each process corner keeps its own R and C, and only
the temperature changes.

.. list-table::
   :header-rows: 1

   * - Process corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 2.653 V
     - 2.676 V
     - 2.690 V
   * - ss
     - 2.858 V
     - 2.844 V
     - 2.852 V
   * - ff
     - 2.403 V
     - 2.460 V
     - 2.668 V
   * - fs
     - 2.652 V
     - 2.682 V
     - 2.704 V
   * - sf
     - 2.657 V
     - 2.673 V
     - 2.679 V

.. image:: datasheet_vclamp_temperature.png
   :alt: Clamp voltage at 1 A against temperature at each process corner

The first nanosecond of the pulse has no limit, because the source and the
rail capacitance set it. Run S prints it from the esd bench on the extracted
leaves, with each clamp device's largest drain-source voltage over the whole
pulse, the time that either spends above 4 V, and the upper device's mean
share of the stack voltage from 25 ns to the pulse's end.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak pad voltage
     - Time above 8 V
     - Time to 4.5 V
     - Upper device
     - Lower device
     - Time above 4 V
     - Upper share
   * - tt
     - 9.05 V
     - 0.11 ns
     - 0.99 ns
     - 5.03 V
     - 4.06 V
     - 0.92 ns
     - 0.86
   * - ss_hot
     - 9.55 V
     - 0.17 ns
     - 1.17 ns
     - 5.07 V
     - 4.42 V
     - 1.07 ns
     - 0.83
   * - ff_hot
     - 8.63 V
     - 0.09 ns
     - 0.92 ns
     - 4.83 V
     - 3.87 V
     - 0.80 ns
     - 0.78
   * - fs_cold
     - 8.77 V
     - 0.08 ns
     - 0.87 ns
     - 4.90 V
     - 3.95 V
     - 0.83 ns
     - 0.88
   * - sf_hot
     - 9.37 V
     - 0.15 ns
     - 1.10 ns
     - 5.20 V
     - 4.23 V
     - 1.02 ns
     - 0.82

The upper device peaks about 0.1 ns into the edge, while the lower gate is
still rising. On the extracted macro the same figures lie within 0.04 V and
0.01 ns of these at every corner.

HBM-shaped discharge
~~~~~~~~~~~~~~~~~~~~

Run H discharges 1 A peak into the unpowered rail with a 10 ns rise and a
150 ns decay. The pad voltage after 25 ns is the figure of the function rows,
which run S met at every corner on the extracted view.

.. list-table::
   :header-rows: 1

   * - Run
     - Pad voltage after 25 ns
     - Peak pad voltage
   * - Extracted, tt
     - 2.49 V
     - 3.48 V
   * - Model, tt
     - 2.55 V
     - 3.51 V
   * - Model, ss_hot
     - 2.67 V
     - 3.45 V
   * - Model, ff_hot
     - 2.58 V
     - 3.19 V
   * - Model, fs_cold
     - 2.54 V
     - 3.49 V
   * - Model, sf_hot
     - 2.53 V
     - 3.45 V

In the tail of the discharge the rail falls to about 1.5 V. The stage 2
cascodes then cannot pull the gate down, and the gate decays through the
100 kohm hold resistor, so the clamp stays on until the discharge has ended.

Release on a powered rail
-------------------------

A discharge on a powered rail sets the latch as it does on an unpowered one,
and the rail then holds the clamp on. The release timer charges REL from the
lower clamp gate VG1 with a time constant of about 3 us, and once REL reaches
the shunt's threshold the shunt pulls VG1 down and the clamp lets go.

.. image:: datasheet_release.png
   :alt: Clamp current, VG1 and REL after a 1 A pulse on a 3.3 V rail

The waveform is the release bench at tt on the extracted view (run C). The
pulse starts at 1 us. After it, the clamp draws about 1.1 A from the rail
through the supply's 1 ohm, which holds the pad near 2.2 V, until REL reaches
about 0.84 V. The clamp lets go about 1.8 us after the pulse ends.

Behavioural model
-----------------

``model/digrail.va`` models the clamp from its three ports, and ``make model``
compiles it with OpenVAF into ``build/model/digrail.osdi``. It is continuous
in time and has no events. Its internal nodes are the trigger node, the clamp
gate and the release timer.

.. list-table::
   :header-rows: 1

   * - Part
     - Equation
   * - Detector
     - a capacitor ``c_detector`` from VDD to the trigger node, and a resistor
       ``tau_detector / c_detector`` from it to VSS
   * - Latch diode
     - a current ``softplus(V(gate) - v_hold - V(trigger)) / r_hold`` from
       the gate into the trigger node
   * - Stage 1
     - ``drive = (1 + tanh((V(trigger) - trip) / w_trip)) / 2``, with
       ``trip = v_trip + k_trip (V(VDD) - v_standby)``
   * - Stage 2
     - the gate relaxes towards ``drive * V(VDD)`` with ``tau_rise`` as it
       rises and ``tau_fall`` as it falls. Each is scaled by
       ``((V(VDD) / 2 - threshold) / (v_standby / 2 - threshold))`` squared,
       with ``v_rise`` or ``v_fall`` as the threshold, since the cascodes of
       stage 2 have their gates at MID. A resistor ``r_bleed`` discharges the
       gate when stage 2 cannot
   * - Release
     - the timer node charges from the gate with ``tau_release``, and
       ``shunt = (1 + tanh((V(timer) - v_release) / w_release)) / 2`` pulls
       the gate down through ``r_shunt``
   * - Clamp
     - ``softplus(V(VDD) - v_on) / r_on``, turned on by
       ``(1 + tanh((V(gate) - v_gate_on) / w_gate_on)) / 2`` and fading to
       zero below 0.1 V across the clamp
   * - Rail
     - the standby current ``i_standby`` at ``v_standby``, as a conductance,
       and the rail capacitance ``c_rail``

The model bench (``model`` in the sign-off configuration) fits the parameters
at each corner from runs of the extracted blocks. It then simulates the model
and the extracted circuit on the same 1 A pulse and compares their clamp
voltages from 25 ns on.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Fitted from
   * - ``v_on``, ``r_on``
     - a straight line through the clamp I-V from 0.25 to 2 A
   * - ``tau_detector``
     - the decay of the trigger node after a 300 mV step on an idle rail
   * - ``v_trip``, ``k_trip``, ``w_trip``
     - sweeps of the trigger node into the loaded predriver on rails of 1.5,
       2.4 and 3.3 V
   * - ``tau_rise``, ``v_rise``, ``tau_fall``, ``v_fall``
     - the rise of the clamp gate after a trigger pulse on rails of 1.4 and
       3.3 V, and its fall on rails of 2.4 and 3.3 V
   * - ``v_hold``, ``r_hold``
     - a sweep of the gate into the feedback network and the detector
   * - ``tau_release``
     - the release timer charging after a step on the gate
   * - ``i_standby``, ``c_rail``
     - the operating point at the corner's supply and a 100 mV ramp from it

The thresholds ``v_rise`` and ``v_fall`` are the fit's figures, not device
thresholds, and ``v_rise`` comes out below zero at ff_hot, where the pull-up
hardly weakens on a low rail. The other parameters are set in the model and
are not fitted. ``c_detector``, ``c_gate``, ``r_bleed``, ``r_shunt`` and
``c_timer`` come from the schematic, and ``v_release`` is the level of REL at
which the clamp let go in run C at tt. Run C gave these fits.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ff_hot
     - fs_cold
     - sf_hot
   * - v_on (V)
     - 1.208
     - 1.107
     - 0.896
     - 1.309
     - 1.037
   * - r_on (ohm)
     - 1.233
     - 1.480
     - 1.598
     - 1.118
     - 1.400
   * - tau_detector (ns)
     - 30.1
     - 40.0
     - 24.6
     - 22.2
     - 40.6
   * - v_trip (V)
     - 0.803
     - 0.762
     - 0.764
     - 0.857
     - 0.741
   * - k_trip
     - 0.192
     - 0.161
     - 0.155
     - 0.197
     - 0.179
   * - w_trip (mV)
     - 21.4
     - 27.5
     - 33.2
     - 17.7
     - 28.5
   * - tau_rise (ns)
     - 1.27
     - 1.47
     - 0.96
     - 1.43
     - 1.13
   * - v_rise (V)
     - 0.572
     - 0.310
     - -0.056
     - 0.595
     - 0.309
   * - tau_fall (ns)
     - 4.02
     - 4.99
     - 2.95
     - 8.20
     - 2.93
   * - v_fall (V)
     - 0.941
     - 0.764
     - 0.530
     - 1.138
     - 0.405
   * - v_hold (V)
     - 0.727
     - 0.698
     - 0.662
     - 0.811
     - 0.632
   * - r_hold (kohm)
     - 5.62
     - 8.66
     - 4.40
     - 4.26
     - 7.55
   * - tau_release (us)
     - 3.23
     - 4.22
     - 2.70
     - 2.38
     - 4.36
   * - i_standby (uA)
     - 0.93
     - 0.96
     - 8.61
     - 1.06
     - 1.78
   * - c_rail (pF)
     - 6.48
     - 6.99
     - 6.33
     - 6.07
     - 6.90
   * - Model clamp voltage (V)
     - 2.693
     - 2.842
     - 2.757
     - 2.675
     - 2.695
   * - Extracted clamp voltage (V)
     - 2.676
     - 2.852
     - 2.689
     - 2.652
     - 2.679
   * - Error
     - 0.63 %
     - 0.34 %
     - 2.56 %
     - 0.88 %
     - 0.58 %

The clamp I-V bends upwards, most at ff_hot, so the straight line lies above
it near 1 A and the model's clamp voltage is high there. No run compares the
model's release on a powered rail with the circuit's.

To use the model in ngspice, load the compiled file before the circuit is
read, with ``osdi build/model/digrail.osdi`` in a ``.spiceinit`` or
``pre_osdi`` in a control block. Take the corner's card
``digrail_model.inc`` from the model bench's run folder, include it, and
place the clamp as ``Nclamp VDD VSS VSSC digrail_model``.

Area and layout
---------------

The macro is 110.0 by 126.4 um, under the kit's own thick-oxide clamp of
about 15,000 um2. Its five leaves are drawn on their own and placed and wired
in the macro, which is clean in DRC and matches its schematic in LVS as one
block. Every capacitor is a stack of the kit's two MIM layers over the
devices or the divider's poly, which sets the bias's footprint.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
   * - digrail_clamp
     - 3,870 um2
   * - digrail_bias
     - 6,634 um2
   * - digrail_detector
     - 360 um2
   * - digrail_predriver
     - 842 um2
   * - digrail_feedback
     - 1,073 um2
   * - digrail, the wired macro
     - 13,907 um2, 1.09 times the sum of its leaves

All areas are the ``CELL.area_um2`` figures of run F.

.. image:: digrail_layout.png
   :alt: Layout of the wired macro

The divider lies along the bottom, the clamp above it at the right with VDD
towards the divider, and the detector, predriver and feedback at the clamp's
gate side. The clamp's VDD and VSSC buses are strapped by metal4 sheets over
its two devices. From the finger straps to the pins the metal counts
22.1 mohm on VDD and 21.9 mohm on VSSC by squares and cuts, and at 2 A no
cross-section carries more than 30 mA/um. The VG1 and VG2 routes from the
predriver to the clamp count 3.4 and 2.9 ohm. Extraction gives capacitance
only, so these resistances are not simulated, and the benches keep their
0.2 ohm of clamp bus.

Views
-----

You place Digrail with the views below. Those under ``build/`` are made by
``make layout`` and are not committed.

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Use
   * - Layout
     - ``build/layout/digrail.gds``
     - Place it as the cell ``digrail``. Its leaves come with it.
   * - Abstract
     - ``build/layout/digrail.lef``
     - Give it to the placer. It has the three pins on metal4 and hides
       metal1 to metal5 under obstructions, since its capacitor plates use
       metal5, so no route may cross the macro.
   * - Schematic symbol
     - ``views/digrail.sym``
     - Place it in an xschem schematic. It netlists as
       ``x1 VDD VSS VSSC digrail``, and you include the circuit or its
       extracted netlist yourself.
   * - Blackbox
     - ``views/digrail.sv``
     - Read it with a chip's netlist. It declares the module ``digrail``
       with three inout ports and no contents.
   * - Circuit
     - ``cells/digrail.spice`` and the five leaf files in ``cells/``
     - Simulate the schematic. Add the deep n-well junctions of
       ``benches/junctions.inc`` with the instance named ``xdut``, or their
       two capacitors by hand.
   * - Extracted netlist
     - ``build/layout/digrail.spice``
     - Simulate the macro as drawn, with its capacitance and the clamp's
       fingers merged. It keeps the port order of the circuit.
   * - Model
     - ``model/digrail.va``
     - Simulate a chip's rail quickly, as the section Behavioural model
       describes.

What these figures leave out
----------------------------

No run covers snapback, junction breakdown, self-heating or pulses above 2 A.
Extraction gives capacitance only, so the clamp bus and the metal of the
macro add no resistance beyond the 0.2 ohm in every bench. Their resistance
is counted by squares and cuts instead. The model is
fitted on an unpowered rail and at the corner's supply, and was compared with
the circuit on the 1 A pulse and on the sweeps of runs R, B and H alone.
