Design review
=============

The plan was reviewed before any circuit was drawn (R1 to R9), and a second
reading of it gave two more cases (P1 and P2). A review of the first circuit
and its benches gave C1 and C2, and a review of the drawn leaves gave C3. The
review of the second release's plan gave M1 to M5, the review of the wired
macro gave W1 and W2, and the review of the margin additions gave S1 to S5.
M5 is fixed in the wired macro. M1 to M4, W1 and S1 to S4 are fixed by the
circuit changes for margin at the edge of a discharge. W2 and S5, and the part
of S2 that sizes MID's capacitors, are fixed in the step that brings standby
and area under the kit's own clamp. The review of the second release as
built gave U1 to U5, and the review of the third release's plan gave T1 to T5.
U4's record part, U5 and T4 are fixed in the step that makes the records
follow the circuit. U1 to U3 and T5 wait for the circuit step for discharges
on a powered rail and at 2 A, T1 to T3 for the pad network, and U4's model part
for the model's step, so they stand open here and in the list of open items.
Each finding is a concrete failing case. P1 and P2 were simulated on the plan's version of the
circuit and bench, at fs_cold, with ``signoff sim`` on the schematic netlists,
before the fix went in. The last column names the bench or run that now covers
the case. Every bench named here runs at all five corners in the
configuration that it names.

Run E is ``signoff run`` on each of the three configurations at commit
1a27247, on the extracted leaves and the extracted macro. Run 0e9cec7 is the
same benches on the wired macro before the edge changes, with the new device
scan and 2 A deck run on it through ``signoff sim`` for comparison. Run F is
``signoff run`` on each of the three configurations at commit 1de13b3, after
the standby and area step, on the extracted leaves and the extracted macro.
Run R is ``make records`` at commit daf1902, on the extracted macro, and on
the extracted leaves for the standby current, the model bench and the
crossings. Its circuit and layout are those of run F. Figures of R1 to R9 come
from the reviewers' work by hand at the plan review.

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
       lifted MID by about 20 mV/ns (by hand), starved the cascodes and raised the pad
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
       about 0.9 V (by hand), below the trip point, so the release row passed with the
       latch never set.
     - misses a row
     - The release pulse is sized to set the latch at every corner, and the
       bench fails unless the clamp carried 0.9 A and the latch is still set
       20 ns after the pulse.
     - release bench, its own failures and the release_latched row
   * - R6
     - Nodes held by leakage alone (AL, BH, X) ended a power-up ramp 0.3 to
       0.45 V off MID at -40 C by the reviewers' estimate and crept back over tens of microseconds, so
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
     - Stage 2 carries both clamp gates and about 0.3 mA of DC load (by
       hand), and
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
   * - P1
     - With REL charged from BL, REL stops near MID less a threshold while
       the latched clamp sags a stiff rail. At fs_cold the clamp stayed on
       at 1.1 A for the whole 10 us between pulses (REL reached 0.43 V, on
       the schematic at fs_cold before commit 4539dc8).
     - misses a row
     - REL charges from VG1, which reaches the full rail and idles at 0.
       The release timer has a time constant of 3 us.
     - release bench at fs_cold, release_idle row
   * - P2
     - A bias-tee inductor in the release bench starves the rail. With
       5 uH the pad fell to 0.7 V within 10 ns of the pulse's end (on the
       schematic at fs_cold before commit 4539dc8) and the
       latch half dropped, so the result depended on the inductor and not on
       the shunt.
     - misses a row (false pass)
     - The bench fed 3.3 V through 1 ohm alone and failed unless the latch
       was still set just after the pulse. Since S1 (commit 968664d) it
       feeds the supply through a 100 nH tee with 100 ohm across it, whose
       L/R with the 1 ohm supply is about 100 ns, and keeps the latch check.
     - release bench, release_latched row
   * - C1
     - On the schematic, the release bench's 50 ohm pulse source rested
       at 0 V, so it loaded the powered pad with 65 mA between pulses
       and the rail idled at 3.235 V instead of the 3.3 V that the
       release row names (``signoff sim`` on a draft of commit 43fc17c).
     - misses a row (wrong condition)
     - The generator rests at 3.3 V (commit 43fc17c), so it draws no
       current from the pad between pulses. It pulsed 75 V onto the 1 ohm
       supply until S1. Since commit 968664d the supply comes through a
       100 nH tee with 100 ohm across it and the generator pulses 56 V. The
       bench still fails when the clamp current stays under 0.9 A or the
       latch is not set.
     - release bench at every corner in
       ``signoff run signoff/digrail.toml`` (release_settle,
       release_ringing, release_latched, release_idle)
   * - C2
     - On the schematic, on the 100 ps edge of the unpowered 1 A pulse
       at tt the pad overshoots to 9.8 V, stays above 8 V for 0.13 ns
       and above 4.5 V for about 1 ns, while VG1 takes about 1.5 ns to
       reach the rail. A stacked 1.8 V circuit on the same rail sees
       this (``signoff sim`` on the schematic of a draft of commit 43fc17c).
     - margin risk
     - No limit applied then, and ngspice has no breakdown, so the source
       and the rail capacitance set the first nanosecond. The esd bench
       prints the peak (vpeak_v) and the time above 8 V (t8_ns), and the
       peak_1a row on the extracted macro now holds the peak at 6.0 V.
     - esd bench on the extracted netlists in
       ``signoff run signoff/digrail_layout.toml`` (esd_clamp_drawn)
   * - C3
     - The esd bench printed the pad's peak but not what each clamp device
       holds, while the upper device held more than 4 V within the edge on
       the extracted leaves (the figures of run ca91e08 are in the fix).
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
       sheets. The count from the finger straps to the pins is 21.7 mohm on
       VDD and 21.4 mohm on VSSC against 50 mohm, so the benches keep their
       0.2 ohm of bus, and 2 A gives 30 mA/um across each sheet.
     - the counts beside the sheets and pins in the layout script;
       esd_macro on the extracted macro in
       ``signoff run signoff/digrail_macro.toml``, 2.68 V at tt and 2.85 V
       at ss_hot in run ca91e08
   * - M1
     - A lift capacitance from VDD to VG1 couples a power-up ramp onto VG1,
       and below about 1.5 V of rail only the hold resistor holds it. With
       the 100 kohm hold of that time the clamp would conduct on every ramp.
     - misses a row
     - The hold is 8 kohm. On the extracted leaves VG1 peaks at 0.17 V on the
       500 ns ramp at sf_hot (run E). A 4 kohm hold, which the 300 ns ramp
       wanted, let the latch go in the tail of an HBM discharge at fs_cold,
       so 8 kohm is the trade, and the 300 ns ramp is judged by its own row.
     - powerup, powerup500 and powerup_500ns rows with ``vg1_peak_v``
       printed; powerup_300ns on the extracted macro, 136 uA at tt and
       155 uA at ss_hot in run E against 3.19 mA at sf_hot in run 0e9cec7;
       HBM rows
   * - M2
     - A VG1-to-VG2 switch with its n-well on VG2 has no back bias in idle
       and leaks from MID into VG1 at ff_hot.
     - misses a row
     - The switch XPD has its gate on MID and its n-well on VDD. On the
       schematic with the n-well moved to VG2, the oxide bench at ff_hot put
       MID 185 mV below VDD/2 (``signoff sim`` on a draft of commit 43e9f26), and the new row mid_offset holds MID within
       85 mV. With the n-well on VDD, MID sits 14 mV low at ff_hot (run E).
     - mid_offset row in ``signoff/digrail.toml``; the fault that puts the
       switch's n-well on VG2 in the schematic and the layout, caught by
       mid_offset in run E. On the patched and extracted leaves of commit
       a2f383a, ``signoff sim`` put MID 162 mV low at ff_hot, with
       oxide_stress met at 1.90 V.
   * - M3
     - With the switch open until VG1 passes MID, the unpowered edge left
       VG2 at MID, so the upper clamp device held 5.03 V at tt and the pad
       peaked at 9.04 V (run 0e9cec7).
     - misses a budget
     - A 729 um2 capm2 lift from VDD to VG1, 1.53 pF at tt, over the clamp's VDD sheet and a
       2 pF lift from VDD to VG2 in the place of one upper bias unit. The
       pad peaks at 4.37 V at tt and 4.64 V at ss_hot, and the upper device
       at 2.85 V at tt and 3.13 V at ss_hot (run E).
     - peak_1a and device_1a rows on the extracted macro; esd bench's
       ``vds_upper_max_v``
   * - M4
     - With both gates at the rail the upper device is saturated and holds
       most of the stack's voltage, so no share budget can be met.
     - misses a budget
     - The share is printed only. Each device's drain-source voltage has a
       4.0 V ceiling at 2 A from 25 ns. In run E the upper device holds
       2.86 V at ss_hot and the lower 1.26 V at ff_hot.
     - device_2a_upper and device_2a_lower rows on the extracted macro
   * - W1
     - The detector coupled 0.97 of the edge onto TRIGL, so the stage 1
       input XN1 held 8.58 V gate to source at tt and 9.09 V at ss_hot
       (run 0e9cec7).
     - blocks
     - A PMOS in accumulation, 0.9 to 1.0 pF above 0.5 V, from TRIGL to VSS halves
       TRIGL's share, and the lifts bring the pad down with it. TRIGL peaks
       at 2.14 V at tt and 2.44 V at ss_hot, and the largest device voltage
       over the whole pulse is 3.36 V at tt and 3.58 V at ss_hot, on the
       stage 2 pull-up XP2 from gate to VDD while A falls (run E). With the
       divider left out, the fault of the divider is caught by device_1a.
     - device_1a row on the extracted macro, with the device and its nets
       in the esd bench's log; the divider's fault
   * - W2
     - VSS was a 0.33 by 4 um metal1 pin at the macro's right edge, while
       VDD and VSSC were metal4, so a chip grid on metal4 could not reach
       VSS without a route of its own down to metal1.
     - margin risk
     - VSS is a metal4 pin along the macro's whole bottom edge, 2 um by
       110 um, the bias's own strip over a via3 row to its VSS plate. MID's
       lower capacitors return about 0.16 A for 100 ps through it on the 1 A
       edge (8 pF taking about 2 V, by hand), 1.5 mA/um of its width. The predriver's share comes down a
       metal3 track in the channel, 2.4 ohm by squares and cuts, counted in
       the layout script beside the VDD strap's 0.57 ohm.
     - LEF check of the macro configuration, which lists all three pins on
       metal4 (run F); the route counts in ``layout/macro.tcl``
   * - S1
     - With TRIGL's divider, the release bench's 1 ohm supply kept the
       unclamped pad too low to set the latch.
     - misses a row
     - The release bench feeds 3.3 V through 1 ohm and a bias tee of 100 nH
       with 100 ohm across it, and pulses 56 V through 50 ohm. The clamp
       carries 1.29 to 1.45 A, VG1 is still 1.42 V or more 20 ns after the
       pulse, and the release settles in 2.72 us at sf_hot with no rebound
       (run E). A 1 uH tee starved the rail after the pulse, as in P2.
     - release bench with its 0.9 A check and ``trigl_peak_v``;
       release_settle, release_ringing, release_latched, release_idle
   * - S2
     - Once XPS conducts on a ramp, VG2 and MID are one node with more
       capacitance toward VDD than toward VSS, so a ramp left MID near
       0.55 VDD (200 mV high on the schematic of a draft of commit 43e9f26,
       before the balance).
     - misses a budget
     - The VG2 lift takes the place of one of the four 2 pF upper bias
       units, so the tied node stays balanced. MID ends the 1 us ramp 31 to
       53 mV above VDD/2, as it did before the lifts, the largest device
       voltage on the ramps is 1.794 V, and after a release MID is 96 to
       144 mV high at four corners and 13 mV low at ff_hot (run E). The balance on MID splits MID
       low on every edge, so the esd and hbm benches show a MID drift well
       above the plan's 50 mV, with no row on it.
       With the 7 Mohm divider the four charges were compared at 8, 6 and
       4 pF a side, with ``signoff sim`` on copies of the schematic of
       commit 9e57f15. The drift while latched sets the
       size. At 4 pF a side MID drifts up to 509 mV and the HBM discharge is
       lost, and at 6 pF a side the HBM pad voltage at ss_hot rises to
       3.07 V, while the power-up imbalance (up to 74 mV) and the dump after
       a release (up to 286 mV) stay smaller at 4 pF a side. MID keeps 8 pF
       a side, as MIM stacks over the divider. In run F MID ends the 1 us
       ramp 25 to 46 mV above VDD/2, the largest device voltage on the ramps
       is 1.786 V, MID is 124 to 176 mV high after a release (14 mV low at
       ff_hot), and it drifts 138 to 173 mV on the HBM and 1 A edges.
     - powerup_device and powerup500_device rows, ``mid_offset_mv`` of the
       power-up benches, ``idle_mid_offset_mv`` of the release bench,
       ``mid_drift_mv`` of the esd and hbm benches
   * - S3
     - A hold sized at nominal R and C leaves more than 0.15 V on VG1 at
       sf_hot, where R and C are both high.
     - misses a budget
     - The 8 kohm hold is sized at sf_hot for the 500 ns ramp, 0.17 V on the
       extracted leaves (run E). The 300 ns ramp leaves VG1 above the
       0.15 V budget, and its row is met at 155 uA at ss_hot (run E).
     - powerup500 and powerup300 benches with ``vg1_peak_v`` printed
   * - S4
     - The 2 A figure was judged on a schematic trial that ran 0.30 V below
       the extracted leaves at ff_hot.
     - margin risk
     - esd_2a is judged on the extracted macro: 3.68 V at tt and 4.38 V at
       ff_hot (run E, 4.57 V at ff_hot in run 0e9cec7). The same deck on
       the macro's schematic of a draft of commit 43e9f26 gives 3.68, 4.16, 4.39, 3.45 and 4.00 V at tt,
       ss_hot, ff_hot, fs_cold and sf_hot, within 18 mV of the extraction,
       and on the circuit of run 0e9cec7 the two agree within 3 mV. The
       gap was not reproduced. The one difference found between the two
       netlists' clamps is their form: a multi-finger device of w=600 and
       nf=120 in the schematic against 5 um devices of m=480 in the
       extraction. In ngspice runs of the two devices alone on that draft,
       with the kit's ``ngbehavior=hsa``, which the sign-off's runs set, both
       carry 1.82 A at 3.9 V of gate and 1.1 V at ff and
       125 C, but without it ngspice bins the multi-finger device as 600 um
       wide and the two differ by 14%.
     - esd_2a row on the extracted macro; ``signoff sim
       signoff/digrail_macro.toml esd2a --schematic`` for the side by side
   * - S5
     - A divider for 0.5 uA is about 6,200 um2 of res_high_po, more than
       stacked MIM needs for every capacitor, so 0.5 uA and 14,000 um2 are
       one pair, and 0.2 uA or 12,000 um2 need another resistor.
     - margin risk
     - The divider is 7.02 Mohm of res_high_po in 128 pieces of 55 um, and
       every capacitor of the bias, 8 pF a side with the 2 pF VG2 lift, is a
       stack of cap_mim_m3_1 and cap_mim_m3_2 over it. The release timer's
       and the detector's capacitors are stacks over their own devices. The
       bias is 6,634 um2, the leaves sum to 12,779 um2, and the macro is
       13,907 um2 (run F, 1.09 times the leaves). Standby is 0.471 uA at tt,
       of which the divider draws 0.463 uA. At ff_hot it is 8.00 uA: the
       predriver 6.64 uA, almost all the off-current of the stage 2 pull-up
       XP2 through its cascode stack to VSS, the clamp pair 0.84 uA and the
       divider 0.52 uA. Two leakage paths of about 190 nA each meet at MID
       at ff_hot: XP2's off-current reaches it through XNBH, and XPS passes
       MID's charge through XPD to VG1 (an ngspice run on the schematic of
       commit 9e57f15 with the 7 Mohm divider, ff, 125 C and 3.47 V, with a
       meter on each MID terminal of a copy of the predriver). They nearly
       cancel, 8.9 nA leaves MID, and MID sits 14.9 mV low at ff_hot,
       against the 85 mV that 50 nA would give. The aims of 0.2 uA and
       12,000 um2 are stretch rows, missed, with their attempts listed as
       open items.
     - standby_low, mid_offset, area and area_aimed rows; the standby
       bench's breakdown by leaf; the layout script's capm and capm2 area
       of each net
   * - U1
     - A 1 A discharge with a 100 ps edge on a powered 3.3 V rail, the
       release bench's first pulse, extracted leaves of commit 732ebcb. A
       idles at VDD, so XP2 is off when the edge arrives, and XN2 holds VG1
       at VSS against its lift. The pad peaks at 7.1 to 7.4 V and XP2 holds
       4.41 V gate to VDD at tt and 4.98 V at sf_hot.
     - misses a budget
     - Open. The 4.0 V device budget is to cover the powered rail, with a
       short powered-rail bench of its own, in the circuit step for
       discharges on a powered rail and at 2 A.
     - listed as U1 in the open items
   * - U2
     - The whole unpowered 2 A pulse, edge included. The pad peaks at 6.46
       to 7.18 V within the edge and XP2 holds 4.88 V at fs_cold to 5.72 V
       at ff_hot from gate A to VDD (run R, extracted macro, record
       ``ratings.csv``). device_2a_upper and device_2a_lower look at the
       clamp pair from 25 ns only.
     - misses a budget
     - Open. The 4.0 V device budget is to cover the whole 2 A pulse in the
       same circuit step. The datasheet rates 2 A from 25 ns only.
     - listed as U2 in the open items; ``device_pulse_max_v`` of the 2 A
       bench
   * - U3
     - 2.2 A, the peak of a 3.3 kV HBM discharge. The pad from 25 ns is
       4.00 V at tt and 4.88 V at ff_hot (run R, extracted macro, record
       ``clamp_iv.csv``), since both gates sit at the rail.
     - margin risk
     - Open, for the same circuit step.
     - listed as U3 in the open items
   * - U4
     - The records and the model. The datasheet's edge table and plots,
       every record and the crossing record predated the gate lifts, the
       switch, the hold and TRIGL's divider, and the ramp, bounce and HBM
       records swept the model, which gives 12.6 uA of bounce current
       against the circuit's 339 uA.
     - blocks the release
     - ``make records`` reruns every record, the crossings and the plots on
       the extracted macro at every corner (the standby current, the model
       bench and the crossings on the extracted leaves), and no record is
       drawn from the model. Each record names its commit and a digest of
       what it reads. Run R took 7 min 22 s on 8 cores. The model's own part
       is open for the model's step.
     - run R; the freshness test of the committed records; the model's
       figures are listed with the model's step
   * - U5
     - The documents. A reading of the documents against the cells found
       comments and figures that disagreed with the parts beside them or
       named no run, among them the release bench's 1 uH tee beside a
       100 nH part, a 100 kohm hold in the datasheet, the detector's tau
       without TRIGL's divider, the clamp's 4.1 V budget, the route
       resistances, and C1 and P2 with their notes.
     - margin risk
     - Each comment now gives what its part gives: the tee's 100 nH and
       L/R of about 100 ns, the 8.5 kohm hold, a tau of 40 to 57 ns with
       XCT, the 4.0 V device ceiling, the lift's 1.53 pF and coupling ratio
       of 0.42, and XP2's 3.5 pF of lift on a powered rail. The routes are
       recounted with the kit's via resistances (VG1 3.6 ohm, VG2 2.8 ohm,
       VSS 2.4 ohm, VDD 21.7 mohm, VSSC 21.4 mohm). Each figure of the
       documents names its run or is gone, and C1, P2 and their notes give
       the bench's history to today's bias tee.
     - run R; the cells, layout scripts and documents as they stand
   * - T1
     - A pad at 2 A through the up diode and the clamp. The clamp alone is at
       4.38 V at ff_hot, and the junction adds about 1 V, so a pad cannot
       hold 4.5 V at 2 A.
     - misses a budget
     - Open. The pad network prints that figure with no row.
     - listed as T1 in the open items
   * - T2
     - The up diode from the kit's ESD diode model puts 1.11 ohm in series
       with each unit, so one unit drops about 2.1 V at 1 A against the
       1.5 V row.
     - misses a row
     - Open. The pad network sizes the count from the 1.11 ohm and computes
       the pad capacitance at that count first.
     - listed as T2 in the open items
   * - T3
     - A pad driven to 3.3 V with a 1 ns edge while the rail is unpowered
       and open lifts VDD through the up diode faster than the detector's
       tau, so the clamp fires and holds the driver's current.
     - margin risk
     - Open. A pad-fed power-up bench of the pad network prints it.
     - listed as T3 in the open items
   * - T4
     - Record freshness by a digest of whole folders misses the record
       script, the corner list and the tool versions, and a new leaf that no
       record reads would mark every record stale.
     - margin risk
     - Each record digests exactly what it reads: its decks with their
       included cells, the schematics and layout scripts of the cells that
       its configuration lists, the measure code, the record script, the
       configuration's corners, netlists and benches, and the versions of
       the kit, ngspice, Magic and signoff.
     - the freshness test, with cases that edit a file that a record reads,
       one that it does not, a new leaf, a corner and a tool version
   * - T5
     - A wider clamp for 2.2 A needs about 1.08 times today's width, about
       350 um2 once packed, against 93 um2 of headroom under the area row.
     - margin risk
     - Open. Width is weighed against what the other leaves give back in
       the circuit step for discharges at 2 A.
     - listed as T5 in the open items
