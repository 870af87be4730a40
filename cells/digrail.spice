* Digrail active ESD power clamp

.subckt digrail VDD VSS VSSC
Xbias VDD VSS MID VG2 digrail_bias
Xdetector VDD VSS TRIGL digrail_detector
Xpredriver VDD VSS MID TRIGL VG1 VG2 X A AL BL BH digrail_predriver
Xfeedback VSS TRIGL VG1 REL digrail_feedback
Xclamp VDD VSSC VSS X VG1 VG2 digrail_clamp
.ends digrail
