Digrail datasheet
=================

Digrail is an active ESD power clamp for a 3.3 V I/O rail in SKY130. It is
built from 1.8 V devices stacked two high, so that no device sees more than
1.98 V while the rail is powered. An RC detector sees the fast edge of a
discharge, a stacked predriver drives both clamp gates towards the rail, and a
latch holds them there for the whole pulse. Within the edge itself a capacitor
from VDD to each clamp gate lifts both gates, and a divider keeps the trigger
node at about half of the edge. A timer then lets the latch go, so a pulse on a
powered rail cannot hold the rail down.

This guide gives you the ports and operating conditions, the ratings, the
figures that you need to place the clamp on a chip's rail, then every figure of
the specification, the layout and the views. Each table names its view
(extracted, schematic or model) and the run that made it.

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

The clamp bus between the pad and VDD is taken as 0.2 ohm in every run, since
extraction gives capacitance only. ngspice has no junction breakdown, so no
figure here relies on snapback.

Runs
----

Every figure below comes from one of two runs. Both simulate the circuit as
drawn and extracted with capacitance, and every bench adds the deep n-well
junctions of the clamp, which extraction does not give.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - View
     - Commit
   * - R
     - ``make records``, which writes the records under ``doc/records/``
     - the extracted macro, and the extracted leaves for the standby
       current, the model's fits and the crossings
     - daf1902
   * - F
     - ``signoff run`` on each of the three configurations
     - the extracted leaves, and the extracted macro for its own rows
     - 1de13b3

The circuit and its layout are the same in both runs. The commits between them
changed comments, documents and the record benches only. Each record names its
commit and a digest of the files that it read in its first lines, and a test
checks that digest against the tree. The corners are those of the sign-off:
tt at 3.3 V and 27 C, ss_hot at 3.13 V and 125 C, ff_hot at 3.47 V and 125 C,
fs_cold at 3.13 V and -40 C, and sf_hot at 3.47 V and 125 C. Benches whose
supply the specification fixes use that supply at every corner.

Ratings
-------

Digrail is rated by the current that it carries on an unpowered rail from a
generator of 50 ohm with a 100 ps edge, 100 ns long. The table gives the pad
voltage from 25 ns to the end of the pulse, the pad's peak within the edge, and
the largest gate-source, gate-drain, gate-bulk or drain-source voltage of any
1.8 V device, with the device and the pair named (run R, extracted macro, record
``ratings.csv``).

.. list-table::
   :header-rows: 1
   :widths: 22 30 24 24

   * - Rating
     - Figure
     - tt
     - Worst of five corners
   * - 1 A
     - Pad voltage from 25 ns
     - 2.32 V
     - 2.60 V at ss_hot
   * - 1 A
     - Pad peak within the edge
     - 4.36 V
     - 4.63 V at ff_hot
   * - 1 A
     - Largest 1.8 V device voltage over the whole pulse
     - 3.35 V, XP2 from gate A to VDD
     - 3.56 V at ss_hot, XP2 from gate A to VDD
   * - 2 A
     - Pad voltage from 25 ns
     - 3.68 V
     - 4.38 V at ff_hot
   * - 2 A
     - Largest 1.8 V device voltage from 25 ns
     - 3.24 V, XP2 from gate A to VDD
     - 3.92 V at ff_hot, XML from gate VG1 to VSSC
   * - 2 A
     - Pad peak within the edge
     - 6.50 V
     - 7.18 V at ff_hot
   * - 2 A
     - Largest 1.8 V device voltage over the whole pulse
     - 5.00 V, XP2 from gate A to VDD
     - 5.72 V at ff_hot, XP2 from gate A to VDD

A human-body-model discharge of V volts peaks at V / 1.5 kohm with a rise of 2
to 10 ns, so a 2 kV discharge peaks at 1.33 A. In those terms the 1 A rating is
a 1.5 kV discharge and the 2 A rating a 3 kV discharge at the clamp's pins, with
an edge 20 to 100 times steeper than the model's. At 2 A the pad stays within
4.5 V from 25 ns and no device passes 4.0 V from then on, but within the 100 ps
edge the stage 2 pull-up XP2 holds more than 4.0 V from its gate A to VDD at
every corner. Digrail is therefore rated for 2 A only from 25 ns, and for 1 A
over the whole pulse. A pad adds its own diode to these figures.

At 2.2 A, the peak of a 3.3 kV discharge, Digrail's pad reaches 4.00 V from
25 ns at tt and 4.88 V at ff_hot (run R, record ``clamp_iv.csv``), above the
4.5 V of the specification, so 2.2 A is not rated.

Placing the clamp
-----------------

The figures of this section are what you need to place Digrail on a chip's
rail.

Idle capacitance
~~~~~~~~~~~~~~~~

The clamp loads VDD with the capacitance below at its idle point on a 3.3 V
rail, from the small-signal current at 100 kHz (run R, extracted macro, record
``capacitance.csv``). Most of it returns to VSS. The bias's two capacitor
sides sit in series from VDD to VSS, so they add about 4 pF. The part that returns
through VSSC is the gate and junction capacitance of the lower clamp device.
At 1 MHz each figure is within 2 % of these.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD in all
     - VDD to VSS
     - VDD to VSSC
   * - tt
     - 8.52 pF
     - 8.18 pF
     - 0.34 pF
   * - ss_hot
     - 9.42 pF
     - 9.08 pF
     - 0.34 pF
   * - ff_hot
     - 7.64 pF
     - 7.29 pF
     - 0.35 pF
   * - fs_cold
     - 7.77 pF
     - 7.43 pF
     - 0.34 pF
   * - sf_hot
     - 9.32 pF
     - 8.98 pF
     - 0.34 pF

Standby current
~~~~~~~~~~~~~~~

The standby current below is the rail current at idle (run R, extracted
leaves, record ``standby.csv``). Below 125 C it is mostly the divider's.
At 125 C the off current of the stage 2 pull-up XP2 and of the clamp pair adds
to it, most at ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - 3.3 V, -40 C
     - 3.3 V, 27 C
     - 3.3 V, 125 C
     - 3.47 V, -40 C
     - 3.47 V, 27 C
     - 3.47 V, 125 C
   * - tt
     - 0.477 uA
     - 0.470 uA
     - 1.46 uA
     - 0.502 uA
     - 0.496 uA
     - 1.61 uA
   * - ss_hot
     - 0.433 uA
     - 0.422 uA
     - 0.628 uA
     - 0.456 uA
     - 0.444 uA
     - 0.670 uA
   * - ff_hot
     - 0.541 uA
     - 0.619 uA
     - 6.82 uA
     - 0.570 uA
     - 0.669 uA
     - 8.00 uA
   * - fs_cold
     - 0.560 uA
     - 0.565 uA
     - 2.44 uA
     - 0.589 uA
     - 0.597 uA
     - 2.70 uA
   * - sf_hot
     - 0.419 uA
     - 0.414 uA
     - 1.27 uA
     - 0.441 uA
     - 0.436 uA
     - 1.38 uA

Latch on a powered rail
~~~~~~~~~~~~~~~~~~~~~~~

A discharge on a powered rail sets the latch as it does on an unpowered one. On
the release bench the latch holds whatever current your supply gives for a
couple of microseconds. A weaker supply can hold it longer. At sf and -40 C on
the extracted macro, a 10 ohm supply with no bias tee keeps the clamp on past
the 5 us release time, which is rated for the release bench's supply only. The
table gives the clamp's mean current over that hold, the hold from the pulse's
end to the release, and the charge that the clamp draws, for three supply
resistances (run R, extracted macro, record ``powered_rail.csv``). The bench is
the release bench: 3.3 V through the supply resistance and a bias tee of 100 nH
with 100 ohm across it, and a 1 A pulse of 100 ns through 50 ohm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply resistance
     - Mean clamp current
     - Hold
     - Charge
     - Current 20 ns after the pulse
   * - tt
     - 0.3 ohm
     - 1.26 A
     - 1.78 us
     - 2.23 uC
     - 0.758 A
   * - tt
     - 1 ohm
     - 0.896 A
     - 1.90 us
     - 1.70 uC
     - 0.638 A
   * - tt
     - 3 ohm
     - 0.445 A
     - 2.33 us
     - 1.04 uC
     - 0.454 A
   * - ss_hot
     - 0.3 ohm
     - 1.07 A
     - 2.39 us
     - 2.55 uC
     - 0.611 A
   * - ss_hot
     - 1 ohm
     - 0.809 A
     - 2.52 us
     - 2.04 uC
     - 0.532 A
   * - ss_hot
     - 3 ohm
     - 0.468 A
     - 2.67 us
     - 1.25 uC
     - 0.399 A
   * - ff_hot
     - 0.3 ohm
     - 1.03 A
     - 1.56 us
     - 1.62 uC
     - 0.639 A
   * - ff_hot
     - 1 ohm
     - 0.803 A
     - 1.66 us
     - 1.33 uC
     - 0.550 A
   * - ff_hot
     - 3 ohm
     - 0.483 A
     - 1.76 us
     - 0.853 uC
     - 0.402 A
   * - fs_cold
     - 0.3 ohm
     - 1.37 A
     - 1.30 us
     - 1.78 uC
     - 0.789 A
   * - fs_cold
     - 1 ohm
     - 0.896 A
     - 1.45 us
     - 1.30 uC
     - 0.653 A
   * - fs_cold
     - 3 ohm
     - 0.405 A
     - 0.870 us
     - 0.352 uC
     - 0.446 A
   * - sf_hot
     - 0.3 ohm
     - 1.10 A
     - 2.47 us
     - 2.71 uC
     - 0.688 A
   * - sf_hot
     - 1 ohm
     - 0.826 A
     - 2.68 us
     - 2.22 uC
     - 0.592 A
   * - sf_hot
     - 3 ohm
     - 0.469 A
     - 2.96 us
     - 1.39 uC
     - 0.434 A

Once the latch has let go, REL takes a few microseconds to discharge, and the
shunt on the lower clamp gate is still partly on. A second pulse then still
clamps. The table gives the pad voltage from 25 ns of a second 1 A pulse that
starts 1 us and 3 us after the first release has settled, and 10 us after the
first pulse as in the release bench (run R, extracted macro, supply of 1 ohm,
record ``second_pulse.csv``).

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 us after the release
     - 3 us after the release
     - 10 us after the first pulse
     - REL at 1 us after
   * - tt
     - 2.94 V
     - 2.83 V
     - 2.82 V
     - 0.62 V
   * - ss_hot
     - 3.11 V
     - 3.00 V
     - 3.00 V
     - 0.72 V
   * - ff_hot
     - 3.08 V
     - 2.98 V
     - 2.98 V
     - 0.62 V
   * - fs_cold
     - 2.87 V
     - 2.85 V
     - 2.81 V
     - 0.55 V
   * - sf_hot
     - 3.14 V
     - 2.92 V
     - 2.92 V
     - 0.68 V

Resistance of the ground bus
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The discharge returns through VSSC, while the trigger circuit and the
substrate sit on VSS. Your ESD ground bus joins the two, and its resistance
adds to the pad voltage. The table gives the largest resistance from VSSC to
VSS at which the 1 A pulse still holds the pad at 4.5 V or less from 25 ns,
measured against VSS, with the resistance in the bench (run R, extracted macro,
a sweep in steps of 0.1 ohm from 1.5 ohm, record ``vssc_resistance.csv``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest VSSC to VSS resistance
   * - tt
     - 2.1 ohm
   * - ss_hot
     - 1.8 ohm
   * - ff_hot
     - 1.9 ohm
   * - fs_cold
     - 2.2 ohm
   * - sf_hot
     - 2 ohm

Normal operation
----------------

On a powered rail the clamp idles with both gates low and draws the standby
current above. A power-up ramp is too slow to trip the detector, and a step on
the rail couples into the clamp's gates without tripping it. The table gives
the fastest ramp from 0 to 3.47 V through 1 ohm, and the largest step up and
back on a 3.3 V rail with 1 ns edges, for which the clamp current at VSSC stays
at 1 mA or less, together with every slower ramp or smaller step of the sweep
(run R, extracted macro, records ``ramps.csv`` and ``bounce_sweep.csv``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_hot
     - fs_cold
     - sf_hot
   * - Fastest ramp from 0 to 3.47 V
     - 200 ns
     - 200 ns
     - 200 ns
     - 100 ns
     - 300 ns
   * - Largest bounce step on 3.3 V
     - 1.1 V
     - 1.1 V
     - 1.1 V
     - 1.2 V
     - 1 V

.. image:: datasheet_ramps.png
   :alt: Peak clamp current against ramp time at each corner

.. image:: datasheet_bounce.png
   :alt: Peak clamp current against bounce step at each corner

The clamp current on a step includes the displacement current of the lower
clamp gate's lift through the lower device's gate capacitance to VSSC. On a
1.2 V step the meter reads 1.0 to 1.2 mA (record ``bounce_sweep.csv``), and a
trial on the extracted macro of commit a2f383a found that current to be the
lift's displacement current, not conduction.

Discharge
---------

A discharge on an unpowered rail lifts the detector node past the trip point
of stage 1 within the first nanosecond. Within the edge itself the lift
capacitors raise both clamp gates, and TRIGL's divider keeps the trigger node
at about half of the edge. The predriver then drives the lower clamp gate to
the rail, the switch XPD takes the upper gate with it, and the latch holds both
until the pulse ends.

.. image:: datasheet_clamp_iv.png
   :alt: Clamp current against rail voltage at each corner

The points are the rail voltage at the clamp 25 ns into pulses of 0.25 to
2.2 A (run R, extracted macro, record ``clamp_iv.csv``). The pad voltage from
25 ns at each current is given below. The source is set for the current into
a 4.5 V pad, so the clamp carries a few percent more.

.. list-table::
   :header-rows: 1

   * - Source current at a 4.5 V pad
     - tt
     - ss_hot
     - ff_hot
     - fs_cold
     - sf_hot
   * - 1 A
     - 2.32 V
     - 2.60 V
     - 2.52 V
     - 2.23 V
     - 2.44 V
   * - 1.5 A
     - 2.96 V
     - 3.36 V
     - 3.35 V
     - 2.80 V
     - 3.18 V
   * - 2 A
     - 3.68 V
     - 4.18 V
     - 4.38 V
     - 3.46 V
     - 3.99 V
   * - 2.2 A
     - 4.00 V
     - 4.52 V
     - 4.88 V
     - 3.76 V
     - 4.34 V

The clamp voltage at 1 A from 25 ns across temperature comes from the same
run. Each corner keeps its process, supply, R and C, and only the temperature
changes (record ``vclamp_temperature.csv``).

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 2.19 V
     - 2.32 V
     - 2.50 V
   * - ss_hot
     - 2.31 V
     - 2.42 V
     - 2.60 V
   * - ff_hot
     - 2.07 V
     - 2.15 V
     - 2.52 V
   * - fs_cold
     - 2.23 V
     - 2.37 V
     - 2.57 V
   * - sf_hot
     - 2.21 V
     - 2.27 V
     - 2.44 V

.. image:: datasheet_vclamp_temperature.png
   :alt: Clamp voltage at 1 A against temperature at each process corner

HBM-shaped discharge
~~~~~~~~~~~~~~~~~~~~

A discharge of 1 A peak with a 10 ns rise and a 150 ns decay gives the figures
below (run R, extracted macro, record ``hbm.csv``). The pad voltage from 25 ns
is the figure of the function rows. MID drifts while the latch holds, by the
figure given.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pad from 25 ns
     - Peak pad voltage
     - MID drift
   * - tt
     - 2.18 V
     - 2.49 V
     - 142 mV
   * - ss_hot
     - 2.44 V
     - 2.75 V
     - 160 mV
   * - ff_hot
     - 2.36 V
     - 2.63 V
     - 151 mV
   * - fs_cold
     - 2.11 V
     - 2.49 V
     - 138 mV
   * - sf_hot
     - 2.29 V
     - 2.60 V
     - 149 mV

In the tail of the discharge the rail falls so low that the stage 2 cascodes,
whose gates sit at MID, can no longer pull the gate down. The gate then decays
through the 8.5 kohm hold resistor, so the clamp stays on until the discharge
has ended.

Release on a powered rail
-------------------------

After a discharge on a powered rail, the release timer charges REL from the
lower clamp gate VG1 with a time constant of about 3 us. Once REL reaches the
shunt's threshold, the shunt pulls VG1 down and the clamp lets go. The plot
gives the clamp current and VG1 at each corner on the release bench with a
1 ohm supply (run R, extracted macro, record ``release_waveform.csv``).

.. image:: datasheet_release.png
   :alt: Clamp current and VG1 after a 1 A pulse on a 3.3 V rail at each corner

The pulse starts at 1 us. The clamp lets go 1.4 to 2.7 us after the pulse
ends, and the rail current settles within 10 uA of standby with no rebound.

Electrical characteristics
--------------------------

Run F judged every row of the specification at all five corners, and every
row was met. The standby row under the kit's own clamp is the project's, and
is given with the specification's rows.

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
     - After a 1 A pulse on 3.3 V through 1 ohm and the 100 nH bias tee, settling to 10 uA of standby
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
     - Model against extracted clamp voltage at 1 A, from the model bench
     - 8 % max
     - 3.1 %
     - 5.1 % at fs_cold

Behavioural model
-----------------

``model/digrail.va`` models the clamp from its three ports, and ``make model``
compiles it with OpenVAF into ``build/model/digrail.osdi``. It is continuous
in time and has no events. Its internal nodes are the trigger node, the clamp
gate and the release timer. No figure of the sections above comes from it.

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
at each corner from runs of the extracted leaves. It then simulates the model
and the extracted circuit on the same 1 A pulse and compares their clamp
voltages from 25 ns on, as the model_agreement row takes them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Fitted from
   * - ``v_on``, ``r_on``
     - a straight line through the clamp I-V from 0.2 to 1.95 A
   * - ``tau_detector``
     - the decay of the trigger node after a step on an idle rail
   * - ``v_trip``, ``k_trip``, ``w_trip``
     - sweeps of the trigger node into the loaded predriver on three rails
   * - ``tau_rise``, ``v_rise``, ``tau_fall``, ``v_fall``
     - the rise of the clamp gate after a trigger pulse on rails of 1.4 and
       3.3 V, and its fall on rails of 2.4 and 3.3 V
   * - ``v_hold``, ``r_hold``
     - a sweep of the gate into the feedback network and the detector
   * - ``tau_release``
     - the release timer charging after a step on the gate
   * - ``i_standby``, ``c_rail``
     - the operating point at the corner's supply and a ramp from it

The thresholds ``v_rise`` and ``v_fall`` are the fit's figures, not device
thresholds, and ``v_rise`` comes out below zero at ff_hot, where the pull-up
hardly weakens on a low rail. ``c_detector``, ``c_gate``, ``r_bleed``,
``r_shunt``, ``c_timer`` and ``v_release`` are set in the model and are not
fitted. The model bench of run R gave these fits (extracted leaves, record
``model_fit.csv``).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ff_hot
     - fs_cold
     - sf_hot
   * - v_on (V)
     - 1.13
     - 1.01
     - 0.820
     - 1.30
     - 0.933
   * - r_on (ohm)
     - 1.01
     - 1.36
     - 1.54
     - 0.800
     - 1.29
   * - tau_detector (ns)
     - 44.7
     - 53.2
     - 34.1
     - 36.7
     - 54.7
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
     - 28.4
   * - tau_rise (ns)
     - 1.85
     - 2.47
     - 1.71
     - 1.85
     - 2.01
   * - v_rise (V)
     - 0.533
     - 0.174
     - -0.502
     - 0.582
     - 0.153
   * - tau_fall (ns)
     - 6.99
     - 9.12
     - 5.06
     - 14.4
     - 4.97
   * - v_fall (V)
     - 0.930
     - 0.753
     - 0.542
     - 1.15
     - 0.424
   * - v_hold (V)
     - 0.727
     - 0.698
     - 0.662
     - 0.811
     - 0.632
   * - r_hold (kohm)
     - 4.17
     - 5.76
     - 3.05
     - 3.53
     - 5.09
   * - tau_release (us)
     - 3.21
     - 4.20
     - 2.69
     - 2.37
     - 4.34
   * - i_standby (uA)
     - 0.470
     - 0.584
     - 8.10
     - 0.531
     - 1.38
   * - c_rail (pF)
     - 8.25
     - 9.03
     - 7.88
     - 7.61
     - 8.94
   * - Model clamp voltage (V)
     - 2.39
     - 2.63
     - 2.62
     - 2.34
     - 2.48
   * - Extracted clamp voltage (V)
     - 2.32
     - 2.60
     - 2.54
     - 2.23
     - 2.44
   * - Error (%)
     - 3.14
     - 0.809
     - 3.11
     - 5.11
     - 1.45

The model does not yet stand for the circuit beyond the figure that it is
fitted to. Its gate turns on at a fixed level, every capacitor of it returns to
VSS, it has no VG2 node, and it has not been compared with the circuit's
release on a powered rail. Use it for the clamp voltage of a discharge, and the
records of this datasheet for everything else.

To use the model in ngspice, load the compiled file before the circuit is
read, with ``osdi build/model/digrail.osdi`` in a ``.spiceinit`` or
``pre_osdi`` in a control block. Take the corner's card
``digrail_model.inc`` from the model bench's run folder, include it, and
place the clamp as ``Nclamp VDD VSS VSSC digrail_model``.

Area and layout
---------------

The macro is 110.0 by 126.4 um, 13,907 um2. The kit's I/O library gives its
own thick-oxide clamp ``sky130_fd_io__top_hvclamp`` a size of 75 by 200 um in
its LEF, 15,000 um2. Digrail's five leaves are drawn on their own and placed
and wired in the macro. In run F every leaf and the macro had no DRC error in
Magic or KLayout and matched its schematic in LVS. Every capacitor is a stack of
the kit's two MIM layers over the devices or the divider's poly, which sets the
bias's footprint.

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
21.7 mohm on VDD and 21.4 mohm on VSSC by squares and cuts, and at 2 A no
cross-section carries more than 30 mA/um. The VG1 and VG2 routes from the
predriver to the clamp count 3.6 and 2.8 ohm. These counts use the typical
sheet and via resistances of the kit's Magic technology file and are given
beside each route in the layout scripts. Extraction gives capacitance only, so
these resistances are not simulated, and the benches keep their 0.2 ohm of
clamp bus.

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

No run covers snapback, junction breakdown or self-heating. Extraction gives
capacitance only, so the clamp bus and the metal of the macro add no
resistance beyond the 0.2 ohm in every bench. Their resistance is counted by
squares and cuts instead. A discharge on a powered rail is given here by its
latch figures only. The voltage that its edge puts on each device is not yet
judged.
