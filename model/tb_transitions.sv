// Code transitions of the model
`timescale 1ns / 1ps
module tb_transitions;
    localparam real PERIOD = 4.0;
    localparam int HALVINGS = 24;          // 3 windows (0.24 V wide) / 2^24: below 0.1 uV
    localparam int TAPS = 15;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        narrow = 1'b0;
    real         vd = 0.0;
    logic [14:0] t;
    logic [3:0]  d;

    always #(PERIOD / 2) clk = ~clk;

    tadc_model dut (.clk(clk), .rst_n(rst_n), .narrow(narrow), .vd(vd), .t(t), .d(d));

    // one conversion: the input before its rise, the code two rises later
    task automatic convert(input real v, output int code);
        @(negedge clk) vd = v;
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
        if ($isunknown(d)) $fatal(1, "tb_transitions: unknown code at %g V", v);
        code = d;
    endtask

    initial begin
        string out;
        int fd, window, code;
        real span, low, high, middle;

        if (!$value$plusargs("out=%s", out)) $fatal(1, "tb_transitions: no +out=FILE");
        if (!$value$plusargs("narrow=%d", window)) $fatal(1, "tb_transitions: no +narrow=0|1");
        narrow = window != 0;
        span = 1.5 * (narrow ? 0.040 : 0.080);
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "tb_transitions: cannot write %s", out);
        $fdisplay(fd, "# k vd_V: code k-1 below, k above, %s window", narrow ? "narrow" : "wide");

        // reset the encoder over two rises
        repeat (2) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;

        // bisect each transition over 1.5 windows
        for (int k = 1; k <= TAPS; k++) begin
            low = -span;
            high = span;
            convert(low, code);
            if (code >= k) $fatal(1, "tb_transitions: code %0d at %g V, transition %0d below it", code, low, k);
            convert(high, code);
            if (code < k) $fatal(1, "tb_transitions: code %0d at %g V, transition %0d above it", code, high, k);
            repeat (HALVINGS) begin
                middle = (low + high) / 2;
                convert(middle, code);
                if (code >= k) high = middle;
                else low = middle;
            end
            $fdisplay(fd, "%0d %.9e", k, (low + high) / 2);
        end
        $fclose(fd);
        $finish;
    end
endmodule
