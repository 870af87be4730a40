Digrail release timer
* Feedback network with the detector on its trigger node
Xfeedback 0 trigl vg1 rel digrail_feedback
Xdetector vdd 0 trigl digrail_detector
Vsupply vdd 0 {vdd}

* Gate step through 1 ohm, standing for stage 2 with the latch set
Vgate drive 0 pwl(0 0 100n 0 101n {vdd})
Rgate drive vg1 1

.control
set wr_singlescale
set wr_vecnames
tran 5n 8u
wrdata release.txt v(vg1) v(rel)
.endc
.end
