* Digrail active ESD power clamp

.subckt digrail VDD VSS VSSC
Xbias VDD VSS MID digrail_bias
Xdetector VDD VSS TRIGL digrail_detector
Xpredriver VDD VSS MID TRIGL VG1 VG2 X A AL BL digrail_predriver
Xfeedback VSS TRIGL VG1 REL digrail_feedback
Xclamp VDD VSSC VSS X VG1 VG2 digrail_clamp

* Deep n-well junctions of the upper clamp device
* Extraction gives these junctions as 0.12 fF/um2 of area alone. Each capacitor adds the kit's
* zero-bias junction capacitance of the drawn well less that, so LVS of the clamp never sees them.
CJPW X VDD 0.50p $ p-well in deep n-well, 1648 um2 and 176 um at 0.382 fF/um2 and 0.374 fF/um
CJNW VDD VSS 0.07p $ deep n-well to substrate, 1834 um2 and 185 um at 0.077 fF/um2 and 0.817 fF/um
.ends digrail
