// ----------------------------------------------------------------------------
// line_table.sv   Stage shrink and rise delay against vbias
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module line_table;

    localparam int MOST = 16;

    // ---- Table -------------------------------------------------------------

    // One row a vbias point, from the stage runs of the block benches. The
    // starved rise is a charge over a current that falls steeply towards
    // threshold, so the table holds the logarithms, which a cubic follows
    // to within 1 % between points 50 mV apart.
    int  points = 0;
    real vbias_v    [0:MOST-1];
    real log_shrink [0:MOST-1];
    real log_rise   [0:MOST-1];
    int  outside    = 0;

    task automatic add_point(input real vbias, input real shrink, input real rise);
        if (points == MOST) $fatal(1, "line_table: more than %0d points", MOST);
        if (shrink <= 0.0 || rise <= shrink) $fatal(1, "line_table: point at %g V has shrink %g, rise %g", vbias, shrink, rise);
        if (points > 0 && vbias <= vbias_v[points - 1]) $fatal(1, "line_table: vbias %g V out of order", vbias);
        vbias_v[points]    = vbias;
        log_shrink[points] = $ln(shrink);
        log_rise[points]   = $ln(rise);
        points++;
    endtask

    // ---- Parameter file ----------------------------------------------------

    // Lines of "name value", and "stage vbias shrink rise" for table rows,
    // as the block benches write them
    task automatic load(input string path);
        int    file;
        string line, name;
        real   vbias, shrink, rise;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "line_table: cannot open %s", path);
        points = 0;
        while ($fgets(line, file)) begin
            if ($sscanf(line, "%s %f %f %f", name, vbias, shrink, rise) == 4 && name == "stage")
                add_point(vbias, shrink, rise);
        end
        $fclose(file);
        if (points < 3) $fatal(1, "line_table: %0d stage rows in %s, at least 3 needed", points, path);
    endtask

    function automatic real setting(input string path, input string wanted);
        int    file, found;
        string line, name;
        real   number;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "line_table: cannot open %s", path);
        found = 0;
        while (!found && $fgets(line, file)) begin
            if ($sscanf(line, "%s %f", name, number) == 2 && name == wanted) found = 1;
        end
        $fclose(file);
        if (!found) $fatal(1, "line_table: no %s in %s", wanted, path);
        return number;
    endfunction

    // ---- Interpolation -----------------------------------------------------

    // Cubic Hermite on each interval with centred slopes (Catmull-Rom),
    // and a straight line beyond the ends, where outside counts the calls.
    function automatic real interpolate(input real v, input int column);
        int  i;
        real h, t, y0, y1, m0, m1;
        if (points < 3) $fatal(1, "line_table: %0d points, at least 3 needed", points);
        if (v < vbias_v[0] || v > vbias_v[points - 1]) outside++;
        i = 0;
        while (i < points - 2 && v > vbias_v[i + 1]) i++;
        h  = vbias_v[i + 1] - vbias_v[i];
        t  = (v - vbias_v[i]) / h;
        y0 = value(i, column);
        y1 = value(i + 1, column);
        m0 = (i == 0)          ? (y1 - y0) / h : (y1 - value(i - 1, column)) / (vbias_v[i + 1] - vbias_v[i - 1]);
        m1 = (i == points - 2) ? (y1 - y0) / h : (value(i + 2, column) - y0) / (vbias_v[i + 2] - vbias_v[i]);
        if (t < 0.0) return y0 + m0 * (v - vbias_v[i]);
        if (t > 1.0) return y1 + m1 * (v - vbias_v[i + 1]);
        return (2*t*t*t - 3*t*t + 1) * y0 + (t*t*t - 2*t*t + t) * h * m0
             + (3*t*t - 2*t*t*t) * y1 + (t*t*t - t*t) * h * m1;
    endfunction

    function automatic real value(input int i, input int column);
        return (column == 0) ? log_shrink[i] : log_rise[i];
    endfunction

    function automatic real shrink_ps(input real vbias);
        return $exp(interpolate(vbias, 0));
    endfunction

    function automatic real rise_ps(input real vbias);
        return $exp(interpolate(vbias, 1));
    endfunction

    // vbias at which a stage shrinks by the given amount, by bisection over
    // the table, where the shrink falls with vbias
    function automatic real vbias_for(input real shrink);
        real low, high, middle;
        low  = vbias_v[0];
        high = vbias_v[points - 1];
        if (shrink > shrink_ps(low) || shrink < shrink_ps(high)) return -1.0;
        for (int n = 0; n < 40; n++) begin
            middle = 0.5 * (low + high);
            if (shrink_ps(middle) > shrink) low = middle;
            else                            high = middle;
        end
        return 0.5 * (low + high);
    endfunction

endmodule
