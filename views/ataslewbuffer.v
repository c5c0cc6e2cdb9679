// Blackbox of the ataslewbuffer analog buffer, with its supply pins, for netlists that place it.
(* blackbox *)
module ataslewbuffer (
    inout  wire vdd,
    inout  wire vss,
    input  wire inp,
    input  wire inn,
    output wire out,
    input  wire ibias,
    input  wire pd,
    input  wire en
);
endmodule
