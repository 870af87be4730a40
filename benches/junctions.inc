* Deep n-well junctions of the upper clamp device

* Extraction gives these junctions as 0.12 fF/um2 of area alone. Each capacitor adds the kit's
* zero-bias junction capacitance of the drawn well less that. They sit in the bench, not in a
* cell, because LVS refuses ideal elements. Every deck that instantiates the top cell as xdut
* includes this file once, after that instance.
CJPW xdut.x vdd 0.50p $ p-well in deep n-well, 1648 um2 and 176 um at 0.382 fF/um2 and 0.374 fF/um
CJNW vdd 0 0.07p $ deep n-well to substrate, 1834 um2 and 185 um at 0.077 fF/um2 and 0.817 fF/um
