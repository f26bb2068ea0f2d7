`timescale 1ps / 1ps

// d_cosim carries the ports as one input and one output vector, and the
// first node listed on the instance lands on the highest bit
module kauri_pg_cosim (
    input  wire [5:0] in_bits,
    output wire [7:0] out_bits
);

    wire ck, s, pd, bgood, q_a, q_b;
    wire int_a, int_b, smp_a, smp_b, dec_a, dec_b, dout, rdy;

    assign {ck, s, pd, bgood, q_a, q_b} = in_bits;
    assign out_bits = {int_a, int_b, smp_a, smp_b, dec_a, dec_b, dout, rdy};

    kauri_pg core (
        .ck    (ck),
        .s     (s),
        .pd    (pd),
        .bgood (bgood),
        .q_a   (q_a),
        .q_b   (q_b),
        .int_a (int_a),
        .int_b (int_b),
        .smp_a (smp_a),
        .smp_b (smp_b),
        .dec_a (dec_a),
        .dec_b (dec_b),
        .dout  (dout),
        .rdy   (rdy)
    );

endmodule
