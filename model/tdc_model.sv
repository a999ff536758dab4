// ----------------------------------------------------------------------------
// tdc_model.sv   Real-number model of the line and its loop
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module tdc_model;

    localparam int STAGES = 32;
    localparam int FINE   = 32;
    localparam int CODES  = 8192;
    localparam int STATES = 64;

    line_table stages();

    // ---- Block parameters --------------------------------------------------

    real period_ps;               // clock period T
    real offset_ps;               // Toff', reference width less T
    real capture_ps;              // latest stop lead that an edge still ends
    real threshold_ps;            // set threshold of latches 1 to 31, at the tap
    real threshold_last_ps;       // set threshold of latch 32
    real pump_up_v;               // loop-node step of one up correction
    real pump_down_v;             // loop-node step of one down correction
    real follower_gain;           // vbias over vloop, small signal
    real follower_tau_ps;         // vbias time constant
    real shrink_sigma_ps;         // stage shrink mismatch, one sigma
    real threshold_sigma_ps;      // latch threshold mismatch, one sigma
    real idle_shift_ps;           // line shrink added to a conversion after idle

    task automatic load(input string path);
        stages.load(path);
        period_ps          = stages.setting(path, "period_ps");
        offset_ps          = stages.setting(path, "offset_ps");
        capture_ps         = stages.setting(path, "capture_ps");
        threshold_ps       = stages.setting(path, "threshold_ps");
        threshold_last_ps  = stages.setting(path, "threshold_last_ps");
        pump_up_v          = stages.setting(path, "pump_up_v");
        pump_down_v        = stages.setting(path, "pump_down_v");
        follower_gain      = stages.setting(path, "follower_gain");
        follower_tau_ps    = stages.setting(path, "follower_tau_ps");
        shrink_sigma_ps    = stages.setting(path, "shrink_sigma_ps");
        threshold_sigma_ps = stages.setting(path, "threshold_sigma_ps");
        idle_shift_ps      = stages.setting(path, "idle_shift_ps");
        if (pump_up_v <= 0.0 || pump_down_v <= 0.0) $fatal(1, "tdc_model: pump steps %g and %g V", pump_up_v, pump_down_v);
        if (follower_gain <= 0.0 || follower_tau_ps <= 0.0) $fatal(1, "tdc_model: follower gain %g, tau %g ps", follower_gain, follower_tau_ps);
    endtask

    // ---- Mismatch draw -----------------------------------------------------

    // Each stage's shrink and each latch's threshold get a fixed offset
    // drawn from the seed. The shrink offset is applied to the starved rise
    // delay, since the fall is not starved.
    real shrink_offset_ps   [1:STAGES];
    real latch_threshold_ps [1:STAGES];

    int random_state;

    task automatic draw(input int seed);
        random_state = seed;
        for (int j = 1; j <= STAGES; j++) begin
            shrink_offset_ps[j]   = shrink_sigma_ps * normal();
            latch_threshold_ps[j] = (j == STAGES ? threshold_last_ps : threshold_ps)
                                  + threshold_sigma_ps * normal();
        end
    endtask

    function automatic real normal();
        return $dist_normal(random_state, 0, 1000000) * 1.0e-6;
    endfunction

    // ---- Loop ---------------------------------------------------------------

    real vbias_v;                 // settled starving-gate voltage
    int  pending;                 // correction to pump in the next slot: +1 up, -1 down
    real line_ps;                 // line length of the last reference
    bit  survived;                // latch 32 of the last reference

    // Share of a correction on vbias at time t after the pump starts. The
    // pump ramps the loop node for one period and vbias follows it through
    // the follower's single pole.
    function automatic real share(input real t);
        real tau, end_share;
        tau = follower_tau_ps;
        if (t <= 0.0) return 0.0;
        if (t <= period_ps) return (t - tau * (1.0 - $exp(-t / tau))) / period_ps;
        end_share = (period_ps - tau * (1.0 - $exp(-period_ps / tau))) / period_ps;
        return 1.0 - (1.0 - end_share) * $exp(-(t - period_ps) / tau);
    endfunction

    // One calibration slot. The correction of the last decision is pumped
    // from the slot's first edge, while the reference that starts on the
    // same edge is in flight. Each stage shrinks the pulse by the shrink at
    // the vbias that its rising edge meets halfway through the stage. The
    // correction is a fraction of a millivolt, so the table is read once a
    // slot, with its slope. The correction has settled by the next slot,
    // 2 T later.
    localparam real SLOPE_STEP = 1.0e-3;

    task automatic slot(input bit decide);
        real step, t, v, width, shrink, shrink_slope, rise, rise_slope, stage_rise;
        step = (pending > 0) ?  follower_gain * pump_up_v
             : (pending < 0) ? -follower_gain * pump_down_v : 0.0;
        shrink       = stages.shrink_ps(vbias_v);
        rise         = stages.rise_ps(vbias_v);
        shrink_slope = (stages.shrink_ps(vbias_v + SLOPE_STEP) - shrink) / SLOPE_STEP;
        rise_slope   = (stages.rise_ps(vbias_v + SLOPE_STEP) - rise) / SLOPE_STEP;
        t          = 0.0;
        stage_rise = rise;
        line_ps    = 0.0;
        for (int j = 1; j <= STAGES; j++) begin
            v           = step * share(t + 0.5 * stage_rise);
            stage_rise  = rise + rise_slope * v + shrink_offset_ps[j];
            line_ps    += shrink + shrink_slope * v + shrink_offset_ps[j];
            t          += stage_rise;
        end
        width    = period_ps + offset_ps - line_ps;
        survived = (width > latch_threshold_ps[STAGES]);
        vbias_v += step;
        pending  = !decide ? 0 : survived ? -1 : 1;
    endtask

    // Starts the loop where the nominal line locks and lets it settle.
    // reversals counts the reversals in the last window, which is zero when
    // the loop has not locked.
    task automatic lock(input int slots, input int window, output int reversals);
        int last;
        vbias_v = stages.vbias_for((period_ps + offset_ps - threshold_last_ps) / STAGES);
        if (vbias_v < 0.0) $fatal(1, "tdc_model: the lock lies outside the stage table");
        pending   = 0;
        reversals = 0;
        last      = 0;
        for (int n = 0; n < slots; n++) begin
            slot(1'b1);
            if (n >= slots - window) begin
                if (last != 0 && pending != last) reversals++;
            end
            last = pending;
        end
    endtask

    // ---- Conversion ---------------------------------------------------------

    // Latch j sets once the stop lead reaches its transition, where the
    // pulse of width lead + Toff' still exceeds the latch's threshold after
    // the shrink up to tap j. The line is settled at vbias during a
    // conversion, and a conversion after idle sees idle_shift_ps more shrink.
    real transition_ps     [1:STAGES];
    real state_transitions [0:STATES-1][1:STAGES];

    task automatic settle_transitions();
        real shrink, reach;
        shrink = stages.shrink_ps(vbias_v) + idle_shift_ps / STAGES;
        reach  = 0.0;
        for (int j = 1; j <= STAGES; j++) begin
            reach += shrink + shrink_offset_ps[j];
            transition_ps[j] = reach + latch_threshold_ps[j] - offset_ps;
        end
    endtask

    // The edge that ends the pulse is the first whose lead on the stop is
    // at least the capture point. A ones count gives k, which is the number
    // of transitions below the lead, whatever latches they belong to, so it
    // is found by bisection over the recorded state's sorted transitions. A
    // code of -1 in the first period reads 0.
    function automatic int convert(input real stop_ps, input int state);
        int  ending, low, high, middle, code;
        real lead;
        ending = $rtoi($ceil((stop_ps + capture_ps) / period_ps));
        if (ending < 1) ending = 1;
        lead = ending * period_ps - stop_ps;
        low  = 0;
        high = STAGES;
        while (low < high) begin
            middle = (low + high) / 2;
            if (state_transitions[state][middle + 1] < lead) low  = middle + 1;
            else                                            high = middle;
        end
        code = FINE * (ending - 1) + FINE - 1 - low;
        if (code < 0)         code = 0;
        if (code > CODES - 1) code = CODES - 1;
        return code;
    endfunction

    // ---- Frames --------------------------------------------------------------

    // A frame is the calibration slots between two conversions, a probe
    // whose decision is not pumped, the conversion, and a first slot after
    // it that decides nothing. Each recorded conversion keeps the
    // transitions that it sees in rising order, and the references give
    // the dither.
    real line_low_ps, line_high_ps;

    task automatic record(input int slots_between);
        line_low_ps  = 1.0e12;
        line_high_ps = -1.0e12;
        for (int frame = 0; frame < STATES; frame++) begin
            for (int n = 0; n < slots_between; n++) begin
                slot(1'b1);
                if (line_ps < line_low_ps)  line_low_ps  = line_ps;
                if (line_ps > line_high_ps) line_high_ps = line_ps;
            end
            slot(1'b0);
            settle_transitions();
            for (int j = 1; j <= STAGES; j++) begin
                real held;
                int  i;
                held = transition_ps[j];
                i    = j - 1;
                while (i >= 1 && state_transitions[frame][i] > held) begin
                    state_transitions[frame][i + 1] = state_transitions[frame][i];
                    i--;
                end
                state_transitions[frame][i + 1] = held;
            end
            slot(1'b0);
        end
    endtask

endmodule
