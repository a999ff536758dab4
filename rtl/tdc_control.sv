// ----------------------------------------------------------------------------
// tdc_control.sv   Conversion control and calibration schedule
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module tdc_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        conv,
    input  logic        fire,
    input  logic        done,
    input  logic [32:1] therm,
    output logic [12:0] code,
    output logic        valid,
    output logic        ovf,
    output logic        err,
    output logic        cal,
    output logic        arm,
    output logic        clr_n,
    output logic        clr_last_n,
    output logic        up,
    output logic        dn,
    output logic        preset
);

    // ---- States ------------------------------------------------------------

    typedef enum logic [2:0] {
        CALIBRATE = 3'd0,
        PROBE     = 3'd1,
        CLEAR     = 3'd2,
        WAIT_FIRE = 3'd3,
        CONVERT   = 3'd4,
        READ      = 3'd5,
        HOLD      = 3'd6
    } state_t;

    localparam logic [8:0] LAST_EDGE     = 9'd257;
    localparam logic [8:0] PRESET_CYCLES = 9'd32;

    state_t      state;
    logic [1:0]  reset_sync;
    logic        run_n;
    logic        released;
    logic        slot_start;
    logic        slot_running;
    logic        slot_enable;
    logic        slot_clk;
    logic        pump;
    logic        decide;
    logic        resumed;
    logic        refused;
    logic        no_stop;
    logic        read_wait;
    logic        refuse_now;
    logic        sequence_enable;
    logic        event_enable;
    logic        event_clk;
    logic        preset_clk;
    logic [8:0]  edge_count;
    logic [1:0]  count_low;
    logic [8:2]  count_high;
    logic        count_enable;
    logic        count_clk;
    logic        carry_enable;
    logic        carry_clk;
    logic        result_load;
    logic        calibrating;
    logic        in_flight;
    logic        armed;
    logic        clr_last_hold_n;
    logic [3:0]  falling_next;
    logic        falling_enable;
    logic        inverted_clk;
    logic        falling_clk;

    // ---- Slot phase and pump -----------------------------------------------

    // slot_start is low for the cycle after every slot boundary, which is
    // also the clear pulse of latch 32. The slot clock stops once the slots
    // have stopped and the last pump pulse has ended. No flip-flop runs on
    // the free clock, only the latches of the slot, event, count and falling
    // gates.
    assign slot_running = released && (state == CALIBRATE || state == PROBE);
    assign pump         = slot_start && decide && released && state == CALIBRATE;
    assign slot_enable  = slot_running || !slot_start || up || dn;

    sg13g2_lgcp_1 slot_gate (.GCLK(slot_clk), .CLK(clk), .GATE(slot_enable));

    always_ff @(posedge slot_clk or negedge run_n) begin
        if (!run_n) begin
            slot_start <= 1'b1;
            up         <= 1'b0;
            dn         <= 1'b0;
        end else begin
            slot_start <= slot_running ? ~slot_start : 1'b1;
            up         <= pump && !therm[32];
            dn         <= pump &&  therm[32];
        end
    end

    assign clr_last_n = slot_start & clr_last_hold_n;

    // ---- Event clock -------------------------------------------------------

    // The sequencer and the output register share one gated clock, enabled
    // only on the edges where one of them can change. The sequencer holds
    // while preset is high, so the hold does not clock either of them.
    always_comb begin
        case (state)
            CALIBRATE: sequence_enable = conv || (slot_start && !decide);
            WAIT_FIRE: sequence_enable = fire || !conv;
            CONVERT:   sequence_enable = done || edge_count == LAST_EDGE;
            HOLD:      sequence_enable = !conv;
            default:   sequence_enable = 1'b1;
        endcase
    end

    assign event_enable = (released && sequence_enable) || result_load || (valid && !conv);

    sg13g2_lgcp_1 event_gate (.GCLK(event_clk), .CLK(clk), .GATE(event_enable));

    // ---- Reset synchroniser and preset hold --------------------------------

    // The synchroniser and the release flip-flop are clocked through a gate
    // behind the counter's that is open while preset is high, so the
    // synchroniser is clocked while rst_n is low and needs no free clock.
    sg13g2_lgcp_1 preset_gate (.GCLK(preset_clk), .CLK(count_clk), .GATE(preset));

    always_ff @(posedge preset_clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    // The coarse counter times the hold. preset falls on the 34th rising edge
    // after rst_n rises, two in the synchroniser and 32 of hold.
    always_ff @(posedge preset_clk or negedge run_n)
        if (!run_n)         released <= 1'b0;
        else if (!released) released <= (edge_count == PRESET_CYCLES - 9'd1);

    assign preset = ~released;

    // ---- Calibration and conversion sequence -------------------------------

    // A conversion is refused when fire arrives before the probe has been
    // cleared, or together with a conv that was never registered.
    assign refuse_now = fire && (state == PROBE || state == CLEAR || (state == CALIBRATE && conv));

    always_ff @(posedge event_clk or negedge run_n) begin
        if (!run_n) begin
            state     <= CALIBRATE;
            decide    <= 1'b0;
            resumed   <= 1'b0;
            refused   <= 1'b0;
            no_stop   <= 1'b0;
            read_wait <= 1'b0;
        end else if (released) begin
            case (state)

                // The first reference after a conversion is not decided.
                CALIBRATE: begin
                    if (refuse_now)
                        refused <= 1'b1;
                    if (slot_start && !decide) begin
                        decide  <= !resumed;
                        resumed <= 1'b0;
                    end
                    if (conv)
                        state <= PROBE;
                end

                // last reference in flight, sampled at the boundary unpumped
                PROBE: begin
                    if (refuse_now)
                        refused <= 1'b1;
                    if (slot_start)
                        state <= CLEAR;
                end

                CLEAR: begin
                    if (refused || refuse_now) state <= HOLD;
                    else                       state <= WAIT_FIRE;
                end

                WAIT_FIRE: begin
                    if (fire) begin
                        state <= CONVERT;
                    end else if (!conv) begin
                        state   <= CALIBRATE;
                        decide  <= 1'b0;
                        resumed <= 1'b1;
                    end
                end

                CONVERT: begin
                    if (done || edge_count == LAST_EDGE) begin
                        no_stop   <= ~done;
                        read_wait <= 1'b1;
                        state     <= READ;
                    end
                end

                READ: begin
                    read_wait <= 1'b0;
                    if (!read_wait)
                        state <= HOLD;
                end

                HOLD: begin
                    if (!conv) begin
                        state   <= CALIBRATE;
                        decide  <= 1'b0;
                        resumed <= 1'b1;
                        refused <= 1'b0;
                    end
                end

                default: state <= CALIBRATE;
            endcase
        end
    end

    // ---- Falling-edge controls ---------------------------------------------

    // cal and arm move on falling edges only, so that a rising clock edge
    // and never a control signal starts a pulse in interval_gen. A probe that
    // started on the edge that registered conv keeps them high for one more
    // cycle until it has ended, and latch 32 stays released until the probe
    // is sampled.
    assign calibrating = released && state == CALIBRATE;
    assign in_flight   = state == PROBE && !slot_start;
    assign armed       = (state == WAIT_FIRE && fire) || state == CONVERT || state == READ;

    assign falling_next = {calibrating || in_flight,
                           calibrating || in_flight || armed,
                           armed,
                           calibrating || state == PROBE || armed};

    assign falling_enable = falling_next != {cal, arm, clr_n, clr_last_hold_n};
    assign inverted_clk   = ~clk;

    sg13g2_lgcp_1 falling_gate (.GCLK(falling_clk), .CLK(inverted_clk), .GATE(falling_enable));

    always_ff @(posedge falling_clk or negedge run_n)
        if (!run_n) {cal, arm, clr_n, clr_last_hold_n} <= 4'b0000;
        else        {cal, arm, clr_n, clr_last_hold_n} <= falling_next;

    // ---- Coarse counter ----------------------------------------------------

    assign count_enable = !released
                          || (state == WAIT_FIRE && fire)
                          || (state == CONVERT && !done && edge_count != LAST_EDGE);

    sg13g2_lgcp_1 count_gate (.GCLK(count_clk), .CLK(clk), .GATE(count_enable));

    // Only the two low bits see every counted edge. The upper bits are
    // clocked through a second gate on the edges that carry into them or
    // clear the counter.
    always_ff @(posedge count_clk or negedge run_n)
        if (!run_n)                  count_low <= 2'd0;
        else if (state == WAIT_FIRE) count_low <= 2'd0;
        else                         count_low <= count_low + 2'd1;

    assign carry_enable = &count_low || state == WAIT_FIRE;

    sg13g2_lgcp_1 carry_gate (.GCLK(carry_clk), .CLK(count_clk), .GATE(carry_enable));

    always_ff @(posedge carry_clk or negedge run_n)
        if (!run_n)                  count_high <= 7'd0;
        else if (state == WAIT_FIRE) count_high <= 7'd0;
        else                         count_high <= count_high + 7'd1;

    assign edge_count = {count_high, count_low};

    // ---- Thermometer encoder -----------------------------------------------

    logic [32:1]        counted;
    logic [5:0]         ones;
    logic signed [15:0] full_code;

    // Latch 32 answers every reference in calibration. It reaches the adder
    // tree only while the latches are armed, which holds whenever a result
    // is loaded, so the tree stays quiet between conversions.
    assign counted = {therm[32] && clr_n, therm[31:1]};

    always_comb begin
        ones = '0;
        for (int i = 1; i <= 32; i++)
            ones = ones + {5'd0, counted[i]};
    end

    // Full width keeps the ninth counter bit, so Nc = 257 is told from a wrap.
    assign full_code = $signed({2'b00, edge_count, 5'd0}) - 16'sd1 - $signed({10'd0, ones});

    // ---- Output register ---------------------------------------------------

    assign result_load = (state == READ && !read_wait) || refuse_now;

    always_ff @(posedge event_clk or negedge run_n) begin
        if (!run_n) begin
            code  <= '0;
            valid <= 1'b0;
            ovf   <= 1'b0;
            err   <= 1'b0;
        end else if (!result_load) begin
            if (!conv) valid <= 1'b0;
        end else if (state != READ) begin
            code  <= '0;
            valid <= 1'b0;
            ovf   <= 1'b0;
            err   <= 1'b1;
        end else if (no_stop || full_code > 16'sd8191) begin
            code  <= 13'd8191;
            valid <= 1'b1;
            ovf   <= 1'b1;
            err   <= 1'b0;
        end else if (edge_count == 9'd0) begin
            code  <= '0;
            valid <= 1'b0;
            ovf   <= 1'b0;
            err   <= 1'b1;
        end else begin
            code  <= (full_code < 0) ? 13'd0 : full_code[12:0];
            valid <= 1'b1;
            ovf   <= 1'b0;
            err   <= 1'b0;
        end
    end

endmodule
