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
        DRAIN     = 3'd1,
        WAIT_FIRE = 3'd2,
        CONVERT   = 3'd3,
        READ      = 3'd4,
        HOLD      = 3'd5
    } state_t;

    localparam logic [8:0] LAST_EDGE = 9'd257;

    state_t      state;
    logic [1:0]  reset_sync;
    logic        run_n;
    logic        slot_start;
    logic        reference_pending;
    logic        refused;
    logic        no_stop;
    logic        read_wait;
    logic        clr_last_slot_n;
    logic        clr_last_hold_n;
    logic [8:0]  edge_count;
    logic        count_enable;
    logic        count_clk;
    logic        result_load;
    logic        result_enable;
    logic        result_clk;
    logic        refuse_now;
    logic        in_flight;
    logic        armed;

    // ---- Reset synchroniser ------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run_n  = reset_sync[1];
    assign preset = ~run_n;

    // ---- Calibration and conversion sequence -------------------------------

    // A conversion is refused when fire arrives before the last slot has
    // drained, or together with a conv that was never registered.
    assign refuse_now = fire && ((state == DRAIN) || (state == CALIBRATE && conv));

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state             <= CALIBRATE;
            slot_start        <= 1'b1;
            reference_pending <= 1'b0;
            refused           <= 1'b0;
            no_stop           <= 1'b0;
            read_wait         <= 1'b0;
            clr_last_slot_n   <= 1'b0;
            up                <= 1'b0;
            dn                <= 1'b0;
        end else begin
            case (state)

                // slot edges E0 and E1
                CALIBRATE, DRAIN: begin
                    if (refuse_now)
                        refused <= 1'b1;

                    if (slot_start) begin
                        if (reference_pending) begin
                            up <= ~therm[32];
                            dn <=  therm[32];
                        end
                        reference_pending <= (state == CALIBRATE);
                        clr_last_slot_n   <= 1'b0;
                        slot_start        <= 1'b0;
                    end else begin
                        up <= 1'b0;
                        dn <= 1'b0;
                        if (state == DRAIN && !reference_pending) begin
                            if (refused || refuse_now) state <= HOLD;
                            else                       state <= WAIT_FIRE;
                            clr_last_slot_n <= 1'b1;
                        end else begin
                            clr_last_slot_n <= 1'b1;
                            slot_start      <= 1'b1;
                        end
                    end

                    if (state == CALIBRATE && conv)
                        state <= DRAIN;
                end

                WAIT_FIRE: begin
                    if (fire) begin
                        state <= CONVERT;
                    end else if (!conv) begin
                        state             <= CALIBRATE;
                        slot_start        <= 1'b1;
                        reference_pending <= 1'b0;
                        clr_last_slot_n   <= 1'b0;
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
                    refused <= 1'b0;
                    if (!conv) begin
                        state             <= CALIBRATE;
                        slot_start        <= 1'b1;
                        reference_pending <= 1'b0;
                        clr_last_slot_n   <= 1'b0;
                    end
                end

                default: state <= CALIBRATE;
            endcase
        end
    end

    // ---- Falling-edge controls ---------------------------------------------

    // cal and arm move on falling edges only, so that a rising clock edge
    // and never a control signal starts a pulse in interval_gen. A reference
    // that started on the edge that registered conv keeps them high for one
    // more cycle until it has ended.
    assign in_flight = (state == DRAIN) && !slot_start && reference_pending;
    assign armed     = (state == WAIT_FIRE && fire) || state == CONVERT || state == READ;

    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) begin
            cal             <= 1'b0;
            arm             <= 1'b0;
            clr_n           <= 1'b0;
            clr_last_hold_n <= 1'b0;
        end else begin
            cal             <= (state == CALIBRATE) || in_flight;
            arm             <= (state == CALIBRATE) || in_flight || armed;
            clr_n           <= armed;
            clr_last_hold_n <= (state == CALIBRATE) || (state == DRAIN && reference_pending) || armed;
        end
    end

    assign clr_last_n = clr_last_slot_n & clr_last_hold_n;

    // ---- Coarse counter ----------------------------------------------------

    assign count_enable = (state == WAIT_FIRE && fire)
                          || (state == CONVERT && !done && edge_count != LAST_EDGE);

    sg13g2_lgcp_1 count_gate (.GCLK(count_clk), .CLK(clk), .GATE(count_enable));

    always_ff @(posedge count_clk or negedge run_n)
        if (!run_n)                  edge_count <= 9'd0;
        else if (state == WAIT_FIRE) edge_count <= 9'd0;
        else                         edge_count <= edge_count + 9'd1;

    // ---- Thermometer encoder -----------------------------------------------

    logic [5:0]         ones;
    logic signed [15:0] full_code;

    always_comb begin
        ones = '0;
        for (int i = 1; i <= 32; i++)
            ones = ones + {5'd0, therm[i]};
    end

    // Full width keeps the ninth counter bit, so Nc = 257 is told from a wrap.
    assign full_code = $signed({2'b00, edge_count, 5'd0}) - 16'sd1 - $signed({10'd0, ones});

    // ---- Output register ---------------------------------------------------

    assign result_load   = (state == READ && !read_wait) || refuse_now;
    assign result_enable = result_load || (valid && !conv);

    sg13g2_lgcp_1 result_gate (.GCLK(result_clk), .CLK(clk), .GATE(result_enable));

    always_ff @(posedge result_clk or negedge run_n) begin
        if (!run_n) begin
            code  <= '0;
            valid <= 1'b0;
            ovf   <= 1'b0;
            err   <= 1'b0;
        end else if (!result_load) begin
            valid <= 1'b0;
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
