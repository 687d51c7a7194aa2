// Encoder bench around the model
`timescale 1ns / 1ps
module encoder_tb;
    localparam real PERIOD = 4.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [14:0] t = '0;
    logic [3:0]  d;
    int          failures = 0;
    int          checks = 0;

    always #(PERIOD / 2) clk = ~clk;

    encoder dut (.clk(clk), .rst_n(rst_n), .t(t), .d(d));

    // the model, with its own reset and inputs
    logic        model_rst_n = 1'b0;
    logic        narrow = 1'b0;
    real         vd = 0.0;
    logic [14:0] model_t;
    logic [3:0]  model_d;

    tadc_model model (.clk(clk), .rst_n(model_rst_n), .narrow(narrow), .vd(vd), .t(model_t), .d(model_d));

    // expected code of each of the last two vectors (-1: in reset, d must be 0)
    int expect_q [2] = '{-1, -1};

    function automatic logic [14:0] thermometer(int n);
        return (15'h1 << n) - 15'h1;
    endfunction

    // code of n ones with a bubble at bit b
    function automatic int bubbled_code(int n, int b);
        if (b == n + 1) return n + 1;
        if (b == n - 2) return n - 1;
        return n;
    endfunction

    // check the code due now, then apply the next vector just after the rise
    task automatic step(logic [14:0] vector, int code, logic reset_n);
        @(posedge clk);
        #0.1;
        checks++;
        if (expect_q[0] < 0 ? d !== 4'd0 : d !== expect_q[0][3:0]) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %0t: d = %b, expected %0d", $time, d, expect_q[0]);
        end
        // a reset now also clears the code of the vector before
        expect_q[0] = reset_n ? expect_q[1] : -1;
        expect_q[1] = reset_n ? code : -1;
        t = vector;
        rst_n = reset_n;
    endtask

    // every thermometer with zero and one bubble
    task automatic all_thermometers(int reset_at);
        int count = 0;
        for (int n = 0; n < 16; n++) begin
            step(thermometer(n), n, count != reset_at);
            count++;
            for (int b = 0; b < 15; b++) begin
                if (b == n - 1 || b == n) continue;
                step(thermometer(n) ^ (15'h1 << b), bubbled_code(n, b), count != reset_at && count != reset_at + 1);
                count++;
            end
        end
    endtask

    // code of a thermometer after a 3-input majority (1 below tap 1, 0 above tap 15)
    function automatic int majority_count(logic [14:0] raw);
        int count = 0;
        for (int k = 0; k < 15; k++) begin
            logic below, above;
            below = (k == 0) ? 1'b1 : raw[k-1];
            above = (k == 14) ? 1'b0 : raw[k+1];
            count += (below + raw[k] + above) >= 2;
        end
        return count;
    endfunction

    // model codes against its own arbiters, two clk rises later
    int model_q [2] = '{-1, -1};
    logic [15:0] codes_seen;

    task automatic model_step(real input_v, logic reset_n);
        @(posedge clk);
        #0.1;
        checks++;
        if (model_q[0] < 0 ? model_d !== 4'd0 : model_d !== model_q[0][3:0]) begin
            failures++;
            if (failures <= 10)
                $display("model mismatch at %0t: d = %b, expected %0d", $time, model_d, model_q[0]);
        end
        if (model_q[0] >= 0) codes_seen[model_q[0]] = 1'b1;
        model_q[0] = reset_n ? model_q[1] : -1;
        model_q[1] = reset_n ? majority_count(model_t) : -1;
        vd = input_v;
        model_rst_n = reset_n;
    endtask

    // sweep over 1.5 times a window with a reset in its middle; every code must come out
    task automatic model_sweep(logic window, real full_scale);
        narrow = window;
        codes_seen = '0;
        for (int i = 0; i <= 240; i++)
            model_step(-1.5 * full_scale + i * 3.0 * full_scale / 240, i < 2 || i == 120 || i == 121 ? 1'b0 : 1'b1);
        repeat (2) model_step(1.5 * full_scale, 1'b1);
        if (codes_seen != 16'hffff) begin
            failures++;
            $display("window %0d: codes seen %b, not all 16", window, codes_seen);
        end
    endtask

    initial begin
        repeat (2) step('0, 0, 1'b0);
        all_thermometers(100);
        repeat (2) step('0, 0, 1'b1);
        $display("part 1: %0d checks", checks);

        model_sweep(1'b0, 0.080);
        model_sweep(1'b1, 0.040);
        repeat (2) model_step(0.0, 1'b1);
        $display("parts 1 and 2: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
