Design failures
===============

Each note gives what failed, its cause and the fix. Runs were made with
``signoff sim`` on the schematic netlists unless a note names the layout or
the model. Each note names the commit whose circuit its runs used. A draft of
a commit is the work that became that commit, before the fix went in.

Kit junction diodes gave a false operating point
------------------------------------------------
In a draft of the first cut, commit 4539dc8, the standby operating point put
MID at 3.77 V, above the 3.3 V rail, with the supply absorbing 1 mA. The kit's
parasitic deep n-well diodes (``diode_pw2dn`` and ``diode_ps2dn``) were
instantiated with areas in square micrometres, and under the kit's ``scale``
option ngspice warned that their IKR was too small and solved a point that is
not physical. The first cut drew the two junctions as estimated linear
capacitors in the clamp cell. Extraction gives only their area capacitance, so
the capacitors now hold the rest of the kit's junction capacitance
(commit 40a37a5), and every bench adds them from one include (commit 251ef00),
because LVS refuses ideal elements.

Trapezoidal integration made a false clamp current
--------------------------------------------------
In a draft of commit 4539dc8, after a release the clamp meter read 10 to
29 uA, decaying over microseconds, while the lower clamp device's own drain
current was 4 nA. The trapezoidal method rings on the large junction and gate
charges when the step grows to microseconds. Every bench now runs with
``method=gear``, which gives the 4 nA that the device carries.

Trip point above 1.0 V
----------------------
In a draft of commit 4539dc8, with 1 um input and cascode devices in stage 1,
the trip point on TRIGL was 0.95 to 1.06 V over the five corners, at the top
of the 0.6 to 1.0 V window and close to the kick of a powered pulse. Both
devices are 3 um wide in commit 4539dc8, which put the trip point between 0.75
and 0.85 V at every corner.

Release pulse too small to set the latch
----------------------------------------
In a draft of commit 4539dc8, a 40 V source through 50 ohm lifted the pad on
its 1 ohm supply by only 0.8 V. TRIGL reached 0.78 V, below the trip point,
and the clamp never fired. The first cut pulsed 75 V, which lifts the
unclamped pad by about 1.4 V (by hand), and the bench fails unless the latch
is still set after the pulse. TRIGL's divider later halved that kick, so since
commit 968664d the bench feeds its supply through a bias tee and pulses 56 V
through 50 ohm, as the note on the bias tee below describes.

Rail current included the pulse source
--------------------------------------
On the release bench of a draft of commit 4539dc8, the 50 ohm source rested at
0 V and loaded the powered pad between pulses, and the supply current included
that load. Every bench now measures the rail current with a 0 V meter between
the pad and the clamp bus. Since commit 43fc17c the generator also rests at
the rail, so it draws no current from the pad between pulses.

Release timer charged from BL
-----------------------------
With REL charged from BL, as first planned, REL stopped at 0.43 V at fs_cold
while the latched clamp held the rail near 2.1 V, and the clamp carried 1.1 A
for the whole 10 us between pulses. That run used the plan's circuit and
bench, a draft of commit 4539dc8. REL now charges from VG1, and in run f23f241
the clamp released 1.3 us after the pulse at fs_cold.

Release glitch taken for the second pulse
-----------------------------------------
In a crossing run on a draft of commit 43fc17c, three of 20 mismatch samples
at ss and -40 C reported that the rail current never settled. The clamp
current had crossed 0.5 A again for 2 ns as the latch let go, and the release
figures took that crossing for the start of the second pulse, so the settling
window closed before the clamp had released. The second pulse is now the first
crossing at least half a period after the first, and the synthetic case
``release_blip`` covers it.

Extracted clamp too slow to simulate
------------------------------------
Magic extracts every 5 um finger of the clamp as its own device, so the
extracted clamp had 960 transistors. On a draft of commit 40a37a5, one
``signoff sim`` of the esd bench at tt took 101 s on it against 2 s on the
schematic, which put the whole sign-off run far past its time budget. All
fingers of each device share their four nets and their sizes, so
``make layout`` now writes the clamp's netlist with Magic's merge of parallel
devices (two devices of M=480) and the same capacitors, and both
configurations simulate that netlist. At commit 40a37a5 the esd bench at tt
gave 2.676 V on both netlists, and took 10 s on the merged one.

Upper clamp body floating in a hierarchical extraction
------------------------------------------------------
The first merged extraction, in a draft of commit 40a37a5, read the clamp as
drawn, with each finger row a generator cell of its own. The isolated p-well
of the upper device then came out as four floating nets, one per row, in place
of X. The cell is now flattened before it is extracted, as it is for sign-off,
and the port list is checked against the schematic's.

Model let go in the tail of a discharge
---------------------------------------
The first model, as of commit c35be7a, held its trigger node a fixed 1.0 V
below the gate and tripped stage 1 at one point fitted at the corner's supply.
On the HBM-shaped discharge at tt, run on that model with the tt parameters,
the rail fell as the discharge decayed, the trigger node fell under the trip
point, and the model turned the clamp off well before the extracted circuit
did.

Fitting the trip point at three rails and the latch diode from a sweep of the
gate (commit dfe5166) fixed tt, but the model still let go at ff_hot and
fs_cold, where the pad rose well above the extracted leaves' 2.45 and 2.49 V
from 25 ns on (``signoff sim`` of the hbm bench at commit 6efb839). In the
circuit, the stage 2 cascodes have their gates at MID, so on a low rail stage
2 can no longer pull VG1 down. VG1 then decays through the hold resistor,
100 kohm in that circuit and 8 kohm since commit f25cf87, and the clamp keeps
conducting. The model bench now fits the rise and fall times of the clamp gate
at three rails, the model weakens stage 2 as the rail falls and leaves the
gate to the hold resistor, and the clamp follows its I-V while its gate is
above turn-on. The HBM record of commit 6efb839 gives the result.

Model parameter out of range at ff_hot
--------------------------------------
In a draft of commit 8eeea5b, the first fit of the stage 2 thresholds gave
``v_rise`` of -0.40 V at ff_hot, the figure that the model record of that
commit keeps, since the pull-up hardly weakens on a low rail there. The model
declared its thresholds positive, so ngspice refused the card and the model
bench failed at that corner, as it should. The thresholds are fit figures
rather than device thresholds, so the model now accepts any value for them.

Resistors lost their high-resistance marker in the macro
--------------------------------------------------------
The first LVS of the wired macro (``signoff run signoff/digrail_macro.toml
--only drc,lvs``), on a draft of commit df35b73, found every poly resistor as
``res_generic_po``, while each leaf still matched on its own. The macro's GDS
had no layer 86/20, the high-resistance poly marker. Magic writes that marker
for a resistor cell only the first time it writes the cell in a session, and
the leaves had been written before the macro. The macro is now drawn in a
Magic session of its own, which reads the five leaves' GDS read-only and so
keeps them exactly.

Spacing of the first macro wiring
---------------------------------
The same run found three spacing errors in the top-level wiring. The
predriver's and the clamp's deep n-wells were 6.25 um apart against 6.3 um,
the VG1 riser stood 0.3 um from the feedback's wide capacitor plate against
0.4 um, and the VDD strap and the bias feed stood 0.35 and 0.28 um from the
bias's MID metal4 against 0.4 and 0.3 um. In commit df35b73 the channel
between the core and the clamp became 4.8 um wide, the riser moved right, and
the strap and the feed kept 0.45 um from the bias. The repacked macro of
commit b221c5a moved the strap further, as the note on the VDD strap below
describes.

Probed nets missing from the macro's netlist
--------------------------------------------
The first bounce run on the macro's own netlist (``signoff sim
signoff/digrail_macro.toml bounce``), on a draft of commit d59041a, stopped
with a ``.nodeset`` syntax error and warned that xdut.rel, xdut.a, xdut.al and
xdut.bl did not exist. Magic's flat extraction names a net that only a leaf
labels after the instance (``Xpredriver.A``), while the benches probe the top
cell's names and sign-off turns ``xdut.xpredriver.bh`` into
``xdut.xpredriver_bh``. In commit d59041a the macro labelled A, AL, BL and REL
on top-cell squares over the leaves' wires, the predriver labelled its inner
track BH, and the extraction wrote a leaf's net as ``Xpredriver_BH``. BH has
been a predriver pin since commit d79883c, and the macro labels it on a
top-cell square as well since commit df30223.

Divider capacitor between the kit's bins
----------------------------------------
In a draft of commit f25cf87, the first TRIGL divider was a PMOS of 40 um2 in
eight fingers of 0.625 um by 3 um. That finger width lies between the kit's
bins, and a plain ngspice run of the device stopped on the model's parameter
check (a negative saturation velocity). In the esd bench the divider took
almost none of the edge, and TRIGL still reached 0.84 of the pad's 4.35 V peak
at tt. Commit f25cf87 drew the divider as 120 um2 in twelve fingers of 5 um by
2 um, a width and length that the kit bins, and since commit 1cc6e14 the same
area is four fingers of 15 um by 2 um.

Gate lifts too small for the device ceiling
-------------------------------------------
In a draft of commit f25cf87, lifts of 0.8 pF on VG1 and 1.0 pF on VG2 left
the pad's peak at 5.4 to 5.7 V on the unpowered 1 A edge, and the largest
device voltage at 4.18 V at ff_hot, on the stage 1 load XP1 while A falls.
Commit f25cf87 made the lifts 729 um2 of capm2 on VG1 and 2 pF on VG2, which
gave a peak of 4.36 to 4.62 V and 3.58 V at the worst corner on its schematic.

Hold resistor too strong for the tail of an HBM discharge
---------------------------------------------------------
In a draft of commit f25cf87, with a 4 kohm hold on VG1, chosen for the 300 ns
ramp, the HBM-shaped discharge at fs_cold let go in its tail. As the rail fell
below about 1.8 V stage 2 could no longer hold VG1 against the resistor, the
clamp opened with current still flowing, and the pad rose to 7.47 V. The hold
is 8 kohm in commit f25cf87, which on its schematic kept the latch through the
tail (2.10 V from 25 ns at fs_cold) and left VG1 at 0.16 V on a 500 ns ramp at
sf_hot.

Bias tee of 1 uH starved the powered rail
-----------------------------------------
In a draft of commit 968664d, the power-on TLP form of the release bench had a
1 uH tee. On the schematic it let the latched clamp pull the pad down to
0.46 V within 1 ns of the pulse's end, so VG1 was 0.99 V 20 ns later and
release_latched failed at tt. When the clamp let go at about 3.3 us, the tee's
0.87 A drove the pad to 6.1 V. Since commit 968664d the tee is 100 nH with
100 ohm across it, fed through the 1 ohm supply, and the generator pulses 56 V
through 50 ohm. The tee's L/R with the supply is then about 100 ns by hand,
and on the schematic the pad recovered to 2 V within 20 ns, VG1 stayed at
1.4 V or more 20 ns after the pulse, and the pad peaked at 4.7 V when the
clamp let go.

Bounce step of 1.2 V above 1 mA on the extracted macro
-------------------------------------------------------
On the extracted macro the 1.2 V step drew 1.02 mA at tt and 1.19 mA at
sf_hot, against 0.51 and 0.73 mA on the schematic. At tt the peak comes 30 ps
into an edge, and the falling edge, where VG1 goes below 0 V, draws 1.02 mA at
tt and 1.09 mA at sf_hot, so the clamp is not conducting. It is the VG1 lift's
displacement current, which returns to VSSC through the lower device's gate
capacitance. Half the lift met 1 mA (0.97 mA at sf_hot) but raised the 1 A pad
peak from 4.64 to 5.54 V, and a 6 kohm hold gave 1.18 mA. No fix was taken.
The lift stays whole and bounce_1v2, a stretch row, stays listed as missed.
These trials used ``signoff sim`` on the extracted macro of commit a2f383a,
with the lift plates or the hold length edited in copies of the schematic and
the extraction.

Half-size MID capacitors lost the HBM discharge
-----------------------------------------------
With the 7 Mohm divider, MID's capacitors were tried at 4 pF a side (lower
4 pF, upper 2 pF beside the 2 pF VG2 lift) and at 6 pF a side on the
schematic. At 4 pF a side MID drifted 336 to 509 mV while the latch held, the
cascodes lost their gate drive in the tail of the HBM-shaped discharge, and
the pad rose to 8.7 V at tt and 12.0 V at fs_cold. At 6 pF a side the drift
was 185 to 218 mV and the HBM pad voltage at ss_hot rose from 2.44 to
3.07 V. MID's capacitors stay at 8 pF a side, drawn as MIM stacks over the
divider. The trials used ``signoff sim`` on copies of the schematic of commit
9e57f15 with only the bias changed.

Release ringing counted a swing through the band
------------------------------------------------
In ``signoff run`` of the models configuration at commit 2eed85e, on the
extracted leaves, release_ringing counted one rebound at tt and at sf_hot.
When the latch lets go, the bias tee lifts the pad to 4.7 V, and as the pad
falls back the rail current swings from 5 mA to -2.1 mA while the rail
capacitance discharges. One time step of that swing landed 8.3 uA from
standby, so the count took it as the first settling and the undershoot as a
rebound. The same undershoot is in every earlier run, where no time step
happened to land inside the band. The count now takes first settling as the
first stay of 10 ns or more inside the band, and a synthetic case of a swing
with one step inside the band checks it. The settling time, taken from the
last exit, is unchanged.

Detector n-well too close to the predriver's deep n-well
--------------------------------------------------------
The first packing of the macro, a draft before commit b221c5a, put the
detector's n-well, which holds TRIGL's divider, 2.2 um from the corner of the
predriver's deep n-well, against the 4.5 um of nwell.7 in Magic's DRC of the
macro configuration. The detector now sits 3.4 um above the row, and the
feedback 0.7 um above it, so that the feedback's REL landing also keeps the
1.2 um of cap2m.2b_a from the detector's TRIGL plate.

VDD strap too close to the bias's MID plate
-------------------------------------------
In the same draft, the VDD strap in the row gap kept 0.45 um from the bias's
MID sheet.
That sheet is the bottom plate of the upper MIM layer, and KLayout's deck
holds other metal4 1.2 um from such a plate (cap2m.2b_a). The strap now
starts 1.3 um above the bias, and to keep its resistance it widens to 6.2 um
over the predriver, which has no metal4 of its own.

Two joins of the first macro drew no connection
-----------------------------------------------
In the same draft, LVS of the macro found the bias's MID apart from the
predriver's, and the detector's VDD plates apart from VDD. MID's drop from
metal4 to metal3 in the row gap was painted as a 0.2 um square of via3, the
size of one cut, and Magic places cuts inside a contact area with their
borders, so none was drawn. The contact area is now 0.4 um square. The
metal5 bridge from the detector's plates down to the bias's ended 0.02 um
above the bias's metal5, which also broke met5.2. It now overlaps it by
1 um.

REL notch in the feedback's VSS sheet
-------------------------------------
The first drawing of the stacked feedback, a draft of commit 23878e6, cut a
narrow notch in its metal3 VSS sheet around the REL landing, which broke the
0.4 um spacing of wide metal3 (met3.3d) in DRC of the layout configuration.
The notch is now 1.4 um wide.

Release timer and divider capacitor figures did not follow the model
--------------------------------------------------------------------
While the feedback was redrawn for commit 23878e6, the kit's models at tt, as
``signoff sim`` loads them, gave 797 kohm for XRR, whose comment said
740 kohm, and 3.88 pF for the two 31 um units called 4 pF. The timer's tau was
3.09 us, not 3.0 us. The stack now gives 3.90 pF and XRR is 795.6 um, which
holds the same tau, and the comments give the model's values. In the detector,
XCT's drain and source perimeters did not follow the kit's formulas for its
fingers. They are now computed by them for four fingers of 15 um.
