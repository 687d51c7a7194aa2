// Real-number model of the windowed error ADC
`timescale 1ns / 1ps
module tadc_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        narrow,
    input  real         vd,
    output logic [14:0] t,
    output logic [3:0]  d
);
    localparam int POINTS = 17;
    localparam int TAPS = 15;

    // VTC table
    real vtc_vd_mv [1:POINTS];
    real vtc_dt_ps [1:POINTS];

    // line and arbiter, index 0 wide, 1 narrow
    real line_gain [2];
    real tau_ps [2];
    real offset_error_ps [2];
    real tap_offset_ps [2][1:TAPS];
    real threshold_ps;

    string file;
    string names [$];
    real   values [$];

    function automatic real param_value(string name);
        for (int i = 0; i < names.size(); i++)
            if (names[i] == name) return values[i];
        $fatal(1, "tadc_model: %s has no parameter %s", file, name);
        return 0.0;
    endfunction

    initial begin
        int fd, fields;
        string line, name, window;
        real value;

        // read the parameter file
        if (!$value$plusargs("params=%s", file)) $fatal(1, "tadc_model: no +params=FILE");
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "tadc_model: cannot open %s", file);
        while ($fgets(line, fd) > 0) begin
            fields = $sscanf(line, "%s %f", name, value);
            if (fields <= 0 || name.substr(0, 0) == "#") continue;
            if (fields != 2) $fatal(1, "tadc_model: %s: cannot read the line %s", file, line);
            names.push_back(name);
            values.push_back(value);
        end
        $fclose(fd);

        // take each parameter by name
        for (int i = 1; i <= POINTS; i++) begin
            vtc_vd_mv[i] = param_value($sformatf("vtc_vd_mv_%0d", i));
            vtc_dt_ps[i] = param_value($sformatf("vtc_dt_ps_%0d", i));
            if (i > 1 && vtc_vd_mv[i] <= vtc_vd_mv[i-1])
                $fatal(1, "tadc_model: %s: VTC inputs not increasing at point %0d", file, i);
        end
        for (int w = 0; w < 2; w++) begin
            window = w ? "narrow" : "wide";
            line_gain[w] = param_value({"line_gain_", window});
            tau_ps[w] = param_value({"tau_", window, "_ps"});
            offset_error_ps[w] = param_value({"offset_error_", window, "_ps"});
            for (int k = 1; k <= TAPS; k++)
                tap_offset_ps[w][k] = param_value($sformatf("tap_offset_%s_ps_%0d", window, k));
        end
        threshold_ps = param_value("threshold_ps");
    end

    // VTC: dt(vd) by linear interpolation in the table
    // Outside the table its end segments are extended, not clamped: at slow the outer transitions lie
    // a few mV beyond the table's +-80 mV, where a clamped dt would never reach codes 0 and 15.
    function automatic real vtc_dt(real vd_mv);
        int i;
        for (i = 2; i < POINTS; i++)
            if (vd_mv <= vtc_vd_mv[i]) break;
        return vtc_dt_ps[i-1] + (vd_mv - vtc_vd_mv[i-1])
               * (vtc_dt_ps[i] - vtc_dt_ps[i-1]) / (vtc_vd_mv[i] - vtc_vd_mv[i-1]);
    endfunction

    // line: P's lead over N at arbiter k
    // The line gain is its lead per ps of the table's dt: the VTC's edges into the real line (its
    // load, and a slope that follows vd) move the leads by 7 to 10 % more than dt at VDD/2 does.
    function automatic real lead_ps(int k, real dt, int w);
        return line_gain[w] * dt + (8 - k) * tau_ps[w] + offset_error_ps[w] + tap_offset_ps[w][k];
    endfunction

    // arbiters: vd sampled at the CLK rise; the encoder registers this t at the next rise
    initial t = '0;
    always @(posedge clk) begin
        real dt;
        dt = vtc_dt(1e3 * vd);
        for (int k = 1; k <= TAPS; k++)
            t[k-1] <= lead_ps(k, dt, narrow ? 1 : 0) > threshold_ps;
    end

    encoder encoder (.clk(clk), .rst_n(rst_n), .t(t), .d(d));
endmodule
