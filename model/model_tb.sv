// ----------------------------------------------------------------------------
// model_tb.sv   Linearity, averaging and yield runs of the model
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module model_tb;

    localparam int CODES       = 8192;
    localparam int LOCK_SLOTS  = 400;
    localparam int SEED_SLOTS  = 96;
    localparam int WINDOW      = 32;

    tdc_model model();

    int histogram [0:CODES-1];

    initial begin
        string path;
        int    seed, sweep, per_lsb, targets, shots, between, reversals, file, count;
        real   lsb, spread, low, high, target, sum, stop;

        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "model_tb: no +parameters=FILE");
        model.load(path);
        seed    = $rtoi(model.stages.setting(path, "seed"));
        sweep   = $rtoi(model.stages.setting(path, "sweep_seeds"));
        per_lsb = $rtoi(model.stages.setting(path, "stops_per_lsb"));
        targets = $rtoi(model.stages.setting(path, "average_targets"));
        shots   = $rtoi(model.stages.setting(path, "average_shots"));
        between = $rtoi(model.stages.setting(path, "slots_between"));
        spread  = model.stages.setting(path, "photon_spread_ps");
        lsb     = model.period_ps / 32.0;

        // ---- Lock and dither -------------------------------------------
        model.draw(seed);
        model.lock(LOCK_SLOTS, 4 * WINDOW, reversals);
        if (reversals < WINDOW / 4) $fatal(1, "model_tb: %0d reversals, the loop did not lock", reversals);
        model.record(between);
        if (model.stages.outside != 0) $fatal(1, "model_tb: the loop left the stage table");
        $display("vbias_lock_v = %.6f", model.vbias_v);
        $display("reversals = %0d", reversals);
        $display("dither_ps = %.4f", model.line_high_ps - model.line_low_ps);
        $display("line_low_ps = %.4f", model.line_low_ps);
        $display("line_high_ps = %.4f", model.line_high_ps);

        // ---- Code density over the full range --------------------------
        // Stops step evenly through the range, and each takes the next
        // recorded conversion state. One stop fewer than a whole number a
        // code moves their phase on from one period to the next, so that
        // the fine codes fold to a finer grid than one period gives.
        count = CODES * per_lsb - 1;
        for (int code = 0; code < CODES; code++) histogram[code] = 0;
        for (int n = 0; n < count; n++) begin
            stop = (n + 0.5) * CODES * lsb / count;
            histogram[model.convert(stop, n % model.STATES)]++;
        end
        file = $fopen("density.txt", "w");
        for (int code = 0; code < CODES; code++) $fdisplay(file, "%0d %0d", code, histogram[code]);
        $fdisplay(file, "end %0d", CODES);
        $fclose(file);

        // ---- Averaging ---------------------------------------------------
        // Each shot's stop spreads with the photon time, and the shots of a
        // target take the recorded conversion states in turn. Every target
        // draws the same photon offsets, so that the noise of their mean is
        // common to all targets and leaves the line that the INL is taken
        // from.
        low   = 6.0 * spread + model.period_ps;
        high  = CODES * lsb - 6.0 * spread - model.period_ps;
        file  = $fopen("averaged.txt", "w");
        for (int i = 0; i < targets; i++) begin
            target = low + (i + 0.5) * (high - low) / targets;
            sum    = 0.0;
            model.random_state = seed + 7919;
            for (int shot = 0; shot < shots; shot++)
                sum += model.convert(target + spread * model.normal(), shot % model.STATES);
            $fdisplay(file, "%.4f %.6f", target, sum / shots);
        end
        $fdisplay(file, "end %0d", targets);
        $fclose(file);

        // ---- Mismatch sweep ----------------------------------------------
        file = $fopen("seeds.txt", "w");
        for (int n = 1; n <= sweep; n++) begin
            model.draw(seed + n);
            model.lock(SEED_SLOTS, WINDOW, reversals);
            if (reversals == 0) $fatal(1, "model_tb: seed %0d did not lock", seed + n);
            model.slot(1'b0);
            model.settle_transitions();
            $fwrite(file, "%0d", seed + n);
            for (int j = 1; j <= 32; j++) $fwrite(file, " %.4f", model.transition_ps[j]);
            $fwrite(file, "\n");
        end
        $fdisplay(file, "end %0d", sweep);
        $fclose(file);
        if (model.stages.outside != 0) $fatal(1, "model_tb: a seed left the stage table");
        $display("model_done = 1");
        $finish;
    end

endmodule
