`timescale 1ps / 1ps

// d_cosim carries the ports as one input and one output vector, first
// listed node on bit 0
module kauri_pg_cosim (
    input  wire [5:0] in_bits,
    output wire [7:0] out_bits
);

    kauri_pg core (
        .ck    (in_bits[0]),
        .s     (in_bits[1]),
        .pd    (in_bits[2]),
        .bgood (in_bits[3]),
        .q_a   (in_bits[4]),
        .q_b   (in_bits[5]),
        .int_a (out_bits[0]),
        .int_b (out_bits[1]),
        .smp_a (out_bits[2]),
        .smp_b (out_bits[3]),
        .dec_a (out_bits[4]),
        .dec_b (out_bits[5]),
        .dout  (out_bits[6]),
        .rdy   (out_bits[7])
    );

endmodule
