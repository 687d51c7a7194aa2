// encoder wrapper for d_cosim
// d_cosim orders ports as Verilator does, so the inputs go in one vector, vin = {rst_n, clk, t[14:0]}.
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
