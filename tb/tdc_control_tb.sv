// ----------------------------------------------------------------------------
// tdc_control_tb.sv   Self-checking testbench of the conversion control
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module tdc_control_tb;

    localparam realtime PERIOD     = 5000.0;
    localparam realtime SHRINK     = PERIOD / 32.0;
    localparam realtime TAP_DELAY  = 200.0;     // rising edge, one stage
    localparam realtime DONE_DELAY = 100.0;
    localparam realtime SEQ_DELAY  = 100.0;     // sequencer clock to output
    localparam realtime WINDOW     = 20.0;      // end flip-flop window

    // ---- Device under test -------------------------------------------------

    logic        clk = 1'b0;
    logic        rst_n;
    logic        conv = 1'b0;
    logic        fire = 1'b0;
    logic        done = 1'b0;
    logic [32:1] therm = '0;
    logic [12:0] code;
    logic        valid, ovf, err, cal, arm, clr_n, clr_last_n, up, dn, preset;

    tdc_control dut (
        .clk(clk), .rst_n(rst_n), .conv(conv), .fire(fire), .done(done),
        .therm(therm), .code(code), .valid(valid), .ovf(ovf), .err(err),
        .cal(cal), .arm(arm), .clr_n(clr_n), .clr_last_n(clr_last_n),
        .up(up), .dn(dn), .preset(preset)
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures       = 0;
    int reset_unknowns = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0t ps: %s", $time, what);
    endtask

    // ---- Interval generator and line model ---------------------------------

    logic    reference_phase = 1'b0;
    logic    survivor        = 1'b0;   // outcome of every reference
    logic    dither          = 1'b0;   // survivor alternates, as at lock
    logic    stop_taken      = 1'b0;
    int      references      = 0;
    realtime last_reference  = -1.0e9;
    realtime last_survivor   = -1.0e9;
    realtime last_edge       = 0.0;
    realtime laser_edge      = 0.0;
    event    reference_started;

    always @(posedge clk) last_edge = $realtime;

    // Latches follow their clears as levels. Latch 32 is set-dominant, so
    // only a set that arrives while the clear is released counts.
    always @* if (!clr_n)      therm[31:1] = '0;
    always @* if (!clr_last_n) therm[32]   = 1'b0;

    task automatic launch_reference();
        references++;
        last_reference = $realtime;
        if (dither) survivor = ~survivor;
        -> reference_started;
        fork
            for (int tap = 1; tap <= 32; tap++) begin
                #(TAP_DELAY);
                if (tap == 32) begin
                    if (!clr_last_n) begin
                        fail("latch 32 still cleared when a reference reaches it");
                    end else if (survivor) begin
                        therm[32]     = 1'b1;
                        last_survivor = $realtime;
                    end
                end else if (clr_n) begin
                    therm[tap] = 1'b1;
                end
            end
        join_none
    endtask

    always @(posedge clk) begin
        if (cal && arm) begin
            if (!reference_phase) launch_reference();
            reference_phase <= ~reference_phase;
        end else begin
            reference_phase <= 1'b0;
        end
    end

    // A stop inside the window before an edge ends on the following edge.
    task automatic stop_at(input realtime when, input bit late);
        realtime width, end_edge;
        int      ones;
        #(when - $realtime);
        if (cal || !arm || stop_taken) return;
        stop_taken = 1'b1;
        end_edge = last_edge + PERIOD;
        if (late) end_edge += PERIOD;
        width = end_edge - when;
        ones  = (width / SHRINK >= 32.0) ? 32 : int'($floor(width / SHRINK));
        fork
            begin
                #(end_edge - $realtime + DONE_DELAY);
                if (arm) done = 1'b1;
            end
            for (int tap = 1; tap <= ones; tap++) begin
                #(TAP_DELAY);
                if (tap == 32 ? clr_last_n : clr_n) therm[tap] = 1'b1;
            end
        join_none
    endtask

    always @(negedge arm) begin
        done       = 1'b0;
        stop_taken = 1'b0;
    end

    // ---- Protocol monitors -------------------------------------------------

    realtime up_rise, dn_rise;
    logic    decision_seen;
    logic    latch_32_before;

    always @(posedge clk) latch_32_before = therm[32];

    always @(cal or arm)
        if ($time > 0 && clk !== 1'b0) fail("cal or arm moved while clk was high");

    always @(negedge cal)
        if ($realtime - last_reference <= PERIOD) fail("cal fell while a reference was in flight");

    always @(posedge up) begin
        up_rise = $realtime;
        if (latch_32_before !== 1'b0) fail("up after a survivor");
        if ($realtime != last_edge) fail("up rose off a clock edge");
    end

    always @(posedge dn) begin
        dn_rise = $realtime;
        if (latch_32_before !== 1'b1) fail("dn after a vanished reference");
        if ($realtime != last_edge) fail("dn rose off a clock edge");
    end

    always @(negedge up) if ($time > 0 && $realtime - up_rise != PERIOD) fail("up not one period");
    always @(negedge dn) if ($time > 0 && $realtime - dn_rise != PERIOD) fail("dn not one period");

    // Latch 32 must hold each reference's outcome until the slot ends.
    always @(negedge clr_last_n)
        if (rst_n && $realtime > last_reference && $realtime < last_reference + 2 * PERIOD)
            fail("latch 32 cleared before its reference's slot ended");

    always @(posedge clr_last_n) begin
        #1;
        if (!cal && !arm) fail("latch 32 released between calibration and conversion");
    end

    int cleared_survivors = 0;

    always @(posedge arm) begin
        realtime rise;
        rise = $realtime;
        #1;
        if (!cal) begin
            if (!clr_n || !clr_last_n) fail("latches still cleared when arm rose");
            if (therm !== '0) fail("a latch still set when arm rose");
            if (laser_edge - rise != PERIOD / 2) fail("arm did not rise half a period before the laser edge");
            if (laser_edge - last_reference < 4 * PERIOD) fail("last reference too close to the laser edge");
            if (up || dn) fail("correction still running when arm rose");
            if (last_survivor > last_reference) cleared_survivors++;
        end
    end

    // ---- Decision monitor --------------------------------------------------

    // Every reference is pumped at the end of its slot, except the probe
    // before a conversion and the first reference after one. The first
    // reference after the preset is decided.
    logic [4:0] started         = '0;     // bit n: a reference started n edges ago
    logic       first_reference = 1'b1;
    int         probes          = 0;

    always @(posedge clk) begin
        logic expected;
        #1;
        started = {started[3:0], last_reference == $realtime - 1.0};
        if (preset !== 1'b0) begin
            started         = '0;
            first_reference = 1'b1;
        end

        expected = started[2] && started[0] && (started[4] || first_reference);
        if ((up || dn) !== expected)
            fail(expected ? "reference not decided" : "decision outside a decided slot");

        if (started[2]) begin
            if (!started[0]) probes++;
            first_reference = 1'b0;
        end
    end

    // ---- Sequencer ---------------------------------------------------------

    task automatic check_result(input realtime stop_time, input bit no_stop, input bit expect_err);
        int expected;
        bit expected_ovf;
        expected_ovf = no_stop || stop_time >= 256 * PERIOD;
        expected     = expected_ovf ? 8191 : int'($floor(stop_time / SHRINK));
        if (expected < 0) expected = 0;
        if (expect_err) begin
            if (!err || valid)
                fail($sformatf("stop %.2f ns: expected err alone, got err %b valid %b",
                               stop_time / 1000.0, err, valid));
        end else if (!valid || err) begin
            fail($sformatf("stop %.2f ns: valid %b err %b", stop_time / 1000.0, valid, err));
        end else if (code != expected || ovf != expected_ovf) begin
            fail($sformatf("stop %.2f ns: code %0d ovf %b, expected %0d ovf %b",
                           stop_time / 1000.0, code, ovf, expected, expected_ovf));
        end
    endtask

    int conversions = 0;

    // Converts one stop with conv raised lead cycles before the laser edge.
    // phase 0 raises conv on the edge that starts a reference, phase 1 one
    // cycle later. late puts the stop inside the end flip-flop's window.
    task automatic convert(input realtime stop_time, input bit no_stop, input int lead,
                           input bit phase, input bit late, input bit drop_conv_at_done,
                           input bit expect_err, input bit refused);
        realtime result_time;
        int      end_edges;

        conversions++;
        if (expect_err && err) fail("err already set before a conversion expected to set it");
        $display("%0t ps: convert %.3f ns lead %0d phase %0d", $time, stop_time / 1000.0, lead, phase);
        wait (cal);
        @(reference_started);
        @(reference_started);
        if (phase) @(posedge clk);

        #SEQ_DELAY conv = 1'b1;
        repeat (lead - 1) @(posedge clk);
        laser_edge = $realtime + PERIOD;
        if (!no_stop)
            fork stop_at(laser_edge + stop_time, late); join_none
        if (drop_conv_at_done)
            fork begin @(posedge done); #SEQ_DELAY conv = 1'b0; end join_none
        #SEQ_DELAY fire = 1'b1;
        @(posedge clk);
        #SEQ_DELAY fire = 1'b0;

        end_edges = int'($floor(stop_time / PERIOD)) + 1 + late;
        if (refused)      result_time = laser_edge;
        else if (no_stop) result_time = laser_edge + 260 * PERIOD;
        else              result_time = laser_edge + (end_edges + 3) * PERIOD;

        if (result_time > $realtime) begin
            #(result_time - $realtime - 1.0);
            if (valid) fail("valid before the result edge");
            #2.0;
        end
        check_result(stop_time, no_stop, expect_err);

        if (!drop_conv_at_done) begin
            repeat (2) @(posedge clk);
            #1 if (valid !== !expect_err) fail("valid not held while conv is high");
            #SEQ_DELAY conv = 1'b0;
        end
        @(posedge clk) #1;
        if (valid) fail("valid held after conv fell");
    endtask

    // ---- Unknown outputs ---------------------------------------------------

    function automatic int unknown_outputs();
        logic [22:0] outputs;
        int          count;
        outputs = {code, valid, ovf, err, cal, arm, clr_n, clr_last_n, up, dn, preset};
        count   = 0;
        foreach (outputs[i]) if ($isunknown(outputs[i])) count++;
        return count;
    endfunction

    always @(posedge clk) if ($time > 0 && unknown_outputs() != 0) fail("unknown output");

    // ---- Power-up ----------------------------------------------------------

    // preset falls on the 34th rising edge after rst_n rises, two in the
    // synchroniser and 32 of hold.
    localparam int RELEASE_EDGE = 34;

    task automatic power_up();
        int references_before;

        rst_n = 1'b0;
        #1;
        if (!preset || cal || arm || up || dn || clr_n || clr_last_n)
            fail("rst_n did not raise preset and stop the slots at once");
        #(3 * PERIOD);
        reset_unknowns += unknown_outputs();
        if (!preset || cal || arm || up || dn || clr_n || clr_last_n || valid || err || ovf || code != 0)
            fail("outputs not at their reset values");

        @(negedge clk) rst_n = 1'b1;
        references_before = references;
        for (int edge_index = 1; edge_index <= RELEASE_EDGE; edge_index++) begin
            @(posedge clk) #1;
            reset_unknowns += unknown_outputs();
            if (preset !== (edge_index < RELEASE_EDGE))
                fail($sformatf("preset %b after edge %0d of the hold", preset, edge_index));
            if (cal || arm || up || dn || clr_n || clr_last_n || references != references_before)
                fail($sformatf("slot or pump activity at edge %0d of the hold", edge_index));
        end

        // first slot after the release
        @(posedge clk) #1;
        if (references != references_before + 1) fail("no reference at the first edge after the release");
        repeat (2) @(posedge clk);
        #1 if (!up && !dn) fail("first slot after the release not decided");
    endtask

    // ---- Test sequence -----------------------------------------------------

    int references_before, up_count, dn_count;

    always @(posedge up) up_count++;
    always @(posedge dn) dn_count++;

    initial begin
        power_up();

        // calibration decisions
        survivor = 1'b0;
        up_count = 0; dn_count = 0;
        repeat (20) @(posedge clk);
        if (up_count < 9 || dn_count != 0) fail($sformatf("vanished references gave up %0d dn %0d", up_count, dn_count));
        survivor = 1'b1;
        repeat (2) @(posedge clk);
        up_count = 0; dn_count = 0;
        repeat (20) @(posedge clk);
        if (dn_count < 9 || up_count != 0) fail($sformatf("survivors gave up %0d dn %0d", up_count, dn_count));

        // dither at lock
        dither = 1'b1;
        repeat (2) @(posedge clk);
        up_count = 0; dn_count = 0;
        repeat (100) @(posedge clk);
        if (up_count < 24 || dn_count < 24 || up_count - dn_count > 1 || dn_count - up_count > 1)
            fail($sformatf("dither gave up %0d dn %0d", up_count, dn_count));

        // codes across the range
        //        stop          none lead phase late drop  err refused
        convert(50.0,          0,   5,   0,    0,   0,    0,  0);
        convert(640_300.0,     0,   5,   1,    0,   0,    0,  0);
        convert(1_279_950.0,   0,   6,   0,    0,   0,    0,  0);
        convert(1_280_050.0,   0,   6,   1,    0,   0,    0,  0);
        convert(1_279_990.0,   0,   5,   0,    1,   0,    0,  0);
        convert(0.0,           1,   5,   1,    0,   0,    0,  0);
        convert(-300.0,        0,   5,   0,    0,   0,    1,  0);
        convert(-10.0,         0,   5,   1,    1,   0,    0,  0);
        convert(2_345.0,       0,   5,   1,    0,   0,    0,  0);
        convert(4_999.0,       0,   5,   0,    0,   0,    0,  0);
        convert(5_001.0,       0,   5,   1,    0,   0,    0,  0);

        // late conv, then conv dropped in the cycle of done
        convert(7_000.0,       0,   2,   0,    0,   0,    1,  1);
        convert(7_000.0,       0,   4,   0,    0,   0,    0,  0);
        convert(7_000.0,       0,   4,   1,    0,   0,    1,  1);
        convert(12_345.0,      0,   5,   0,    0,   1,    0,  0);

        // calibration resumes
        references_before = references;
        repeat (12) @(posedge clk);
        if (references - references_before < 5) fail("calibration did not resume");

        // reset while a conversion waits for fire
        @(reference_started);
        #SEQ_DELAY conv = 1'b1;
        repeat (6) @(posedge clk);
        if (cal || arm) fail("no conversion pending before the reset");
        #SEQ_DELAY conv = 1'b0;
        power_up();

        if (probes != conversions + 1)
            fail($sformatf("%0d probes for %0d conversions", probes, conversions + 1));
        if (cleared_survivors == 0) fail("no probe set latch 32 before a conversion");

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        if (failures != 0 || reset_unknowns != 0) $fatal(1, "tdc_control_tb failed");
        $finish;
    end

    initial begin
        #(400_000_000);
        fail("time-out");
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $fatal(1, "tdc_control_tb timed out");
    end

endmodule
