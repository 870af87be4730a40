// Digrail blackbox

// Analog macro, for chip-level netlists only
(* blackbox *)
module digrail (
    inout wire VDD,
    inout wire VSS,
    inout wire VSSC
);
endmodule
