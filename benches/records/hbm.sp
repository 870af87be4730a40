Digrail model unpowered HBM-shaped discharge
* The run folder holds the model card and a .spiceinit that loads the compiled model.
.include digrail_model.inc
.options method=gear

* Model on the clamp bus
Ndut vdd 0 vssc digrail_model
Vrail pad rail 0
Rbus rail vdd 0.2
Vmeter vssc 0 0

* Source voltage follows the current waveform, 1 A peak into a 4.5 V pad
Bsource source 0 V = 54.5 * min(max(time - 10n, 0) / 10n, 1) * exp(-max(time - 20n, 0) / 150n)
Rsource source pad 50

.control
set wr_singlescale
set wr_vecnames
tran 50p 1u
wrdata hbm.txt v(pad) v(vdd) v(source) i(vmeter) v(ndut#trigger) v(ndut#gate) v(ndut#timing)
.endc
.end
