// encoder: thermometer to binary
module encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] t,
    output logic [3:0]  d
);
    logic [14:0] t_q;      // stage 1: raw thermometer, sampled once
    logic        running;  // t_q holds a thermometer sampled out of reset
    logic [14:0] t_fix;    // bubble-corrected thermometer
    logic [3:0]  ones;     // number of ones in t_fix

    // stage 1: register t
    // t_q has no reset: a reset gate ahead of it would take 0.13 ns of the 0.30 ns that the
    // arbiters leave before the clock edge at slow. d stays 0 until t_q has been sampled out of reset.
    always_ff @(posedge clk) begin
        t_q     <= t;
        running <= rst_n;
    end

    // bubble correction: majority of (below, self, above); 1 below tap 1, 0 above tap 15
    always_comb begin
        for (int k = 0; k < 15; k++) begin
            logic lo, hi;
            lo = (k == 0)  ? 1'b1 : t_q[k-1];
            hi = (k == 14) ? 1'b0 : t_q[k+1];
            t_fix[k] = (lo & t_q[k]) | (t_q[k] & hi) | (lo & hi);
        end
    end

    // ones count
    always_comb begin
        ones = '0;
        for (int k = 0; k < 15; k++) ones = ones + {3'b000, t_fix[k]};
    end

    // stage 2: register the count
    always_ff @(posedge clk) begin
        if (!rst_n || !running) d <= '0;
        else                    d <= ones;
    end
endmodule
