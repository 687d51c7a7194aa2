// Encoder reset test
`timescale 1ns / 1ps
module encoder_reset;
    logic        clk;
    logic        rst_n;
    logic [14:0] t;
    logic [3:0]  d;
    int          unknown = 0;
    int          checked = 0;

    encoder dut (.clk(clk), .rst_n(rst_n), .t(t), .d(d));

    // 250 MHz clock, starting unknown
    initial begin
        clk = 1'bx;
        #1 clk = 1'b0;
        forever #2 clk = ~clk;
    end

    // count unknown output bits just before each rise after the first one in reset
    task automatic sample();
        @(negedge clk);
        checked++;
        for (int b = 0; b < 4; b++)
            if (d[b] !== 1'b0 && d[b] !== 1'b1) unknown++;
    endtask

    initial begin
        rst_n = 1'bx;
        t = 'x;
        #1.5 rst_n = 1'b0;
        @(posedge clk);
        sample();
        sample();

        // release with known thermometers
        t = 15'h00ff;
        @(negedge clk) rst_n = 1'b1;
        for (int n = 0; n < 16; n++) begin
            t = (15'h1 << n) - 15'h1;
            sample();
        end

        // reset again while t moves
        rst_n = 1'b0;
        repeat (3) begin
            t = $urandom;
            sample();
        end
        rst_n = 1'b1;
        repeat (4) sample();

        $display("checked %0d clk rises", checked);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
