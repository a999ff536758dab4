// ----------------------------------------------------------------------------
// tdc_control_tb.sv   Self-checking testbench of the control around the line model
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module tdc_control_tb;

    localparam realtime PERIOD      = 5000.0;
    localparam realtime START_DELAY = 100.0;    // stop or clock edge to pulse rise
    localparam realtime OFFSET      = 30.0;     // Toff'
    localparam realtime CAPTURE     = 35.0;     // capture point before an edge
    localparam realtime RISE        = 200.0;    // rising-edge delay, one stage
    localparam realtime THRESHOLD   = 30.0;     // latch set threshold, mean
    localparam realtime MARGIN      = 5.0;      // reference width at tap 32 off its threshold
    localparam realtime DONE_DELAY  = 100.0;
    localparam realtime SEQ_DELAY   = 100.0;    // sequencer clock to output

    // ---- Device under test -------------------------------------------------

    logic        clk   = 1'b0;
    logic        rst_n;
    logic        conv  = 1'b0;
    logic        fire  = 1'b0;
    logic        done  = 1'b0;
    logic        pulse = 1'b0;
    logic [32:1] therm;
    logic [12:0] code;
    logic        valid, ovf, err, cal, arm, clr_n, clr_last_n, up, dn, preset;

    tdc_control dut (
        .clk(clk), .rst_n(rst_n), .conv(conv), .fire(fire), .done(done),
        .therm(therm), .code(code), .valid(valid), .ovf(ovf), .err(err),
        .cal(cal), .arm(arm), .clr_n(clr_n), .clr_last_n(clr_last_n),
        .up(up), .dn(dn), .preset(preset)
    );

    shrink_line_model line (
        .pulse(pulse), .clr_n(clr_n), .clr_last_n(clr_last_n), .q(therm)
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures       = 0;
    int reset_unknowns = 0;

    initial $timeformat(-12, 0, "", 0);

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0t ps: %s", $time, what);
    endtask

    // ---- Line parameters ---------------------------------------------------

    typedef enum {VANISH, SURVIVE, DITHER} outcome_t;

    outcome_t outcome       = VANISH;
    logic     line_survives = 1'b0;

    // The total shrink leaves a reference of one period plus the offset
    // MARGIN above or below latch 32's threshold at tap 32. Stages and
    // latches carry a fixed mismatch pattern, so codes are not ideal.
    task automatic set_line(input bit survive);
        real weight [1:32];
        real weight_sum, total, shrink;

        line_survives = survive;
        weight_sum    = 0.0;
        for (int j = 1; j <= 32; j++) begin
            weight[j]             = 1.0 + 0.015 * (((7 * j) % 5) - 2);
            weight_sum           += weight[j];
            line.rise_ps[j]       = RISE;
            line.threshold_ps[j]  = THRESHOLD + 1.5 * (((3 * j) % 5) - 2);
        end

        total = PERIOD + OFFSET - line.threshold_ps[32] + (survive ? -MARGIN : MARGIN);
        for (int j = 1; j <= 32; j++)
            line.shrink_ps[j] = total * weight[j] / weight_sum;

        // The model sets a latch whose tap the rising edge reaches while the
        // input is still high, so the expected counts below hold only while
        // each tap's rise delay covers its shrink and threshold.
        shrink = 0.0;
        for (int j = 1; j <= 32; j++) begin
            shrink += line.shrink_ps[j];
            if (j * RISE < shrink + line.threshold_ps[j])
                fail($sformatf("rise delay at tap %0d shorter than its shrink and threshold", j));
        end
    endtask

    task automatic set_outcome(input outcome_t next);
        outcome = next;
        if (next != DITHER) set_line(next == SURVIVE);
    endtask

    // Latches that a pulse of this width sets, from the line's parameters
    function automatic int expected_ones(input realtime width);
        real shrink;
        int  ones;
        shrink = 0.0;
        ones   = 0;
        for (int j = 1; j <= 32; j++) begin
            shrink += line.shrink_ps[j];
            if (width - shrink <= line.threshold_ps[j]) break;
            ones = j;
        end
        return ones;
    endfunction

    function automatic realtime line_rise();
        line_rise = 0.0;
        for (int j = 1; j <= 32; j++) line_rise += line.rise_ps[j];
    endfunction

    // ---- Interval generator ------------------------------------------------

    logic    reference_phase = 1'b0;
    logic    stop_taken      = 1'b0;
    int      references      = 0;
    realtime last_reference  = -1.0e9;
    realtime last_survivor   = -1.0e9;
    realtime laser_edge      = 0.0;
    int      stop_edges      = -1;
    int      stop_ones       = -1;
    event    reference_started;

    // Rising clock edges lie at PERIOD/2 + n PERIOD. A stop closer to an
    // edge than the capture point is ended by the next edge.
    function automatic realtime ending_edge(input realtime stop);
        return PERIOD / 2 + PERIOD * $ceil((stop + CAPTURE - PERIOD / 2) / PERIOD);
    endfunction

    // Nc of a stop given from the laser edge
    function automatic int edges_after_laser(input realtime stop_time);
        return int'($ceil((stop_time + CAPTURE) / PERIOD));
    endfunction

    task automatic send_pulse(input realtime start, input realtime end_edge);
        fork
            begin
                #(start + START_DELAY - $realtime) pulse = 1'b1;
                #(end_edge + START_DELAY + OFFSET - $realtime) pulse = 1'b0;
            end
        join_none
    endtask

    task automatic launch_reference();
        references++;
        last_reference = $realtime;
        if (outcome == DITHER) set_line(!line_survives);
        -> reference_started;
        send_pulse($realtime, $realtime + PERIOD);
        fork
            begin
                #(START_DELAY + line_rise());
                if (!clr_last_n) fail("latch 32 still cleared when a reference reaches it");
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

    always @(posedge therm[32]) last_survivor = $realtime;

    // The first stop while armed is taken. done follows the ending edge.
    task automatic stop_at(input realtime when);
        realtime end_edge;
        #(when - $realtime);
        if (cal || !arm || stop_taken) return;
        stop_taken = 1'b1;
        end_edge   = ending_edge(when);
        stop_edges = int'((end_edge - laser_edge) / PERIOD);
        stop_ones  = expected_ones(end_edge - when + OFFSET);
        send_pulse(when, end_edge);
        fork
            begin
                #(end_edge - $realtime + DONE_DELAY);
                if (arm) done = 1'b1;
            end
        join_none
    endtask

    always @(negedge arm) begin
        done       = 1'b0;
        stop_taken = 1'b0;
    end

    // ---- Protocol monitors -------------------------------------------------

    // The flow times the thermometer and the clr_n mask into the output
    // register over two cycles. Hold that assumption: at every result load
    // both must have been steady since 2.5 ns after the edge two before it.
    localparam realtime READ_SETTLE = 2 * PERIOD - 2500.0;
    realtime read_inputs_changed = 0.0;

    always @(therm or clr_n) read_inputs_changed = $realtime;

    // The load is sampled half a cycle ahead, clear of the edge's own updates.
    logic read_load_next = 1'b0;
    int   read_loads     = 0;

    always @(negedge clk) read_load_next = dut.result_load && dut.state == dut.READ;

    always @(posedge clk)
        if (read_load_next) begin
            read_loads++;
            if ($realtime - read_inputs_changed < READ_SETTLE)
                fail($sformatf("thermometer or clr_n moved %.0f ps before a result load",
                               $realtime - read_inputs_changed));
        end

    realtime up_rise, dn_rise;
    realtime last_edge = 0.0;
    logic    latch_32_before;

    always @(posedge clk) last_edge = $realtime;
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

    // ---- Conversions -------------------------------------------------------

    // The expected result follows from the ending edge and the latches that
    // the line's parameters set, as code = 32 (Nc - 1) + 31 - k.
    task automatic check_result(input realtime stop_time, input bit no_stop, input bit refused);
        int expected, full;
        bit expected_ovf;

        if (refused || (!no_stop && stop_edges <= 0)) begin
            if (!err || valid)
                fail($sformatf("stop %.3f ns: expected err alone, got err %b valid %b",
                               stop_time / 1000.0, err, valid));
            return;
        end

        full         = no_stop ? 0 : 32 * (stop_edges - 1) + 31 - stop_ones;
        expected_ovf = no_stop || full > 8191;
        expected     = expected_ovf ? 8191 : (full < 0 ? 0 : full);
        if (!valid || err) begin
            fail($sformatf("stop %.3f ns: valid %b err %b", stop_time / 1000.0, valid, err));
        end else if (code != expected || ovf != expected_ovf) begin
            fail($sformatf("stop %.3f ns, Nc %0d, k %0d: code %0d ovf %b, expected %0d ovf %b",
                           stop_time / 1000.0, stop_edges, stop_ones, code, ovf, expected, expected_ovf));
        end
    endtask

    int conversions = 0;

    // Converts one stop with conv raised lead cycles before the laser edge.
    // phase 0 raises conv on the edge that starts a reference, phase 1 one
    // cycle later. follow raises conv at once, with no slot since the last
    // conversion.
    task automatic convert(input realtime stop_time, input bit no_stop, input int lead,
                           input bit phase, input bit drop_conv_at_done, input bit refused,
                           input bit follow);
        realtime result_time;
        bit      expect_err;

        conversions++;
        stop_edges = -1;
        stop_ones  = -1;
        expect_err = refused || (!no_stop && edges_after_laser(stop_time) <= 0);
        if (expect_err && err) fail("err already set before a conversion expected to set it");
        $display("%0t ps: convert %.3f ns lead %0d phase %0d", $time, stop_time / 1000.0, lead, phase);
        if (!follow) begin
            wait (cal);
            @(reference_started);
            @(reference_started);
            if (phase) @(posedge clk);
        end

        #SEQ_DELAY conv = 1'b1;
        repeat (lead - 1) @(posedge clk);
        laser_edge = $realtime + PERIOD;
        if (!no_stop)
            fork stop_at(laser_edge + stop_time); join_none
        if (drop_conv_at_done)
            fork begin @(posedge done); #SEQ_DELAY conv = 1'b0; end join_none
        #SEQ_DELAY fire = 1'b1;
        @(posedge clk);
        #SEQ_DELAY fire = 1'b0;

        if (refused)      result_time = laser_edge;
        else if (no_stop) result_time = laser_edge + 260 * PERIOD;
        else              result_time = laser_edge + (edges_after_laser(stop_time) + 3) * PERIOD;

        if (result_time > $realtime) begin
            #(result_time - $realtime - 1.0);
            if (valid) fail("valid before the result edge");
            #2.0;
        end
        check_result(stop_time, no_stop, refused);
        $display("%0t ps: code %0d valid %b ovf %b err %b, Nc %0d k %0d", $time, code, valid, ovf, err,
                 stop_edges, stop_ones);

        if (!drop_conv_at_done) begin
            repeat (2) @(posedge clk);
            #1 if (valid !== !expect_err) fail("valid not held while conv is high");
            #SEQ_DELAY conv = 1'b0;
        end
        @(posedge clk) #1;
        if (valid) fail("valid held after conv fell");
    endtask

    // ---- Unknown outputs ---------------------------------------------------

    logic reset_applied = 1'b0;

    function automatic int unknown_outputs();
        logic [22:0] outputs;
        int          count;
        outputs = {code, valid, ovf, err, cal, arm, clr_n, clr_last_n, up, dn, preset};
        count   = 0;
        foreach (outputs[i]) if ($isunknown(outputs[i])) count++;
        return count;
    endfunction

    // Every unknown output bit after the first reset counts, at every edge.
    always @(clk) begin
        int count;
        if (reset_applied) begin
            count = unknown_outputs();
            if (count != 0) begin
                reset_unknowns += count;
                $display("UNKNOWN %0t ps: %0d output bits", $time, count);
            end
        end
    end

    // ---- Power-up ----------------------------------------------------------

    // preset falls on the 34th rising edge after rst_n rises, two in the
    // synchroniser and 32 of hold.
    localparam int RELEASE_EDGE = 34;

    task automatic power_up();
        int references_before;

        rst_n = 1'b0;
        #1;
        reset_applied = 1'b1;
        reset_unknowns += unknown_outputs();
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

    // The model sets its defaults at time zero, so the line is set after it.
    initial #1 set_outcome(VANISH);

    initial begin
        power_up();

        // calibration decisions from the line's shrink
        set_outcome(VANISH);
        up_count = 0; dn_count = 0;
        repeat (20) @(posedge clk);
        if (up_count < 9 || dn_count != 0) fail($sformatf("vanished references gave up %0d dn %0d", up_count, dn_count));
        set_outcome(SURVIVE);
        repeat (2) @(posedge clk);
        up_count = 0; dn_count = 0;
        repeat (20) @(posedge clk);
        if (dn_count < 9 || up_count != 0) fail($sformatf("survivors gave up %0d dn %0d", up_count, dn_count));

        // dither at lock
        set_outcome(DITHER);
        repeat (2) @(posedge clk);
        up_count = 0; dn_count = 0;
        repeat (100) @(posedge clk);
        if (up_count < 24 || dn_count < 24 || up_count - dn_count > 1 || dn_count - up_count > 1)
            fail($sformatf("dither gave up %0d dn %0d", up_count, dn_count));

        // codes across the range
        //        stop          none lead phase drop refused follow
        convert(50.0,          0,   5,   0,    0,   0,      0);
        convert(640_300.0,     0,   5,   1,    0,   0,      0);
        convert(2_345.0,       0,   5,   1,    0,   0,      0);
        convert(5_001.0,       0,   5,   1,    0,   0,      0);

        // ends of the range
        convert(1_279_950.0,   0,   6,   0,    0,   0,      0);
        if (stop_edges != 256 || stop_ones != 0) fail("1279.95 ns not ended by edge 256 with k = 0");
        convert(1_279_990.0,   0,   5,   0,    0,   0,      0);
        if (stop_edges != 257 || stop_ones != 32) fail("1279.99 ns did not reach Nc = 257 with k = 32");
        convert(1_280_050.0,   0,   6,   1,    0,   0,      0);
        convert(0.0,           1,   5,   1,    0,   0,      0);

        // stops before the laser edge and inside the capture window
        convert(-300.0,        0,   5,   0,    0,   0,      0);
        convert(-10.0,         0,   5,   1,    0,   0,      0);
        if (stop_edges != 1 || stop_ones != 32) fail("-0.01 ns not ended by edge 1 with k = 32");
        convert(4_999.0,       0,   5,   0,    0,   0,      0);
        if (stop_edges != 2) fail("4.999 ns not ended by edge 2");

        // late conv, then conv dropped in the cycle of done
        convert(7_000.0,       0,   2,   0,    0,   1,      0);
        convert(7_000.0,       0,   4,   0,    0,   0,      0);
        convert(7_000.0,       0,   4,   1,    0,   1,      0);
        convert(12_345.0,      0,   5,   0,    1,   0,      0);

        // back-to-back conversions
        convert(20_400.0,      0,   5,   0,    0,   0,      1);
        convert(333_333.0,     0,   5,   0,    0,   0,      1);
        convert(9_990.0,       0,   5,   0,    1,   0,      0);
        convert(1_000_100.0,   0,   5,   0,    0,   0,      1);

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
        if (read_loads == 0) fail("no result load was checked for a settled thermometer");

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

    // A time-out is a failure, and the figures are still printed.
    initial begin
        #(400_000_000);
        fail("time-out");
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
