// Deliberate test bug: a copy of rtl/pga_ctrl.sv with the slip of tests/faults/logic_lsb_flip.patch
// applied (the offset-binary mask 6'b000001 in place of 6'b100000: the least significant bit flipped
// instead of the sign bit), for the end-to-end case of tests/test_logic_bench.py. Not the design.
//
// pga_ctrl: pin decode of the pga's offset-trim word and gain range.
//
// trim is the signed (two's complement) offset-trim word w, -32..31. The trim
// DAC takes it in offset binary, d = w + 32: flipping the sign bit gives it
// (w = -32 -> 6'b000000, w = 0 -> 6'b100000, w = +31 -> 6'b111111), and db is
// its complement for the DAC's differential switch pairs.
//
// rng = 0 selects the low range (2 V/V): sel = 1 closes the low-range switch
// (transmission gate across the R_L midpoint), sel_b = 0 is its PMOS gate.
// rng = 1 selects the high range (5 V/V): sel = 0, sel_b = 1, switch open.
//
// Open pins: every pin has a weak pull-down (cells/pga_pins.spice), so an open
// pin reads 0. An open word reads w = 0 (d = 6'b100000, no trim current
// imbalance) and an open rng gives the low range (sel = 1, sel_b = 0). The
// logic needs no other handling of open pins.
//
// Purely combinational: no clock, no state, no reset.

module pga_ctrl (
    input  logic [5:0] trim,   // signed offset-trim word w
    input  logic       rng,    // 0: low range 2 V/V, 1: high range 5 V/V
    output logic [5:0] d,      // offset-binary word to the trim DAC
    output logic [5:0] db,     // complement of d
    output logic       sel,    // 1 closes the low-range switch (NMOS gate)
    output logic       sel_b   // complement of sel (PMOS gate)
);

    always_comb begin
        d     = trim ^ 6'b000001;
        db    = ~d;
        sel   = ~rng;
        sel_b = rng;
    end

endmodule
