// Wrapper of the encoder for ngspice's d_cosim code model (Verilator shared library).
// d_cosim orders ports as Verilator does, so the encoder is given one input vector and one output
// vector: vin = {rst_n, clk, t[14:0]} (17 bits) and d[3:0].
module encoder_cosim (
    input  logic [16:0] vin,
    output logic [3:0]  d
);
    encoder u_enc (
        .clk   (vin[15]),
        .rst_n (vin[16]),
        .t     (vin[14:0]),
        .d     (d)
    );
endmodule
