Digrail standby current
.include cells/digrail.spice
.param vrail={vdd}
.include benches/idle.inc

* Device under test on the clamp bus
Xdut vdd 0 vssc digrail
.include benches/junctions.inc
Vrail pad rail 0
Rbus rail vdd 0.2
Vmeter vssc 0 0

* Corner supply through 1 ohm
Vsupply supply 0 {vdd}
Rsupply supply pad 1

* Leakage by leaf
* The five leaves are wired here as in the top cell, with a meter in each
* leaf's VDD branch and in the predriver's MID and X branches, because an
* extracted leaf has no device currents to read. The measure script checks
* that the meters add up to the current of the device under test.
Vprobe probe_vdd 0 {vdd}
Vbias_vdd probe_vdd probe_bias_vdd 0
Vdetector_vdd probe_vdd probe_detector_vdd 0
Vpredriver_vdd probe_vdd probe_predriver_vdd 0
Vclamp_vdd probe_vdd probe_clamp_vdd 0
Vclamp_vssc probe_vssc 0 0
Vpredriver_mid probe_mid probe_predriver_mid 0
Vpredriver_x probe_x probe_clamp_x 0
Xprobe_bias probe_bias_vdd 0 probe_mid probe_vg2 digrail_bias
Xprobe_detector probe_detector_vdd 0 probe_trigl digrail_detector
Xprobe_predriver probe_predriver_vdd 0 probe_predriver_mid probe_trigl probe_vg1 probe_vg2 probe_x probe_a probe_al probe_bl probe_bh digrail_predriver
Xprobe_feedback 0 probe_trigl probe_vg1 probe_rel digrail_feedback
Xprobe_clamp probe_clamp_vdd probe_vssc 0 probe_clamp_x probe_vg1 probe_vg2 digrail_clamp

* Idle state of the probe
.nodeset v(probe_vg1)=0 v(probe_trigl)=0 v(probe_rel)=0 v(probe_bl)=0
.nodeset v(probe_a)='vrail' v(probe_mid)='vrail/2' v(probe_x)='vrail/2' v(probe_vg2)='vrail/2'
.nodeset v(probe_al)='vrail/2' v(probe_bh)='vrail/2'

.control
set filetype=ascii
op
write standby.raw all
.endc
.end
