// Thermometer-to-binary encoder of the 4-bit windowed time-based error ADC.
//
// Stage 1 registers the fifteen arbiter outputs t[14:0] (t[k-1] is arbiter k, 1 when the P edge led)
// on the rising edge of clk; the arbiters' sense-amplifier latches hold them from about 0.9 ns after
// CLK falls until the next sampling edge, so this is the only place the analog timing meets the logic.
// Stage 2 corrects single bubbles with a 3-input majority over each tap and its two neighbours
// (the ends take 1 below tap 1 and 0 above tap 15, the values an ideal thermometer has there), counts
// the ones and registers the count into d. Latency from the clk edge that samples t to d: 2 cycles.
// Reset is synchronous and active low; it clears both registers.
module encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] t,
    output logic [3:0]  d
);
    logic [14:0] t_q;      // stage 1: raw thermometer, sampled once
    logic [14:0] t_fix;    // bubble-corrected thermometer
    logic [3:0]  ones;     // number of ones in t_fix

    always_ff @(posedge clk) begin
        if (!rst_n) t_q <= '0;
        else        t_q <= t;
    end

    // Majority of (below, self, above); below tap 1 is taken as 1, above tap 15 as 0.
    always_comb begin
        for (int k = 0; k < 15; k++) begin
            logic lo, hi;
            lo = (k == 0)  ? 1'b1 : t_q[k-1];
            hi = (k == 14) ? 1'b0 : t_q[k+1];
            t_fix[k] = (lo & t_q[k]) | (t_q[k] & hi) | (lo & hi);
        end
    end

    always_comb begin
        ones = '0;
        for (int k = 0; k < 15; k++) ones = ones + {3'b000, t_fix[k]};
    end

    always_ff @(posedge clk) begin
        if (!rst_n) d <= '0;
        else        d <= ones;
    end
endmodule
