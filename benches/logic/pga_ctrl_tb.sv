// pga_ctrl_tb: self-checking bench of pga_ctrl, with its power-up test.
//
// The device under test is either rtl/pga_ctrl.sv or the gate netlist that mk/logic.mk's Yosys script maps
// from it (with the kit's Verilog cell models); the bench is the same for both (benches/logic.py runs it).
//
// Reference model: written from the function, not from the RTL's expression. The pins carry the signed
// (two's complement) trim word w, -32..31, and the range bit rng:
//   d     = w + 32, as an unsigned 6-bit number (offset binary: w = -32 -> 0, w = 0 -> 32, w = +31 -> 63)
//   db    = 63 - d, each bit the complement of d's
//   sel   = 1 and sel_b = 0 when rng = 0 (low range, 2 V/V); sel = 0 and sel_b = 1 when rng = 1 (5 V/V)
//
// The pins: each of the seven has a weak pull-down in the pga (cells/pga_pins.spice), so a pin that nobody
// drives reads 0. Here they are tri0 nets; the bench drives them through a continuous assignment whose value is
// z while a pin is released (open). A released pin falls to 0 at once here; in the circuit it takes under 200 ns
// with 100 fF of wiring (tests/test_ctrl_cells.py open-pin case), which this bench does not model.
//
// Part 1, power-up: from time 0 every pin is open. First sample at 1 ns: the pins must read 0 and the outputs
// must be known and mean word 0 in the low range. Then each pin in turn is driven to 1, driven to 0 and released,
// with a sample after each step (outputs must follow the word the pins then read; after the release the pin must
// read 0 again). 22 samples of the 4 outputs (88 checks) and 9 checks that open pins read 0 (trim and rng
// at the first sample, the pin just released after each release): 97 checks.
//
// Part 2, function: every word w = -32..31 in both ranges (128 states), pins driven, each of the 4 outputs
// checked against the model: 512 checks.
//
// Every check compares with !==, so an X or Z never passes. A check that fails is counted once: as unknown if
// the value it read holds an X or Z, as failed otherwise. Printed lines (benches/logic.py parses them, and
// requires each count line once and the end line after them, so a bench that dies early is no pass):
//   FAIL <part> <what>: got <value> expected <value>     (the first 20 failures only)
//   powerup checks <n> failed <n> unknown <n>
//   function checks <n> failed <n> unknown <n>
//   pga_ctrl_tb end
`timescale 1ns/1ps

module pga_ctrl_tb;

    tri0 [5:0] trim;          // pins with the pga_pins pull-downs: open reads 0
    tri0       rng;
    wire [5:0] d, db;
    wire       sel, sel_b;

    logic [5:0] trim_drv = 6'bzzzzzz;   // z: pin released (open)
    logic       rng_drv  = 1'bz;
    assign trim = trim_drv;
    assign rng  = rng_drv;

    pga_ctrl dut (.trim(trim), .rng(rng), .d(d), .db(db), .sel(sel), .sel_b(sel_b));

    integer checks, failed, unknown, shown;

    // model: expected outputs for a signed word w and range bit r
    function automatic logic [5:0] model_d(input integer w);
        integer u;
        u = w + 32;                      // 0..63 for w in -32..31
        return u[5:0];
    endfunction

    function automatic logic [5:0] model_db(input integer w);
        integer u;
        u = 63 - (w + 32);
        return u[5:0];
    endfunction

    // one check of a value (up to 6 bits) against the model's
    task automatic check(input string part, input string what, input logic [5:0] got, input logic [5:0] exp,
                         input integer width);
        logic [5:0] mask;
        mask = (6'b111111 >> (6 - width));
        checks = checks + 1;
        if ((got & mask) !== (exp & mask)) begin
            if (^(got & mask) === 1'bx) unknown = unknown + 1;
            else failed = failed + 1;
            if (shown < 20) begin
                if (width == 1) $display("FAIL %s %s: got %b expected %b", part, what, got[0], exp[0]);
                else $display("FAIL %s %s: got %b expected %b", part, what, got, exp);
                shown = shown + 1;
            end
        end
    endtask

    // the four outputs against the model for word w (signed) and range r
    task automatic check_outputs(input string part, input string state, input integer w, input integer r);
        check(part, {state, " d"},     d,     model_d(w),  6);
        check(part, {state, " db"},    db,    model_db(w), 6);
        check(part, {state, " sel"},   {5'b0, sel},   (r == 0) ? 6'd1 : 6'd0, 1);
        check(part, {state, " sel_b"}, {5'b0, sel_b}, (r == 0) ? 6'd0 : 6'd1, 1);
    endtask

    // the word the pins read, as the model's signed w (pins known: driven or pulled down)
    function automatic integer pin_word(input logic [5:0] t);
        return (t[5] ? -32 : 0) + t[4:0];
    endfunction

    initial begin : run
        integer p, w, r, lvl;
        string state;

        // ---- part 1: power-up, every pin open from time 0 ----
        checks = 0; failed = 0; unknown = 0; shown = 0;
        #1;
        check("powerup", "open pins trim", trim, 6'b000000, 6);
        check("powerup", "open pins rng", {5'b0, rng}, 6'b0, 1);
        check_outputs("powerup", "open pins", 0, 0);
        for (p = 0; p < 7; p = p + 1) begin
            for (lvl = 1; lvl >= 0; lvl = lvl - 1) begin
                if (p < 6) trim_drv[p] = lvl[0]; else rng_drv = lvl[0];
                #1;
                $sformat(state, "pin %0d driven %0d", p, lvl);
                check_outputs("powerup", state, (p < 6 && lvl == 1) ? pin_word(6'b1 << p) : 0,
                              (p == 6) ? lvl : 0);
            end
            if (p < 6) trim_drv[p] = 1'bz; else rng_drv = 1'bz;
            #1;
            $sformat(state, "pin %0d released", p);
            if (p < 6) check("powerup", {state, " trim"}, trim, 6'b000000, 6);
            else check("powerup", {state, " rng"}, {5'b0, rng}, 6'b0, 1);
            check_outputs("powerup", state, 0, 0);
        end
        $display("powerup checks %0d failed %0d unknown %0d", checks, failed, unknown);

        // ---- part 2: function, every word in both ranges, pins driven ----
        checks = 0; failed = 0; unknown = 0;
        for (r = 0; r < 2; r = r + 1) begin
            for (w = -32; w < 32; w = w + 1) begin
                trim_drv = w[5:0];
                rng_drv  = r[0];
                #1;
                $sformat(state, "w %0d rng %0d", w, r);
                check_outputs("function", state, w, r);
            end
        end
        $display("function checks %0d failed %0d unknown %0d", checks, failed, unknown);

        $display("pga_ctrl_tb end");
        $finish(0);
    end

endmodule
