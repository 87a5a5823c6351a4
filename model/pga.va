// pga: behavioural model of the differential programmable-gain amplifier (IHP SG13G2, sg13_lv).
//
// Pin for pin with cells/pga_top.spice (vdd vss inp inn outp outn iref rng trim0..trim5), so that it drops
// into the same place in a user's deck. Continuous-time only (OpenVAF: no cross, timer, transition, idtmod or
// absdelay): the logic pins act through smooth thresholds, and every state is an ideal integrator.
//
// Signal path, in each range r (lo: rng low, 2 V/V; hi: rng high, 5 V/V):
//   x        = V(inp, inn) + vos + w * (I_ref / n_iref) / gm_trim        input, offset and trim shift
//   H_r(s)   = 1 / (1 + s / (w0_r * q_r) + s^2 / w0_r^2)                 the followers and the quad's gates:
//   z_r      = H_r(s) x                                                  two poles (a pair, or two real ones)
//   y_r      = z_r - c3_r * z_r^3   (held at its peak past |z| = 1/sqrt(3 c3_r))    the quad's cubic
//   i_d      = gm_r * y_r                                                 pushed into outp, pulled from outn
//   each output: ro_r to its common mode, co_r to vss (the IP's own output node; the user's load adds to it)
//   V(outp) + V(outn) = 2 * (vocm + acm * (V_icm - vicm0))                the CMFB's reference follows 2 x V_icm
// So V(outp, outn) = 2 Z_s i_d, with Z_s = ro_r || co_r || the load on each output: the two poles of H_r and
// the output pole, which the user's load completes.
// The supply draws idd; iref is the trim DAC's reference input (ri_ref to vss): with iref open, I_ref = 0 and
// the trim word does nothing, as in the transistors.
//
// Parameters: benches/model.py takes them at each corner from runs of the transistor blocks (gains and poles
// from .ac, the cubic from a swept differential input at DC, offset and trim step from operating points) and
// writes them into a .model card; the defaults below are round values of the same order (tt) and mean nothing
// on their own.
// Not modelled: noise, supply rejection, start-up, the even-order terms, common-mode gain beyond the CMFB's
// reference, input capacitance (the bench's 50-ohm sources see none), the slow pole-zero doublet of the
// followers' loops (a dip of about 2 % near 50 MHz; it is left in the error figure).

`include "disciplines.vams"
`include "constants.vams"

module pga_va(vdd, vss, inp, inn, outp, outn, iref, rng, trim0, trim1, trim2, trim3, trim4, trim5);
    inout vdd, vss, inp, inn, outp, outn, iref, rng, trim0, trim1, trim2, trim3, trim4, trim5;
    electrical vdd, vss, inp, inn, outp, outn, iref, rng, trim0, trim1, trim2, trim3, trim4, trim5;
    electrical zl1, zl2, zh1, zh2;            // the two poles' states, low and high range (volts)

    // signal path, per range
    parameter real gm_lo = 1.66e-3 from (0:inf);     // differential transconductance into the output node (S)
    parameter real gm_hi = 1.66e-3 from (0:inf);
    parameter real f0_lo = 600e6 from (0:inf);       // natural frequency of the two poles (Hz)
    parameter real f0_hi = 650e6 from (0:inf);
    parameter real q_lo = 1.0 from (0:inf);          // their quality factor (below 0.5: two real poles)
    parameter real q_hi = 0.7 from (0:inf);
    parameter real c3_lo = 1.2 ;                     // cubic coefficient, y = z - c3 z^3 (1/V^2; below 0: expanding)
    parameter real c3_hi = 2.8 ;
    parameter real ro_lo = 660 from (0:inf);         // output resistance of each output to its common mode (ohm)
    parameter real ro_hi = 1590 from (0:inf);
    parameter real co_lo = 190e-15 from [0:inf);     // the IP's own capacitance on each output (F)
    parameter real co_hi = 228e-15 from [0:inf);
    // offset and trim
    parameter real vos = 0 ;                         // input-referred offset at word 0 (V): V(outp, outn) = A vos at 0 in
    parameter real gm_trim = 2.0e-3 from (0:inf);    // transconductance that the DAC's current is referred by (S)
    parameter real n_iref = 84 from (0:inf);         // I_unit = I_ref / n_iref (cells/pga_trimdac.spice)
    parameter real ri_ref = 5e3 from (0:inf);        // iref's input resistance to vss (ohm)
    // common mode, supply, logic pins
    parameter real vocm = 0.60 ;                     // output common mode at the input common mode vicm0 (V)
    parameter real vicm0 = 0.30 ;
    parameter real acm = 2.0 ;                       // output common mode per input common mode
    parameter real idd = 6.0e-3 from [0:inf);        // supply current, idle (A)
    parameter real vlw = 0.02 from (0:inf);          // width of the logic pins' threshold (V); threshold vdd/2

    real s, w, iref_a, x, ylo, yhi, id, g, c, vcm_out;
    real w0lo, w0hi;

    // a logic pin read against half the supply, smoothly (0 .. 1)
    analog function real logic_in;
        input v, vh, vw;
        real v, vh, vw;
        logic_in = 0.5 * (1 + tanh((v - 0.5 * vh) / vw));
    endfunction

    // the cubic, held at its peak beyond the point where its slope is 0 (a compressing cubic only)
    analog function real cubic;
        input z, k3;
        real z, k3, zm;
        begin
            if (k3 <= 0) cubic = z;
            else begin
                zm = 1 / sqrt(3 * k3);
                if (z > zm) cubic = 2 * zm / 3;
                else if (z < -zm) cubic = -2 * zm / 3;
                else cubic = z - k3 * z * z * z;
            end
        end
    endfunction

    analog begin
        w0lo = 2 * `M_PI * f0_lo;
        w0hi = 2 * `M_PI * f0_hi;

        // range and signed trim word from the pins
        s = logic_in(V(rng, vss), V(vdd, vss), vlw);
        w = logic_in(V(trim0, vss), V(vdd, vss), vlw) + 2 * logic_in(V(trim1, vss), V(vdd, vss), vlw)
          + 4 * logic_in(V(trim2, vss), V(vdd, vss), vlw) + 8 * logic_in(V(trim3, vss), V(vdd, vss), vlw)
          + 16 * logic_in(V(trim4, vss), V(vdd, vss), vlw) - 32 * logic_in(V(trim5, vss), V(vdd, vss), vlw);

        // iref: the DAC's reference input; the trim shift is w unit currents over gm_trim
        I(iref, vss) <+ V(iref, vss) / ri_ref;
        iref_a = V(iref, vss) / ri_ref;
        x = V(inp, inn) + vos + w * (iref_a / n_iref) / gm_trim;

        // two poles per range: dz1/dt = w0 z2, dz2/dt = w0 (x - z1 - z2/q), states in volts
        I(zl1) <+ ddt(V(zl1)) / w0lo - V(zl2);
        I(zl2) <+ ddt(V(zl2)) / w0lo - (x - V(zl1) - V(zl2) / q_lo);
        I(zh1) <+ ddt(V(zh1)) / w0hi - V(zh2);
        I(zh2) <+ ddt(V(zh2)) / w0hi - (x - V(zh1) - V(zh2) / q_hi);

        // the quad's cubic and transconductance, the range blended by the rng pin
        ylo = cubic(V(zl1), c3_lo);
        yhi = cubic(V(zh1), c3_hi);
        id = (1 - s) * gm_lo * ylo + s * gm_hi * yhi;
        g = (1 - s) / ro_lo + s / ro_hi;
        c = (1 - s) * co_lo + s * co_hi;

        // output nodes: the current pushed into outp and pulled from outn, each output's resistance to the
        // common mode that the CMFB sets, and its own capacitance
        vcm_out = vocm + acm * (0.5 * (V(inp, vss) + V(inn, vss)) - vicm0);
        I(outp, vss) <+ -id + g * (V(outp, vss) - vcm_out) + c * ddt(V(outp, vss));
        I(outn, vss) <+ id + g * (V(outn, vss) - vcm_out) + c * ddt(V(outn, vss));

        // supply current
        I(vdd, vss) <+ idd * tanh(V(vdd, vss) / 0.1);
    end
endmodule
