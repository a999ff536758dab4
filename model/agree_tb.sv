// ----------------------------------------------------------------------------
// agree_tb.sv   Model line shrink at one fixed vbias
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module agree_tb;

    logic        pulse      = 1'b0;
    logic        clr_n      = 1'b1;
    logic        clr_last_n = 1'b1;
    logic [32:1] q;

    line_table        stages();
    shrink_line_model line (.pulse(pulse), .clr_n(clr_n), .clr_last_n(clr_last_n), .q(q));

    initial begin
        string path;
        real   vbias, width, total;
        int    first, last;

        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "agree_tb: no +parameters=FILE");
        stages.load(path);
        vbias = stages.setting(path, "vbias_v");
        width = stages.setting(path, "width_ps");
        first = $rtoi(stages.setting(path, "first_tap"));
        last  = $rtoi(stages.setting(path, "last_tap"));
        if (first < 1 || last > 32 || last <= first) $fatal(1, "agree_tb: taps %0d to %0d", first, last);

        // nominal line at the fixed vbias
        for (int j = 1; j <= 32; j++) begin
            line.shrink_ps[j]    = stages.shrink_ps(vbias);
            line.rise_ps[j]      = stages.rise_ps(vbias);
            line.threshold_ps[j] = 0.0;
        end

        // one wide pulse
        #1000.0 pulse = 1'b1;
        #(width) pulse = 1'b0;
        #(40000.0);

        total = line.tap_width_ps[first] - line.tap_width_ps[last];
        if (line.tap_width_ps[last] <= 0.0) $fatal(1, "agree_tb: the pulse dies before tap %0d", last);
        if (stages.outside != 0) $fatal(1, "agree_tb: %g V lies outside the table", vbias);
        $display("model_shrink_ps = %.4f", total / (last - first));
        $display("model_width_last_ps = %.4f", line.tap_width_ps[last]);
        $finish;
    end

endmodule
