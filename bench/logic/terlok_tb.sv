// ============================================================================
// terlok_tb.sv   self-checking controller testbench around the loop model
// ============================================================================

`timescale 1ps / 1fs

module terlok_tb;

    logic        clk_ref;
    logic        rst_n;
    logic        div_clk;
    logic        lock_window;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic        reg_we;
    logic [15:0] reg_rdata;
    logic [3:0]  band;
    logic [2:0]  nsel;
    logic        hold;
    logic        loop_en;
    logic        bias_en;
    logic        div_rst;
    logic        lock;
    logic        lol;
    logic        cal_done;
    logic        cal_fail;

    terlok_ctrl dut (
        .clk_ref, .rst_n, .div_clk, .lock_window,
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .band, .nsel, .hold, .loop_en, .bias_en, .div_rst,
        .lock, .lol, .cal_done, .cal_fail
    );

    terlok_loop_model model (
        .clk_ref, .div_clk, .lock_window,
        .band, .nsel, .hold, .loop_en, .bias_en, .div_rst
    );

    // ------------------------------------------------------------------------
    // Register addresses
    // ------------------------------------------------------------------------

    localparam logic [3:0] CONTROL      = 4'h0;
    localparam logic [3:0] DIVIDE       = 4'h1;
    localparam logic [3:0] BAND         = 4'h2;
    localparam logic [3:0] COUNT_LOW    = 4'h3;
    localparam logic [3:0] COUNT_HIGH   = 4'h4;
    localparam logic [3:0] WAIT         = 4'h5;
    localparam logic [3:0] LOCK_COUNT   = 4'h6;
    localparam logic [3:0] TIMEOUT      = 4'h7;
    localparam logic [3:0] STATUS       = 4'h8;
    localparam logic [3:0] LAST_COUNT   = 4'h9;
    localparam logic [3:0] SEARCH_COUNT = 4'hA;

    localparam real REF_PS         = 4000.0;
    localparam real LOCK_TIME_PS   = 3.0e6;
    localparam real LOCK_TARGET_PS = 2.7e6;

    // Reset synchronizer, wait, divider reset, four search windows of six
    // plus 128 cycles, closing, then the edges that register and sample
    // loop_en. A fifth window would add 134.
    localparam int  SEARCH_CYCLES  = 2 + 32 + 2 + 4 * (6 + 128) + 4 + 2;

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    int    failures = 0;
    int    cases    = 0;
    int    case_failures;
    string case_name;
    string note;

    int    lock_rises;
    int    reopenings;
    real   release_ps;
    real   lock_ps;

    always @(posedge lock)
        lock_rises = lock_rises + 1;

    always @(negedge loop_en)
        if (rst_n)
            reopenings = reopenings + 1;

    task automatic begin_case(input string name);
        case_name     = name;
        case_failures = 0;
        note          = "";
    endtask

    task automatic end_case();
        cases = cases + 1;
        failures = failures + case_failures;
        if (case_failures == 0)
            $display("case %s: pass %s", case_name, note);
        else
            $display("case %s: FAIL, %0d failed checks %s", case_name, case_failures, note);
    endtask

    task automatic check(input logic condition, input string text);
        if (!condition) begin
            case_failures = case_failures + 1;
            $display("  %s: check failed: %s", case_name, text);
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic cycles(input int count);
        repeat (count) @(posedge clk_ref);
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        @(negedge clk_ref);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk_ref);
        reg_we    = 1'b0;
    endtask

    task automatic read(input logic [3:0] address, output logic [15:0] data);
        @(negedge clk_ref);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    // Reset held for four REF cycles with the model back at its defaults,
    // released away from a REF edge
    task automatic cold_start();
        @(negedge clk_ref);
        #(REF_PS / 8.0);
        rst_n = 1'b0;
        reg_we = 1'b0;
        cycles(2);
        model.defaults();
        cycles(2);
        @(negedge clk_ref);
        rst_n      = 1'b1;
        release_ps = $realtime;
        lock_rises = 0;
        reopenings = 0;
        lock_ps    = 0.0;

        // Writes count only once the synchronized reset has been released
        cycles(3);
    endtask

    // The lock time is taken here rather than in an event process, because
    // release 5.032 of the simulator left a real written there unseen.
    task automatic wait_lock(input int limit, output int taken);
        taken = 0;
        while (!lock && taken < limit) begin
            @(posedge clk_ref);
            taken = taken + 1;
        end
        if (lock)
            lock_ps = $realtime;
    endtask

    task automatic wait_search(input int limit);
        int taken;
        taken = 0;
        while (!loop_en && !cal_fail && taken < limit) begin
            @(posedge clk_ref);
            taken = taken + 1;
        end
    endtask

    // ------------------------------------------------------------------------
    // Expected answers
    // ------------------------------------------------------------------------

    function automatic real band_frequency(input int index);
        return model.band_base * model.band_scale * (model.band_ratio ** index);
    endfunction

    function automatic real target(input int divide);
        return divide / REF_PS;
    endfunction

    // Slowest band that reaches the target at V_MID, or 15. The search
    // takes band 7 uncounted when band 6 reads slow and band 8 fast.
    function automatic int slowest_fast_band(input int divide);
        for (int b = 0; b < 16; b++)
            if (band_frequency(b) >= target(divide))
                return b;
        return 16;
    endfunction

    function automatic int expected_band(input int divide);
        int b;
        b = slowest_fast_band(divide);
        if (b == 8)
            return 7;
        return b > 15 ? 15 : b;
    endfunction

    function automatic real band_count(input int index, input int divide);
        return 128.0 * band_frequency(index) / target(divide);
    endfunction

    // Band scale that puts the target at a given count of one band
    function automatic real scale_for(input int index, input real count, input int divide);
        return count / 128.0 * target(divide) / (model.band_base * (model.band_ratio ** index));
    endfunction

    // ------------------------------------------------------------------------
    // Shared checks
    // ------------------------------------------------------------------------

    // Lock, then monitor windows reading exactly 1,024 with no flag
    task automatic check_lock(input int divide, input int windows);
        int          taken;
        logic [15:0] data;
        wait_lock(3000, taken);
        check(lock, $sformatf("no lock within %0d REF cycles", taken));
        check(!cal_fail, "cal_fail raised");
        check(cal_done, "cal_done low in lock");
        check(!hold && loop_en && !div_rst && bias_en, "analog controls not in closed loop");
        check(nsel == 3'(divide - 20), $sformatf("nsel %0d for N = %0d", nsel, divide));
        if (!lock || windows == 0)
            return;
        cycles(1024 * windows + 8);
        read(LAST_COUNT, data);
        check(data == 16'd1024, $sformatf("monitor reads %0d, not 1024", data));
        check(lock && !lol, "lock lost or lol raised in a quiet lock");
        check(model.lead > 0.0 && model.lead < model.lkw_width,
              $sformatf("lead %.0f ps outside LKW", model.lead));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    task automatic lock_at(input int divide);
        int expected;
        begin_case($sformatf("lock_n%0d", divide));
        cold_start();
        if (divide != 24)
            write(DIVIDE, 16'(divide));
        expected = expected_band(divide);
        check_lock(divide, 2);
        check(band == 4'(expected), $sformatf("band %0d, expected %0d", band, expected));
        check(reopenings == 0, $sformatf("%0d restarts", reopenings));
        check(model.closures == 1 && model.closure_releases == 1,
              "the divider was not released at the falling REF edge after the closure");
        note = $sformatf("(band %0d, lock %.2f us after reset, vc %.3f V, lead %.0f ps)",
                         band, (lock_ps - release_ps) / 1.0e6, model.vc, model.lead);
        check(lock_ps > 0.0 && lock_ps - release_ps < LOCK_TARGET_PS,
              $sformatf("lock %.2f us after reset, over 2.7 us", (lock_ps - release_ps) / 1.0e6));
        if (model.release_time > 0.0)
            check(model.release_time - model.bias_time >= 64000.0 * 1.5,
                  "divider released before V_RST settled with margin");
        end_case();
    endtask

    // Cold start with the search, first DIV at eight phases of REF
    task automatic cold_start_phases();
        int  taken;
        real slowest;
        begin_case("cold_start_n24_eight_phases");
        slowest = 0.0;
        for (int phase = 0; phase < 8; phase++) begin
            cold_start();
            model.first_delay = phase * REF_PS / 8.0;
            wait_lock(3000, taken);
            check(lock, $sformatf("phase %0d/8: no lock", phase));
            check(band == 4'(expected_band(24)), $sformatf("phase %0d/8: band %0d", phase, band));
            check(lock && lock_ps - release_ps < LOCK_TARGET_PS,
                  $sformatf("phase %0d/8: lock %.2f us after reset", phase, (lock_ps - release_ps) / 1.0e6));
            if (lock && lock_ps - release_ps > slowest)
                slowest = lock_ps - release_ps;
        end
        note = $sformatf("(the slowest lock %.2f us after reset)", slowest / 1.0e6);
        end_case();
    endtask

    // Band search against the expected band for a target in every band.
    // With the target in band 8 the search takes band 7, one band slow and
    // uncounted, with the mean count of bands 6 and 8: a listed miss.
    task automatic search_sweep();
        logic [15:0] data;
        int          missed;
        int          taken;
        int          slowest;
        real         count;
        begin_case("search_every_band");
        missed  = 0;
        slowest = 0;
        for (int k = 0; k < 16; k++) begin
            cold_start();
            model.band_scale = scale_for(k, 131.0, 24);
            taken = 0;
            while (!loop_en && !cal_fail && taken < 1000) begin
                @(posedge clk_ref);
                taken = taken + 1;
            end
            read(SEARCH_COUNT, data);
            count = k == 8 ? (band_count(6, 24) + band_count(8, 24)) / 2.0 : 131.0;
            check(band == 4'(expected_band(24)),
                  $sformatf("target in band %0d: search ended at band %0d, expected %0d", k, band, expected_band(24)));
            check(data >= 16'($rtoi(count) - 1) && data <= 16'($rtoi(count) + 1),
                  $sformatf("target in band %0d: count %0d, expected %.1f", k, data, count));
            check(!cal_fail && loop_en, $sformatf("target in band %0d: loop not closed", k));
            check(taken + 3 <= SEARCH_CYCLES,
                  $sformatf("target in band %0d: loop closed %0d cycles after reset, over four windows", k, taken + 3));
            if (taken + 3 > slowest)
                slowest = taken + 3;
            if (band != 4'(k))
                missed = missed + 1;
        end
        note = $sformatf("(16 targets, %0d taken one band slow as listed, closed at most %0d cycles after reset)",
                         missed, slowest);
        check(missed == 1, $sformatf("%0d targets off their band, 1 listed", missed));
        end_case();
    endtask

    // Band 0 at the low end of N = 20: every trial reads fast, and the
    // fourth window counts band 0 itself
    task automatic low_end(input string name, input real count, input int band_low, input int band_high);
        logic [15:0] data;
        begin_case(name);
        cold_start();
        write(DIVIDE, 16'd20);
        model.band_scale = scale_for(0, count, 20);
        check_lock(20, 1);
        read(SEARCH_COUNT, data);
        check(band >= 4'(band_low) && band <= 4'(band_high),
              $sformatf("band %0d, expected %0d to %0d", band, band_low, band_high));
        check(lock_ps > 0.0 && lock_ps - release_ps < LOCK_TARGET_PS,
              $sformatf("lock %.2f us after reset, over 2.7 us", (lock_ps - release_ps) / 1.0e6));
        check(reopenings == 0, $sformatf("%0d restarts", reopenings));
        note = $sformatf("(band 0 at count %.2f, band %0d, count %0d, lock %.2f us after reset)",
                         count, band, data, (lock_ps - release_ps) / 1.0e6);
        end_case();
    endtask

    task automatic one_band_slow();
        int locked;
        int taken;
        int expected;
        real slowest;
        begin_case("one_band_slow_eight_phases");
        locked  = 0;
        slowest = 0.0;
        for (int phase = 0; phase < 8; phase++) begin
            cold_start();
            expected = expected_band(24);
            model.first_delay = phase * REF_PS / 8.0;
            write(BAND, 16'h0010 | 16'(expected - 1));
            wait_lock(3000, taken);
            check(lock, $sformatf("phase %0d/8: no lock", phase));
            check(band == 4'(expected - 1), $sformatf("phase %0d/8: band %0d", phase, band));
            check(reopenings == 0, $sformatf("phase %0d/8: %0d restarts", phase, reopenings));
            if (lock)
                locked = locked + 1;
            if (lock && lock_ps - release_ps > slowest)
                slowest = lock_ps - release_ps;
        end
        note = $sformatf("(%0d of 8 phases locked, the slowest %.2f us after reset)", locked, slowest / 1.0e6);
        end_case();
    endtask

    task automatic out_of_range(input string name, input real scale, input int band_end);
        logic [15:0] data;
        int          taken;
        begin_case(name);
        cold_start();
        model.band_scale = scale;
        wait_lock(3000, taken);
        read(SEARCH_COUNT, data);
        check(cal_fail, "cal_fail not raised");
        check(!cal_done, "cal_done raised");
        check(lock_rises == 0, "lock declared");
        check(band == 4'(band_end), $sformatf("band %0d, expected %0d", band, band_end));
        check(hold && !loop_en, "loop closed after cal_fail");
        check(data < 16'd117 || data > 16'd140, $sformatf("count %0d inside the thresholds", data));
        note = $sformatf("(band %0d, count %0d)", band, data);
        end_case();
    endtask

    task automatic fine_range_end(input string name, input int index, input real count);
        logic [15:0] data;
        begin_case(name);
        cold_start();
        model.band_scale = scale_for(index, count, 24);
        check_lock(24, 1);
        read(SEARCH_COUNT, data);
        check(band == 4'(index), $sformatf("band %0d, expected %0d", band, index));
        check(reopenings == 0, $sformatf("%0d restarts", reopenings));
        note = $sformatf("(band %0d, count %0d, VC %.3f V)", band, data, model.vc);
        end_case();
    endtask

    task automatic timeout_restart();
        int taken;
        begin_case("lock_timeout_restart");
        cold_start();
        model.stall_closures = 1;
        wait_lock(5000, taken);
        check(lock, "no lock after the restart");
        check(reopenings == 1, $sformatf("%0d restarts, expected 1", reopenings));
        check(model.closures == 2, $sformatf("%0d closures, expected 2", model.closures));
        check(!cal_fail, "cal_fail raised after one timeout");
        if (lock)
            note = $sformatf("(lock %.2f us after reset)", (lock_ps - release_ps) / 1.0e6);
        end_case();
    endtask

    task automatic second_timeout();
        int taken;
        begin_case("second_timeout_fails");
        cold_start();
        model.stall_closures = 2;
        wait_lock(5000, taken);
        check(!lock && lock_rises == 0, "lock declared on a stalled loop");
        check(cal_fail, "cal_fail not raised after the second timeout");
        check(model.closures == 2, $sformatf("%0d closures, expected 2", model.closures));
        check(hold && !loop_en, "loop left closed after cal_fail");
        end_case();
    endtask

    // Output held 1 % off with VC held, as the model's forced offset
    task automatic forced_offset();
        int          taken;
        real         forced_ps;
        logic [15:0] data;
        begin_case("forced_offset_1pct");
        cold_start();
        check_lock(24, 1);
        cycles(300);
        forced_ps = $realtime;
        model.force_offset = 0.01;
        model.force_on     = 1'b1;
        taken = 0;
        while (!lol && taken < 2 * 1024) begin
            @(posedge clk_ref);
            taken = taken + 1;
        end
        check(lol, "lol not raised within two windows");
        check(!lock, "lock still high after lol");
        note = $sformatf("(lol %0d REF cycles after the offset)", taken);

        // Offset removed: the controller searches again and locks, lol stays
        model.force_on = 1'b0;
        wait_lock(5000, taken);
        check(lock, "no relock after the offset was removed");
        check(lol, "lol cleared without a register write");
        write(STATUS, 16'h0002);
        cycles(2);
        check(!lol, "lol not cleared by the register write");
        read(STATUS, data);
        check(data[1:0] == 2'b01, $sformatf("status %04h after the clear", data));
        check(forced_ps > 0.0, "no force time");
        end_case();
    endtask

    // Loss with relock off: the loop stays closed and locks again unsearched
    task automatic loss_without_relock();
        int taken;
        begin_case("loss_of_lock_relock_off");
        cold_start();
        write(CONTROL, 16'h0001);
        check_lock(24, 1);
        model.force_offset = 0.01;
        model.force_on     = 1'b1;
        taken = 0;
        while (!lol && taken < 2 * 1024) begin
            @(posedge clk_ref);
            taken = taken + 1;
        end
        check(lol && !lock, "1 % offset not flagged");
        cycles(4);
        check(!hold && loop_en && !div_rst, "loop opened with relock off");
        model.force_on = 1'b0;
        wait_lock(1000, taken);
        check(lock, "no lock after the offset was removed");
        check(model.closures == 1 && reopenings == 0, "a search ran with relock off");
        check(lol, "lol cleared without a register write");
        note = $sformatf("(lock again %0d REF cycles after the offset was removed)", taken);
        end_case();
    endtask

    // LKW held high, so the count alone must flag; a small offset must not
    task automatic monitor_count();
        int          taken;
        logic [15:0] data;
        begin_case("monitor_count_and_tolerance");
        cold_start();
        check_lock(24, 1);

        model.lkw_mode     = 1;
        model.force_offset = 0.0015;
        model.force_on     = 1'b1;
        cycles(3 * 1024 + 16);
        read(LAST_COUNT, data);
        check(!lol && lock, $sformatf("lol at +0.15 %% (reading %0d, tolerance 2)", data));
        check(data == 16'd1025 || data == 16'd1026, $sformatf("reading %0d at +0.15 %%", data));

        model.force_offset = -0.005;
        taken = 0;
        while (!lol && taken < 2 * 1024) begin
            @(posedge clk_ref);
            taken = taken + 1;
        end
        read(LAST_COUNT, data);
        check(lol, "count 5 off did not raise lol");
        check(data == 16'd1018 || data == 16'd1019, $sformatf("reading %0d at -0.5 %%", data));
        note = $sformatf("(last reading %0d, lol after %0d cycles)", data, taken);
        end_case();
    endtask

    task automatic reset_in_search();
        begin_case("reset_during_search");
        cold_start();
        cycles(32 + 2 + 2 * 134 + 60);
        check(hold && !loop_en && bias_en && !lock, "not in the search");
        @(negedge clk_ref);
        #(REF_PS * 0.3);
        rst_n = 1'b0;
        #(REF_PS * 0.1);
        check(!bias_en && div_rst && hold && !loop_en && band == 4'd0 && nsel == 3'd4
              && !lock && !lol && !cal_done && !cal_fail,
              "outputs not at their reset values during reset");
        cycles(3);
        @(negedge clk_ref);
        rst_n = 1'b1;
        release_ps = $realtime;
        check_lock(24, 1);
        check(band == 4'(expected_band(24)), $sformatf("band %0d after the reset", band));
        end_case();
    endtask

    task automatic wrong_cycle();
        int          taken;
        logic [15:0] data;
        begin_case("divider_wrong_cycle");

        // Divider wakes in a wrong cycle: cleared by RST in the wait
        cold_start();
        model.wrong_cycle = 1'b1;
        check_lock(24, 1);
        check(band == 4'(expected_band(24)), $sformatf("band %0d from a wrong start", band));

        // Wrong cycle entered in lock: lol, then a search that clears it
        model.wrong_cycle = 1'b1;
        taken = 0;
        while (!lol && taken < 2 * 1024) begin
            @(posedge clk_ref);
            taken = taken + 1;
        end
        check(lol, "wrong cycle in lock not flagged");
        wait_lock(5000, taken);
        check(lock, "no relock after a wrong cycle");
        check(!model.wrong_cycle, "wrong cycle not cleared by RST");
        cycles(2 * 1024 + 8);
        read(LAST_COUNT, data);
        check(data == 16'd1024, $sformatf("monitor reads %0d after recovery", data));
        end_case();
    endtask

    task automatic registers();
        logic [15:0] data;
        begin_case("register_map");
        cold_start();
        cycles(2);

        // Defaults
        read(CONTROL, data);      check(data == 16'h0003, $sformatf("CONTROL %04h", data));
        read(DIVIDE, data);       check(data == 16'd24,   $sformatf("DIVIDE %0d", data));
        read(BAND, data);         check(data == 16'h0000, $sformatf("BAND %04h", data));
        read(COUNT_LOW, data);    check(data == 16'd117,  $sformatf("COUNT_LOW %0d", data));
        read(COUNT_HIGH, data);   check(data == 16'd140,  $sformatf("COUNT_HIGH %0d", data));
        read(WAIT, data);         check(data == 16'd32,   $sformatf("WAIT %0d", data));
        read(LOCK_COUNT, data);   check(data == 16'd48,   $sformatf("LOCK_COUNT %0d", data));
        read(TIMEOUT, data);      check(data == 16'd256,  $sformatf("TIMEOUT %0d", data));
        read(4'hF, data);         check(data == 16'h0000, $sformatf("unmapped %04h", data));

        // Writes and read-back
        write(COUNT_LOW, 16'hF0A5);  read(COUNT_LOW, data);  check(data == 16'h00A5, $sformatf("COUNT_LOW %04h", data));
        write(COUNT_HIGH, 16'h0123); read(COUNT_HIGH, data); check(data == 16'h0123, $sformatf("COUNT_HIGH %04h", data));
        write(WAIT, 16'h015A);       read(WAIT, data);       check(data == 16'h005A, $sformatf("WAIT %04h", data));
        write(LOCK_COUNT, 16'h00C3); read(LOCK_COUNT, data); check(data == 16'h00C3, $sformatf("LOCK_COUNT %04h", data));
        write(TIMEOUT, 16'hFFFF);    read(TIMEOUT, data);    check(data == 16'h03FF, $sformatf("TIMEOUT %04h", data));
        write(BAND, 16'h001B);       read(BAND, data);       check(data == 16'h001B, $sformatf("BAND %04h", data));
        write(DIVIDE, 16'd26);       read(DIVIDE, data);     check(data == 16'd26 && nsel == 3'd6, $sformatf("DIVIDE %0d, nsel %0d", data, nsel));
        write(DIVIDE, 16'd27);       read(DIVIDE, data);     check(data == 16'd26 && nsel == 3'd6, "N = 27 accepted");
        write(DIVIDE, 16'd19);       read(DIVIDE, data);     check(data == 16'd26, "N = 19 accepted");
        write(DIVIDE, 16'd20);       read(DIVIDE, data);     check(data == 16'd20 && nsel == 3'd0, $sformatf("DIVIDE %0d, nsel %0d", data, nsel));
        write(STATUS, 16'hFFFD);     read(STATUS, data);     check(data[3:0] == 4'b0000, $sformatf("STATUS %04h after a write", data));
        write(LAST_COUNT, 16'h0555); read(LAST_COUNT, data); check(data == 16'h0000, "LAST_COUNT written");

        // Disable, then enable: bias off, then a new start-up
        write(CONTROL, 16'h0002);
        cycles(2);
        check(!bias_en && div_rst && hold && !loop_en, "disable left the analog on");
        read(STATUS, data);          check(data[11:8] == 4'd0, $sformatf("state %0d when disabled", data[11:8]));
        write(CONTROL, 16'h0001);    read(CONTROL, data);    check(data == 16'h0001, $sformatf("CONTROL %04h", data));
        cycles(2);
        check(bias_en && div_rst && hold, "enable did not start the wait");

        // Defaults again, then lock, restart strobe and the status word
        write(BAND, 16'h0000);
        write(COUNT_LOW, 16'd117);
        write(COUNT_HIGH, 16'd140);
        write(WAIT, 16'd32);
        write(LOCK_COUNT, 16'd48);
        write(TIMEOUT, 16'd256);
        write(DIVIDE, 16'd24);
        check_lock(24, 1);
        read(STATUS, data);
        check(data[0] && !data[1] && data[2] && !data[3] && data[7:4] == 4'(band) && data[11:8] == 4'd7,
              $sformatf("STATUS %04h in lock", data));
        read(SEARCH_COUNT, data);
        check(data >= 16'd128 && data <= 16'd140, $sformatf("SEARCH_COUNT %0d", data));
        write(CONTROL, 16'h8003);
        cycles(2);
        check(!lock && hold && div_rst && bias_en, "restart strobe did not restart");
        read(CONTROL, data);         check(data == 16'h0003, $sformatf("CONTROL %04h after the strobe", data));
        check_lock(24, 1);
        end_case();
    endtask

    // Loop held slipping through LKW at 1 %: never locked with 48 hits
    task automatic slipping_loop();
        int taken;
        int runs;
        begin_case("lkw_measured_slip_1pct_not_locked");
        runs = 0;
        for (int run = 0; run < 3; run++) begin
            cold_start();
            if (run == 2)
                write(DIVIDE, 16'd20);
            model.stall_closures = 2;
            model.stall_offset   = run == 1 ? -0.01 : 0.01;
            wait_lock(5000, taken);
            check(lock_rises == 0, $sformatf("run %0d: slip of %.1f %% declared locked", run, 100.0 * model.stall_offset));
            check(cal_fail, $sformatf("run %0d: cal_fail not raised", run));
            runs = runs + 1;
        end
        note = $sformatf("(+1 %% and -1 %% at N = 24 with %.2f ns, +1 %% at N = 20 with %.2f ns)",
                         model.LKW_WIDTH_N24_PS / 1.0e3, model.LKW_WIDTH_N24_PS * 24.0 / 20.0 / 1.0e3);
        end_case();
    endtask

    // The same slip with 16 hits shows the fault that the count removes
    task automatic old_lock_rule();
        int taken;
        begin_case("lkw_slip_1pct_sixteen_hits_false_lock");
        cold_start();
        write(LOCK_COUNT, 16'd16);
        model.stall_closures = 2;
        model.stall_offset   = 0.01;
        wait_lock(5000, taken);
        check(lock_rises > 0, "16 hits did not show the false lock of a 1 % slip");
        note = "(a false lock here confirms that the slip reaches the detector)";
        end_case();
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        rst_n     = 1'b0;
        reg_we    = 1'b0;
        reg_addr  = 4'h0;
        reg_wdata = 16'h0000;
        cycles(4);

        lock_at(24);
        lock_at(20);
        lock_at(26);
        cold_start_phases();
        search_sweep();
        one_band_slow();
        out_of_range("target_above_fastest_band", 0.45, 15);
        out_of_range("target_below_slowest_band", 1.6, 0);
        fine_range_end("top_band_end_of_fine_range", 15, 118.0);
        fine_range_end("bottom_band_end_of_fine_range", 0, 139.5);
        low_end("band0_just_slow_n20", 127.87, 0, 1);
        low_end("band0_just_fast_n20", 129.0, 0, 0);
        low_end("band0_slow_n20", 126.0, 1, 1);
        timeout_restart();
        second_timeout();
        forced_offset();
        loss_without_relock();
        monitor_count();
        reset_in_search();
        wrong_cycle();
        registers();
        slipping_loop();
        old_lock_rule();

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
