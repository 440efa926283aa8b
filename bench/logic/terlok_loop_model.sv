// ============================================================================
// terlok_loop_model.sv   behavioural loop around the controller
// ============================================================================
// Times are in ps. Every edge is an event computed from the oscillator
// phase, so the model runs REF cycle by REF cycle without a fixed step.

`timescale 1ps / 1fs

module terlok_loop_model (
    output logic       clk_ref,
    output logic       div_clk,
    output logic       lock_window,
    input  logic [3:0] band,
    input  logic [2:0] nsel,
    input  logic       hold,
    input  logic       loop_en,
    input  logic       bias_en,
    input  logic       div_rst
);

    // LKW closes a fixed number of VCO cycles after DIV, so its width scales
    // with 1/N from this width at N = 24 (swctl bench)
    localparam real LKW_WIDTH_N24_PS = 1122.0;

    // ------------------------------------------------------------------------
    // Settings, written by the testbench
    // ------------------------------------------------------------------------

    real    ref_period       = 4000.0;       // ps
    real    band_base        = 4.2e-3;       // band 0 at V_MID, cycles per ps (4.2 GHz)
    real    band_ratio       = 1.067;        // step between bands
    real    band_scale       = 1.0;
    real    gain_vc          = 0.8;          // d ln f / dVC (1/V)
    real    vc_low           = 0.25;
    real    vc_high          = 0.47;
    real    v_mid            = 0.36;
    real    v_rst            = 0.60;
    real    kpd              = 0.575e-3;     // V/ps
    real    filter_share     = 0.136;        // C_C/C_I sharing per cycle, beta = 0.25
    real    lkw_width        = LKW_WIDTH_N24_PS;  // ps, set from N at every DIV edge
    real    ring_tau         = 6.0e3;        // VRING settling from bias_en (ps)
    int     div_latency      = 7;            // VCO cycles from RST release to DIV
    real    first_delay      = 0.0;          // extra delay of the first DIV (ps)
    int     div_high         = 2;            // VCO cycles of DIV high
    int     lkw_mode         = 0;            // 0 from DIV, 1 stuck high, 2 stuck low
    int     stall_closures   = 0;            // closures stuck off frequency
    real    stall_offset     = 0.03;
    real    force_offset     = 0.0;          // held at target * (1 + offset) when forced
    logic   force_on         = 1'b0;
    logic   wrong_cycle      = 1'b0;         // divider in a wrong Johnson cycle until RST

    // ------------------------------------------------------------------------
    // State, read by the testbench
    // ------------------------------------------------------------------------

    real    vc               = 0.36;
    real    lead             = 0.0;          // REF minus the last DIV rise (ps)
    real    bias_time        = -1.0;
    real    release_time     = -1.0;         // first divider release after bias
    int     closures         = 0;
    int     closure_releases = 0;            // closures that released RST at the next falling edge
    int     releasing        = 0;            // samples left for that release
    logic   stalled          = 1'b0;
    logic   running          = 1'b0;
    logic   held             = 1'b1;
    logic   in_reset         = 1'b1;
    logic   biased           = 1'b0;
    logic   late             = 1'b0;         // last saturated direction was slow

    real    cycles_left;
    real    last_div;
    real    next_ref;
    real    ref_fall;
    real    div_fall;
    real    lkw_fall;
    real    sample_at;
    int     wrong_phase;
    real    never;

    // Settings and state back to their values at a cold start
    function automatic void defaults();
        band_base        = 4.2e-3;
        band_ratio       = 1.067;
        band_scale       = 1.0;
        gain_vc          = 0.8;
        filter_share     = 0.136;
        lkw_width        = LKW_WIDTH_N24_PS;
        div_latency      = 7;
        first_delay      = 0.0;
        lkw_mode         = 0;
        stall_closures   = 0;
        stall_offset     = 0.03;
        force_offset     = 0.0;
        force_on         = 1'b0;
        wrong_cycle      = 1'b0;
        vc               = v_mid;
        bias_time        = -1.0;
        release_time     = -1.0;
        closures         = 0;
        closure_releases = 0;
        releasing        = 0;
        stalled          = 1'b0;
        late             = 1'b0;
    endfunction

    // ------------------------------------------------------------------------
    // Oscillator
    // ------------------------------------------------------------------------

    function automatic real target();
        return ({29'd0, nsel} + 20) / ref_period;
    endfunction

    function automatic real frequency(input real now);
        real f;
        real v;
        if (!biased)
            return 0.0;
        if (force_on)
            return target() * (1.0 + force_offset);
        if (stalled && !held)
            return target() * (1.0 + stall_offset);
        v = vc < vc_low ? vc_low : (vc > vc_high ? vc_high : vc);
        f = band_base * band_scale * (band_ratio ** band) * (1.0 + gain_vc * (v - v_mid));
        return f * (1.0 - $exp(-(now - bias_time) / ring_tau));
    endfunction

    function automatic int interval();
        if (!wrong_cycle)
            return {29'd0, nsel} + 20;
        // Intervals of a five-stage Johnson ring outside its count
        wrong_phase = (wrong_phase + 1) % 3;
        return wrong_phase == 0 ? 8 : 18;
    endfunction

    // ------------------------------------------------------------------------
    // Detector and filter
    // ------------------------------------------------------------------------
    // C_P discharges from the DIV rise to REF, and the window closes at S_P,
    // eight VCO cycles after DIV. A REF edge in the six VCO cycles before DIV
    // (after the precharge) marks the ring late and leaves VP at V_RST. A REF
    // edge anywhere else repeats the last saturated direction.

    function automatic void compare(input real now);
        real vp;
        real f;
        real ahead;
        real behind;
        if (held || !loop_en || !running) begin
            lead = 0.0;
            return;
        end
        f      = frequency(now);
        ahead  = now - last_div;
        behind = f > 0.0 ? cycles_left / f : never;
        if (f > 0.0 && ahead <= 8.0 / f) begin
            lead = ahead;
            vp   = v_rst - kpd * ahead;
            if (vp <= 0.0) begin
                vp   = 0.0;
                late = 1'b0;
            end
        end else if (f > 0.0 && behind <= 6.0 / f) begin
            lead = -behind;
            vp   = v_rst;
            late = 1'b1;
        end else begin
            lead = late ? -behind : ahead;
            vp   = late ? v_rst : 0.0;
        end
        vc = vc + filter_share * (vp - vc);
        if (vc < vc_low)
            vc = vc_low;
        if (vc > vc_high)
            vc = vc_high;
    endfunction

    // Controller outputs, taken just after the REF edge that moved them
    function automatic void sample(input real now);
        if (bias_en && !biased)
            bias_time = now;
        biased = bias_en;

        if (hold) begin
            vc = v_mid;
        end else if (held) begin
            closures = closures + 1;
            stalled  = closures <= stall_closures;
            releasing = 2;
        end
        held = hold;

        // The release must follow the closure at the next falling REF edge
        if (releasing > 0) begin
            if (in_reset && !div_rst) begin
                closure_releases = closure_releases + 1;
                releasing = 0;
            end else begin
                releasing = releasing - 1;
            end
        end

        if (div_rst) begin
            running     = 1'b0;
            wrong_cycle = 1'b0;
        end else if (in_reset) begin
            running     = 1'b1;
            wrong_phase = 0;
            cycles_left = div_latency;
            if (first_delay > 0.0 && !held)
                cycles_left = cycles_left + first_delay * frequency(now);
            if (release_time < 0.0 && biased)
                release_time = now;
        end
        in_reset = div_rst;
    endfunction

    // ------------------------------------------------------------------------
    // Event loop
    // ------------------------------------------------------------------------

    initial begin
        real now;
        real then;
        real next_div;
        real f;
        real step;

        never       = 1.0e30;
        clk_ref     = 1'b0;
        div_clk     = 1'b0;
        lock_window = 1'b0;
        cycles_left = 0.0;
        last_div    = -1.0e9;
        next_ref    = ref_period;
        ref_fall    = never;
        div_fall    = never;
        lkw_fall    = never;
        sample_at   = never;
        wrong_phase = 0;
        then        = 0.0;

        forever begin
            now = $realtime;
            f   = frequency(now);
            next_div = (running && f > 0.0) ? now + cycles_left / f : never;

            step = next_ref;
            if (ref_fall  < step) step = ref_fall;
            if (next_div  < step) step = next_div;
            if (div_fall  < step) step = div_fall;
            if (lkw_fall  < step) step = lkw_fall;
            if (sample_at < step) step = sample_at;
            if (step > now)
                #(step - now);

            now  = $realtime;
            if (running)
                cycles_left = cycles_left - f * (now - then);
            then = now;

            if (next_div <= now + 1.0e-3) begin
                div_clk     = 1'b1;
                last_div    = now;
                div_fall    = now + div_high / (f > 0.0 ? f : 1.0);
                lkw_width   = LKW_WIDTH_N24_PS * 24.0 / ({29'd0, nsel} + 20);
                lkw_fall    = now + lkw_width;
                cycles_left = cycles_left + interval();
                lock_window = lkw_mode == 2 ? 1'b0 : 1'b1;
            end
            if (div_fall <= now + 1.0e-3) begin
                div_clk  = 1'b0;
                div_fall = never;
            end
            if (lkw_fall <= now + 1.0e-3) begin
                lock_window = lkw_mode == 1;
                lkw_fall    = never;
            end
            if (ref_fall <= now + 1.0e-3) begin
                clk_ref   = 1'b0;
                ref_fall  = never;
                sample_at = now + 20.0;
            end
            if (sample_at <= now + 1.0e-3) begin
                sample(now);
                sample_at = never;
            end
            if (next_ref <= now + 1.0e-3) begin
                compare(now);
                clk_ref   = 1'b1;
                next_ref  = next_ref + ref_period;
                ref_fall  = now + ref_period / 2.0;
                sample_at = now + 20.0;
            end
            if (lkw_mode == 1)
                lock_window = 1'b1;
        end
    end

endmodule
