Digrail latch diode
* Feedback network with the detector on its trigger node, gate swept
Xfeedback 0 trigl vg1 rel digrail_feedback
Xdetector vdd 0 trigl digrail_detector
Vsupply vdd 0 {vdd}
Vgate vg1 0 0

.control
set wr_singlescale
set wr_vecnames
dc vgate 0 3.3 10m
wrdata hold.txt v(vg1) v(trigl)
.endc
.end
