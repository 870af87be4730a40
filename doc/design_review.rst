Design review
=============

The plan was reviewed before any circuit was drawn (R1 to R9), and a second
reading of it gave two more cases (S1 and S2). A review of the first circuit
and its benches gave C1 and C2, and a review of the drawn leaves gave C3. The
review of the second release's plan gave M1 to M5. M5 is fixed in the wired
macro, and M1 to M4 belong to the circuit changes for margin at the edge of a
discharge, which are not built yet. Each finding is a concrete
failing case. S1 and S2 were simulated on the plan's version of the circuit and
bench, at fs_cold, with ``signoff sim`` on the schematic netlists, before the
fix went in. The last column names the bench or
run that now covers the case. Every bench named here runs at all five corners
in ``signoff run signoff/digrail.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A latch half that held itself through a PMOS on the upper trigger
       node kept the clamp on for 0.1 ms or more after a pulse on a
       powered rail.
     - blocks
     - The latch runs through VG1 alone, and stage 1 has a ratioed pull-up
       with its gate at MID, so pulling VG1 low resets every part of it.
     - release bench, idle levels and the second pulse
   * - R2
     - With the release timer idling at MID, release became a static
       contest between the shunt and stage 2 that no single shunt width won
       at every corner and supply.
     - misses a row
     - The timer node REL idles at 0 and charges only while the latch is
       set. The shunt is sized against stage 2 at the strong-PMOS corner.
     - release bench at fs_cold
   * - R3
     - Bias currents returned into MID during a latched unpowered pulse
       lifted MID by 20 mV/ns, starved the cascodes and raised the pad
       above 4.5 V.
     - blocks
     - VG2, AL and X are tied to MID by switches that open when VG1 rises,
       the divider capacitors are 8 pF each, and MID drift is printed.
     - esd and hbm benches, mid_drift_mv
   * - R4
     - A stage 2 pull-up gated from a cascoded node had only VDD/2 less a
       threshold of drive at fs_cold, so the latch held only above 3.3 V.
     - blocks
     - The pull-up takes stage 1's full-swing output A.
     - esd bench at fs_cold and ss_hot
   * - R5
     - A 1 A pulse on a rail held at 3.3 V through 1 ohm lifted the pad by
       0.9 V, below the trip point, so the release row passed with the
       latch never set.
     - misses a row
     - The release pulse is sized to set the latch at every corner, and the
       bench fails unless the clamp carried 0.9 A and the latch is still set
       20 ns after the pulse.
     - release bench, its own failures and the release_latched row
   * - R6
     - Nodes held by leakage alone (AL, BH, X) ended a power-up ramp 0.3 to
       0.45 V off MID at -40 C and crept back over tens of microseconds, so
       cascode devices saw 2.1 V or more.
     - misses a row
     - AL, BH and X have weak ties to MID that open in a pulse. The oxide
       and standby benches take ``.op`` from the idle state and fail on a
       transient fallback or a point off idle.
     - oxide bench with offsets printed, powerup bench with the peak device
       voltage printed
   * - R7
     - The first corner list paired the kit's fs and sf files with the
       wrong temperatures, so no hot fast-NMOS case was run.
     - margin risk
     - The corners are fs_cold and sf_hot, named as in the kit.
     - every row at five corners
   * - R8
     - Stage 2 carries both clamp gates and about 0.3 mA of DC load, and
       the pad passes 8 V within the first nanosecond of an unpowered edge.
     - margin risk
     - Stage 2 is sized for both gates and its loads. The overshoot is
       printed with the time to 4.5 V and the time above 8 V, with no limit.
     - esd bench, vpeak_v, t45_ns and t8_ns
   * - R9
     - Standby, stack and divider budgets and the CI time were recomputed.
     - none
     - Budgets kept.
     - standby bench, CI wall time
   * - S1
     - With REL charged from BL, REL stops near MID less a threshold while
       the latched clamp sags a stiff rail. At fs_cold the clamp stayed on
       at 1.1 A for the whole 10 us between pulses (REL reached 0.43 V).
     - misses a row
     - REL charges from VG1, which reaches the full rail and idles at 0.
       The release timer has a time constant of 3 us.
     - release bench at fs_cold, release_idle row
   * - S2
     - A bias-tee inductor in the release bench starves the rail. With
       5 uH the pad fell to 0.7 V within 10 ns of the pulse's end and the
       latch half dropped, so the result depended on the inductor and not on
       the shunt.
     - misses a row (false pass)
     - The bench feeds 3.3 V through 1 ohm alone and fails unless the latch
       is still set just after the pulse.
     - release bench, release_latched row
   * - C1
     - On the schematic, the release bench's 50 ohm pulse source rested
       at 0 V, so it loaded the powered pad with 65 mA between pulses
       and the rail idled at 3.235 V instead of the 3.3 V that the
       release row names.
     - misses a row (wrong condition)
     - The generator rests at 3.3 V and pulses to 75 V, so it draws no
       current from the pad between pulses. The bench still fails when
       the clamp current stays under 0.9 A or the latch is not set.
     - release bench at every corner in
       ``signoff run signoff/digrail.toml`` (release_settle,
       release_ringing, release_latched, release_idle)
   * - C2
     - On the schematic, on the 100 ps edge of the unpowered 1 A pulse
       at tt the pad overshoots to 9.8 V, stays above 8 V for 0.13 ns
       and above 4.5 V for about 1 ns, while VG1 takes about 1.5 ns to
       reach the rail. A stacked 1.8 V circuit on the same rail sees
       this.
     - margin risk
     - No limit applies, and ngspice has no breakdown, so the source and
       the rail capacitance set the first nanosecond. The peak (vpeak_v)
       and the time above 8 V (t8_ns) of the extracted run are printed in
       the README's results.
     - esd bench on the extracted netlists in
       ``signoff run signoff/digrail_layout.toml`` (esd_clamp_drawn)
   * - C3
     - The esd bench printed the pad's peak but not what each clamp device
       holds. On the extracted leaves at tt the upper device reaches 5.04 V
       drain to source at 10.22 ns and stays above 4 V for 0.93 ns, and at
       50 ns it holds 2.11 V while the lower device holds 0.34 V.
     - margin risk
     - The esd and hbm benches print each device's largest drain-source
       voltage over the whole pulse (``vds_upper_max_v``,
       ``vds_lower_max_v``), the time that either spends above 4 V
       (``t_vds4_ns``) and the upper device's mean share of the stack
       voltage from 25 ns to the pulse's end (``upper_share``), with no
       limit yet. In run ca91e08 on the extracted leaves the upper device
       peaks at 5.03 V at tt and 5.20 V at sf_hot, the time above 4 V is
       0.92 ns at tt and 1.07 ns at ss_hot, and the share is 0.78 to 0.88.
     - esd bench in all three configurations, hbm bench in
       ``signoff run signoff/digrail.toml``
   * - M5
     - The clamp leaf's VDD and VSSC buses were 5 um metal3, about 66 um
       long and fed from their left ends. With the current drawn along
       them each drops about 0.2 ohm, none of it extracted, and at 2 A
       their ends carry 0.32 to 0.40 A/um against 272 mA/um.
     - margin risk
     - Metal4 sheets cover each device, VDD over the upper and VSSC over the
       lower, with via3 along the whole of each bus and comb column. The
       macro's VDD and VSSC pins lie along the clamp's long edges over the
       sheets. The count from the finger straps to the pins is 22.1 mohm on
       VDD and 21.9 mohm on VSSC against 50 mohm, so the benches keep their
       0.2 ohm of bus, and 2 A gives 30 mA/um across each sheet.
     - the counts beside the sheets and pins in the layout script;
       esd_macro on the extracted macro in
       ``signoff run signoff/digrail_macro.toml``, 2.68 V at tt and 2.85 V
       at ss_hot in run ca91e08
