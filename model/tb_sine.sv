// Sine bench of the model
`timescale 1ns / 1ps
module tb_sine;
    localparam real PERIOD = 4.0;          // 250 MS/s
    localparam int SAMPLES = 1024;
    localparam int CYCLES = 103;           // prime, so every sample has its own phase; near fs/10
    localparam real FULL_SCALE = 0.080;    // wide window
    localparam int LATENCY = 2;            // CLK rises from a sample to its code
    localparam real PI = 3.14159265358979;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    real         vd = 0.0;
    logic [14:0] t;
    logic [3:0]  d;

    always #(PERIOD / 2) clk = ~clk;

    tadc_model dut (.clk(clk), .rst_n(rst_n), .narrow(1'b0), .vd(vd), .t(t), .d(d));

    initial begin
        string out;
        int fd;
        real amplitude;

        if (!$value$plusargs("out=%s", out)) $fatal(1, "tb_sine: no +out=FILE");
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "tb_sine: cannot write %s", out);
        amplitude = FULL_SCALE * 10.0 ** (-1.0 / 20.0);
        $fdisplay(fd, "# cycles %0d", CYCLES);
        $fdisplay(fd, "# code of each sample of a %0.4f V tone, %0d samples", amplitude, SAMPLES);

        // reset the encoder over two rises
        repeat (2) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;

        // set each sample half a period before its rise, and read the code of sample n - 2
        for (int n = 0; n < SAMPLES + LATENCY; n++) begin
            @(negedge clk) vd = amplitude * $sin(2.0 * PI * CYCLES * n / SAMPLES);
            @(posedge clk) #(PERIOD / 4);
            if (n >= LATENCY) begin
                if ($isunknown(d)) $fatal(1, "tb_sine: unknown code for sample %0d", n - LATENCY);
                $fdisplay(fd, "%0d", d);
            end
        end
        $fclose(fd);
        $finish;
    end
endmodule
