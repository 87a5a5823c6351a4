// ============================================================================
// pga_ctrl.sv  --  trim word and range pin decode
// ============================================================================
//
// Offset binary for the trim DAC: d = w + 32. The DAC steers (2w + 1) I_u
// between the folding nodes, so word 0 (and an open word) leaves one I_u of
// imbalance, which the trim takes up with the part's own offset.

module pga_ctrl (
    input  logic [5:0] trim,   // signed offset-trim word w
    input  logic       rng,    // 0: low range 2 V/V, 1: high range 5 V/V
    output logic [5:0] d,      // offset-binary word to the trim DAC
    output logic [5:0] db,     // complement of d
    output logic       sel,    // 1 closes the low-range switch (NMOS gate)
    output logic       sel_b   // complement of sel (PMOS gate)
);

    always_comb begin
        d     = trim ^ 6'b100000;
        db    = ~d;
        sel   = ~rng;
        sel_b = rng;
    end

endmodule
