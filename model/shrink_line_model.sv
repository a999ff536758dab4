// ----------------------------------------------------------------------------
// shrink_line_model.sv   Real-number model of the line and its latches
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module shrink_line_model (
    input  logic        pulse,
    input  logic        clr_n,
    input  logic        clr_last_n,
    output logic [32:1] q
);

    // ---- Stage and latch parameters ----------------------------------------

    // Stage j delays the rising edge by rise_ps[j] and narrows the pulse by
    // shrink_ps[j]. Latch j sets when the width that reaches it exceeds
    // threshold_ps[j]. A parent sets these, or calls load().
    real rise_ps      [1:32];
    real shrink_ps    [1:32];
    real threshold_ps [1:32];

    initial begin
        for (int j = 1; j <= 32; j++) begin
            rise_ps[j]      = 200.0;
            shrink_ps[j]    = 5000.0 / 32.0;
            threshold_ps[j] = 0.0;
        end
    end

    // One line a stage: "j rise_ps shrink_ps threshold_ps"
    task automatic load(input string path);
        int  file, j, count;
        real rise, shrink, threshold;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "shrink_line_model: cannot open %s", path);
        count = 0;
        while ($fscanf(file, "%d %f %f %f\n", j, rise, shrink, threshold) == 4) begin
            if (j < 1 || j > 32) $fatal(1, "shrink_line_model: stage %0d in %s", j, path);
            rise_ps[j]      = rise;
            shrink_ps[j]    = shrink;
            threshold_ps[j] = threshold;
            count++;
        end
        $fclose(file);
        if (count != 32) $fatal(1, "shrink_line_model: %0d stages in %s, expected 32", count, path);
    endtask

    // ---- Pulse propagation -------------------------------------------------

    realtime rise_time = 0.0;
    realtime fall_time = 0.0;

    always @(posedge pulse) begin
        rise_time = $realtime;
        propagate(rise_time);
    end

    // The width that each tap sees, for benches that compare the line's
    // shrink with transistors. Taps that the pulse does not reach keep a
    // width at or below zero.
    real tap_width_ps [1:32];

    always @(negedge pulse) begin
        real shrink;
        fall_time = $realtime;
        shrink    = 0.0;
        for (int j = 1; j <= 32; j++) begin
            shrink += shrink_ps[j];
            tap_width_ps[j] = fall_time - rise_time - shrink;
        end
    end

    // The rising edge reaches tap j after the summed rise delays. If the
    // input is still high then, the pulse is surely wider than any
    // threshold there; otherwise its width at tap j is the input width less
    // the summed shrink. A fall in this same time step may not have been
    // recorded yet, so a stale fall time counts as now.
    task automatic propagate(input realtime start);
        realtime arrival, shrink, fall;
        arrival = start;
        shrink  = 0.0;
        for (int j = 1; j <= 32; j++) begin
            arrival += rise_ps[j];
            shrink  += shrink_ps[j];
            #(arrival - $realtime);
            if (start != rise_time) return;
            if (!pulse) begin
                fall = (fall_time >= start) ? fall_time : $realtime;
                if (fall - start - shrink <= threshold_ps[j]) return;
            end
            set_latch(j);
        end
    endtask

    function automatic void set_latch(input int j);
        if (j == 32 ? clr_last_n : clr_n) q[j] = 1'b1;
    endfunction

    // ---- Clears ------------------------------------------------------------

    // Latches 1 to 31 clear as levels. Latch 32 is set-dominant, so a set
    // counts only while its clear is released.
    initial q = '0;
    always @* if (!clr_n)      q[31:1] = '0;
    always @* if (!clr_last_n) q[32]   = 1'b0;

endmodule
