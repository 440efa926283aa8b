// ============================================================================
// terlok_ctrl.sv   start-up, band search, lock and frequency monitor
// ============================================================================

module terlok_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic        lock_window,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [3:0]  band,
    output logic [2:0]  nsel,
    output logic        hold,
    output logic        loop_en,
    output logic        bias_en,
    output logic        div_rst,
    output logic        lock,
    output logic        lol,
    output logic        cal_done,
    output logic        cal_fail
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam logic [11:0] SEARCH_TARGET     = 12'd128;
    localparam logic [10:0] SEARCH_CYCLES     = 11'd128;
    localparam logic [10:0] MONITOR_CYCLES    = 11'd1024;
    localparam logic [11:0] MONITOR_EXPECTED  = 12'd1024;
    localparam logic [11:0] MONITOR_TOLERANCE = 12'd2;
    localparam logic [2:0]  MISS_LIMIT        = 3'd4;

    // The band settles for four cycles before the first counted DIV edge.
    // Two more cover the latency of the Gray-code synchronizer.
    localparam logic [9:0]  SETTLE_CYCLES     = 10'd6;
    localparam logic [9:0]  RESET_CYCLES      = 10'd2;
    localparam logic [9:0]  CLOSE_CYCLES      = 10'd4;

    localparam logic [3:0] ADDR_CONTROL      = 4'h0;
    localparam logic [3:0] ADDR_DIVIDE       = 4'h1;
    localparam logic [3:0] ADDR_BAND         = 4'h2;
    localparam logic [3:0] ADDR_COUNT_LOW    = 4'h3;
    localparam logic [3:0] ADDR_COUNT_HIGH   = 4'h4;
    localparam logic [3:0] ADDR_WAIT         = 4'h5;
    localparam logic [3:0] ADDR_LOCK_COUNT   = 4'h6;
    localparam logic [3:0] ADDR_TIMEOUT      = 4'h7;
    localparam logic [3:0] ADDR_STATUS       = 4'h8;
    localparam logic [3:0] ADDR_LAST_COUNT   = 4'h9;
    localparam logic [3:0] ADDR_SEARCH_COUNT = 4'hA;

    typedef enum logic [3:0] {
        OFF     = 4'd0,
        WAIT    = 4'd1,
        SEARCH  = 4'd2,
        SETTLE  = 4'd3,
        COUNT   = 4'd4,
        CLOSE   = 4'd5,
        ACQUIRE = 4'd6,
        LOCKED  = 4'd7,
        FAILED  = 4'd8
    } state_t;

    // ------------------------------------------------------------------------
    // Reset synchronizers
    // ------------------------------------------------------------------------

    logic [1:0] ref_reset_pipe;
    logic [1:0] div_reset_pipe;
    logic       ref_reset_n;
    logic       div_reset_n;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) ref_reset_pipe <= 2'b00;
        else        ref_reset_pipe <= {ref_reset_pipe[0], 1'b1};

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) div_reset_pipe <= 2'b00;
        else        div_reset_pipe <= {div_reset_pipe[0], 1'b1};

    assign ref_reset_n = ref_reset_pipe[1];
    assign div_reset_n = div_reset_pipe[1];

    // ------------------------------------------------------------------------
    // DIV counter and Gray-code crossing
    // ------------------------------------------------------------------------

    logic [11:0] div_binary;
    logic [11:0] div_gray;
    logic [11:0] div_next;
    logic [11:0] gray_meta;
    logic [11:0] gray_sync;
    logic [11:0] div_total;

    assign div_next = div_binary + 12'd1;

    always_ff @(posedge div_clk or negedge div_reset_n)
        if (!div_reset_n) begin
            div_binary <= '0;
            div_gray   <= '0;
        end else begin
            div_binary <= div_next;
            div_gray   <= div_next ^ (div_next >> 1);
        end

    always_ff @(posedge clk_ref or negedge ref_reset_n)
        if (!ref_reset_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
        end

    always_comb
        for (int i = 0; i < 12; i++)
            div_total[i] = ^(gray_sync >> i);

    // ------------------------------------------------------------------------
    // LKW sampling
    // ------------------------------------------------------------------------
    // REF takes the decision at the first flop; the second one only waits out
    // a metastable sample when the edges meet during a slip.

    logic lkw_meta;
    logic lkw_sync;

    always_ff @(posedge clk_ref or negedge ref_reset_n)
        if (!ref_reset_n) begin
            lkw_meta <= 1'b0;
            lkw_sync <= 1'b0;
        end else begin
            lkw_meta <= lock_window;
            lkw_sync <= lkw_meta;
        end

    // ------------------------------------------------------------------------
    // Register writes
    // ------------------------------------------------------------------------

    logic        enable;
    logic        relock;
    logic [3:0]  override_band;
    logic        override;
    logic [11:0] count_low;
    logic [11:0] count_high;
    logic [7:0]  wait_cycles;
    logic [7:0]  lock_count;
    logic [9:0]  timeout;

    logic        write_control;
    logic        write_divide;
    logic        write_status;
    logic        divide_valid;
    logic        stop_request;
    logic        start_request;
    logic        lol_clear;

    assign write_control = reg_we && reg_addr == ADDR_CONTROL;
    assign write_divide  = reg_we && reg_addr == ADDR_DIVIDE;
    assign write_status  = reg_we && reg_addr == ADDR_STATUS;
    assign divide_valid  = reg_wdata[4:0] >= 5'd20 && reg_wdata[4:0] <= 5'd26 && reg_wdata[15:5] == '0;

    assign stop_request  = write_control && !reg_wdata[0];
    assign start_request = (write_control && reg_wdata[0] && (reg_wdata[15] || !enable))
                        || (write_divide && divide_valid && enable);
    assign lol_clear     = write_status && reg_wdata[1];

    always_ff @(posedge clk_ref or negedge ref_reset_n)
        if (!ref_reset_n) begin
            enable        <= 1'b1;
            relock        <= 1'b1;
            nsel          <= 3'd4;
            override_band <= 4'd0;
            override      <= 1'b0;
            count_low     <= 12'd117;
            count_high    <= 12'd140;
            wait_cycles   <= 8'd32;
            lock_count    <= 8'd48;
            timeout       <= 10'd256;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_CONTROL: begin
                    enable <= reg_wdata[0];
                    relock <= reg_wdata[1];
                end
                ADDR_DIVIDE:     if (divide_valid) nsel <= 3'(reg_wdata[4:0] - 5'd20);
                ADDR_BAND: begin
                    override_band <= reg_wdata[3:0];
                    override      <= reg_wdata[4];
                end
                ADDR_COUNT_LOW:  count_low   <= reg_wdata[11:0];
                ADDR_COUNT_HIGH: count_high  <= reg_wdata[11:0];
                ADDR_WAIT:       wait_cycles <= reg_wdata[7:0];
                ADDR_LOCK_COUNT: lock_count  <= reg_wdata[7:0];
                ADDR_TIMEOUT:    timeout     <= reg_wdata[9:0];
                default: ;
            endcase
        end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    state_t      state;
    logic [9:0]  cycle;
    logic [10:0] window;
    logic [2:0]  step;
    logic [4:0]  low;
    logic [4:0]  high;
    logic [11:0] origin;
    logic [11:0] reading;
    logic [11:0] slow_count;
    logic [11:0] fast_count;
    logic [11:0] search_count;
    logic [11:0] last_count;
    logic [7:0]  hits;
    logic [2:0]  misses;
    logic        retried;
    logic        forced;
    logic        fast;
    logic        in_range;
    logic        monitor_bad;
    logic [4:0]  low_next;
    logic [4:0]  high_next;
    logic [3:0]  trial_next;
    logic [11:0] slow_next;
    logic [11:0] fast_next;
    logic [11:0] count_mean;

    assign reading     = div_total - origin;
    assign fast        = reading >= SEARCH_TARGET;
    assign monitor_bad = reading > MONITOR_EXPECTED + MONITOR_TOLERANCE
                      || reading < MONITOR_EXPECTED - MONITOR_TOLERANCE;
    assign in_range    = search_count >= count_low && search_count <= count_high;

    // Search bounds
    // The answer lies in low..high, where 16 stands for no band fast
    // enough. The first trial is band 8 and every later one sits just below
    // the middle, so after four windows the bounds are equal everywhere but
    // at 7..8, and the top and bottom bands are always measured.
    assign low_next   = fast ? low : {1'b0, band} + 5'd1;
    assign high_next  = fast ? {1'b0, band} : high;
    assign slow_next  = fast ? slow_count : reading;
    assign fast_next  = fast ? reading : fast_count;
    assign trial_next = 4'(low_next + ((high_next - low_next - 5'd1) >> 1));
    assign count_mean = 12'(({1'b0, slow_next} + {1'b0, fast_next}) >> 1);

    always_ff @(posedge clk_ref or negedge ref_reset_n)
        if (!ref_reset_n) begin
            state        <= WAIT;
            cycle        <= '0;
            window       <= '0;
            step         <= '0;
            low          <= '0;
            high         <= '0;
            origin       <= '0;
            slow_count   <= '0;
            fast_count   <= '0;
            search_count <= '0;
            last_count   <= '0;
            hits         <= '0;
            misses       <= '0;
            retried      <= 1'b0;
            forced       <= 1'b0;
            band         <= 4'd0;
            lock         <= 1'b0;
            lol          <= 1'b0;
            cal_done     <= 1'b0;
            cal_fail     <= 1'b0;
        end else begin
            if (lol_clear)
                lol <= 1'b0;

            cycle <= cycle + 10'd1;

            if (stop_request) begin
                state    <= OFF;
                lock     <= 1'b0;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
            end else if (start_request) begin
                state    <= WAIT;
                cycle    <= '0;
                lock     <= 1'b0;
                retried  <= 1'b0;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
            end else begin
                case (state)
                    OFF: cycle <= '0;

                    // Bias and regulator
                    WAIT:
                        if (cycle + 10'd1 >= {2'b00, wait_cycles}) begin
                            state <= SEARCH;
                            cycle <= '0;
                        end

                    // Search set-up, divider held in reset
                    SEARCH:
                        if (cycle + 10'd1 >= RESET_CYCLES) begin
                            state    <= SETTLE;
                            cycle    <= '0;
                            forced   <= override;
                            step     <= '0;
                            low      <= 5'd0;
                            high     <= 5'd16;
                            band     <= override ? override_band : 4'd8;
                            cal_done <= 1'b0;
                            lock     <= 1'b0;
                        end

                    SETTLE:
                        if (cycle + 10'd1 >= SETTLE_CYCLES) begin
                            state  <= COUNT;
                            window <= '0;
                            origin <= div_total;
                        end

                    // Four windows narrow low..high. Band 7, when left
                    // between a slow band 6 and a fast band 8, is taken
                    // unmeasured with the mean of their counts, and the top
                    // band with its own slow count.
                    COUNT: begin
                        window <= window + 11'd1;
                        if (window + 11'd1 >= SEARCH_CYCLES) begin
                            last_count <= reading;
                            cycle      <= '0;
                            if (forced) begin
                                search_count <= reading;
                                state        <= CLOSE;
                            end else begin
                                low        <= low_next;
                                high       <= high_next;
                                slow_count <= slow_next;
                                fast_count <= fast_next;
                                if (step == 3'd3) begin
                                    if (low_next == 5'd16) begin
                                        band         <= 4'd15;
                                        search_count <= slow_next;
                                    end else if (low_next == high_next) begin
                                        band         <= low_next[3:0];
                                        search_count <= fast_next;
                                    end else begin
                                        band         <= low_next[3:0];
                                        search_count <= count_mean;
                                    end
                                    state <= CLOSE;
                                end else begin
                                    step  <= step + 3'd1;
                                    band  <= trial_next;
                                    state <= SETTLE;
                                end
                            end
                        end
                    end

                    // Threshold check, then the loop closes at a REF edge
                    CLOSE:
                        if (!in_range) begin
                            cal_fail <= 1'b1;
                            state    <= FAILED;
                        end else if (cycle + 10'd1 >= CLOSE_CYCLES) begin
                            cal_done <= 1'b1;
                            state    <= ACQUIRE;
                            cycle    <= '0;
                            hits     <= '0;
                        end

                    ACQUIRE:
                        if (lkw_sync && hits + 8'd1 >= lock_count) begin
                            state   <= LOCKED;
                            lock    <= 1'b1;
                            retried <= 1'b0;
                            misses  <= '0;
                            window  <= '0;
                            origin  <= div_total;
                        end else if (cycle + 10'd1 >= timeout) begin
                            if (retried) begin
                                cal_fail <= 1'b1;
                                state    <= FAILED;
                            end else begin
                                retried <= 1'b1;
                                state   <= SEARCH;
                                cycle   <= '0;
                            end
                        end else begin
                            hits <= lkw_sync ? hits + 8'd1 : 8'd0;
                        end

                    // Monitor
                    LOCKED: begin
                        window <= window + 11'd1;
                        misses <= lkw_sync ? 3'd0 : misses + 3'd1;
                        if (window + 11'd1 >= MONITOR_CYCLES) begin
                            window     <= '0;
                            origin     <= div_total;
                            last_count <= reading;
                        end

                        if ((!lkw_sync && misses + 3'd1 >= MISS_LIMIT)
                            || (window + 11'd1 >= MONITOR_CYCLES && monitor_bad)) begin
                            lol   <= 1'b1;
                            lock  <= 1'b0;
                            cycle <= '0;
                            hits  <= '0;
                            if (relock)
                                state <= SEARCH;
                            else
                                state <= ACQUIRE;
                        end
                    end

                    FAILED: cycle <= '0;

                    default: state <= OFF;
                endcase
            end
        end

    // ------------------------------------------------------------------------
    // Analog controls
    // ------------------------------------------------------------------------
    // Registered from the state, so hold and loop_en change at the same REF
    // edge when the loop closes.

    logic div_hold;

    always_ff @(posedge clk_ref or negedge ref_reset_n)
        if (!ref_reset_n) begin
            bias_en  <= 1'b0;
            div_hold <= 1'b1;
            hold     <= 1'b1;
            loop_en  <= 1'b0;
        end else begin
            bias_en  <= state != OFF;
            div_hold <= state == OFF || state == WAIT || state == SEARCH
                     || state == CLOSE || state == FAILED;
            hold     <= !(state == ACQUIRE || state == LOCKED);
            loop_en  <= state == ACQUIRE || state == LOCKED;
        end

    // The divider is released on the falling REF edge. Its first DIV edge
    // comes six to eight VCO cycles later, so it leads the next rising REF
    // edge by about 0.7 ns, near the lock offset, instead of by most of a
    // reference cycle.
    always_ff @(negedge clk_ref or negedge ref_reset_n)
        if (!ref_reset_n) div_rst <= 1'b1;
        else              div_rst <= div_hold;

    // ------------------------------------------------------------------------
    // Register reads
    // ------------------------------------------------------------------------

    always_comb begin
        reg_rdata = '0;
        case (reg_addr)
            ADDR_CONTROL:      reg_rdata = {14'd0, relock, enable};
            ADDR_DIVIDE:       reg_rdata = {11'd0, 5'(nsel) + 5'd20};
            ADDR_BAND:         reg_rdata = {11'd0, override, override_band};
            ADDR_COUNT_LOW:    reg_rdata = {4'd0, count_low};
            ADDR_COUNT_HIGH:   reg_rdata = {4'd0, count_high};
            ADDR_WAIT:         reg_rdata = {8'd0, wait_cycles};
            ADDR_LOCK_COUNT:   reg_rdata = {8'd0, lock_count};
            ADDR_TIMEOUT:      reg_rdata = {6'd0, timeout};
            ADDR_STATUS:       reg_rdata = {3'd0, retried, state, band, cal_fail, cal_done, lol, lock};
            ADDR_LAST_COUNT:   reg_rdata = {4'd0, last_count};
            ADDR_SEARCH_COUNT: reg_rdata = {4'd0, search_count};
            default:           reg_rdata = '0;
        endcase
    end

endmodule
