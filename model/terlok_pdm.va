// ============================================================================
// terlok_pdm.va   charge-sampling detector and loop-filter switch
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

`define STEP(x, w) (0.5 * (1.0 + tanh((x) / (w))))

// C_P is discharged by ipd from the DIV rising edge to the REF rising edge.
// Three memories, each a node driven to 0 or 1 in about a picosecond, hold
// the cycle's state: DIV seen (cleared by S_R), REF seen (cleared by S_P) and
// S_P seen (cleared by S_R). A REF edge that comes before DIV therefore keeps
// the window shut, so VP stays at V_RST for a late divider.
module terlok_pdm(ref, div, s_p, s_r, vp, v_rst);
    input ref, div, s_p, s_r, v_rst;
    inout vp;
    electrical ref, div, s_p, s_r, vp, v_rst;
    electrical delayed, seen_div, seen_ref, seen_sp;

    parameter real vdd   = 0.7;
    parameter real ipd   = 0.6e-3 from [0:inf);
    parameter real rpre  = 30 from (0:inf);
    parameter real tmem  = 1e-12 from (0:inf);
    parameter real tedge = 20e-12 from (0:inf);

    real r, d, sp, sr, pulse, window;

    analog begin
        r  = `STEP(V(ref) - 0.5 * vdd, 0.02 * vdd);
        d  = `STEP(V(div) - 0.5 * vdd, 0.02 * vdd);
        sp = `STEP(V(s_p) - 0.5 * vdd, 0.02 * vdd);
        sr = `STEP(V(s_r) - 0.5 * vdd, 0.02 * vdd);

        // REF edge pulse from a delayed copy, about 14 ps wide
        I(delayed) <+ ddt(tedge * V(delayed)) + V(delayed) - r;
        pulse = r * (1.0 - `STEP(V(delayed) - 0.5, 0.02));

        // Memories; the clearing signal wins
        I(seen_div) <+ ddt(tmem * V(seen_div)) - d * (1.0 - sr) * (1.0 - V(seen_div)) + sr * V(seen_div);
        I(seen_ref) <+ ddt(tmem * V(seen_ref)) - pulse * (1.0 - sp) * (1.0 - V(seen_ref)) + sp * V(seen_ref);
        I(seen_sp)  <+ ddt(tmem * V(seen_sp))  - sp * (1.0 - sr) * (1.0 - V(seen_sp))  + sr * V(seen_sp);

        window = max(V(seen_div), 0.0) * min(max(1.0 - V(seen_ref), 0.0), 1.0) * min(max(1.0 - V(seen_sp), 0.0), 1.0);
        I(vp) <+ ipd * window + sr * V(vp, v_rst) / rpre;
    end
endmodule

// Switch whose conductance follows its gate smoothly
module terlok_switch(a, b, gate);
    inout a, b;
    input gate;
    electrical a, b, gate;

    parameter real vdd  = 0.7;
    parameter real ron  = 1e3 from (0:inf);
    parameter real roff = 1e12 from (0:inf);

    analog begin
        I(a, b) <+ V(a, b) * (1.0 / roff + (1.0 / ron - 1.0 / roff) * `STEP(V(gate) - 0.5 * vdd, 0.02 * vdd));
    end
endmodule
