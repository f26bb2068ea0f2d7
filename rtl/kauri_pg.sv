module kauri_pg (
    input  logic ck,
    input  logic s,
    input  logic pd,
    input  logic bgood,
    input  logic q_a,
    input  logic q_b,
    output logic int_a,
    output logic int_b,
    output logic smp_a,
    output logic smp_b,
    output logic dec_a,
    output logic dec_b,
    output logic dout,
    output logic rdy
);

    logic clear;
    logic sync;
    logic run;
    logic [1:0] g;
    logic [1:0] g_next;
    logic load_a;
    logic load_b;
    logic [1:0] loads;

    assign clear = pd | ~bgood;

    // reset release, synchronised to the trailing edge of ck
    always_ff @(negedge ck or posedge clear)
        if (clear) begin
            sync <= 1'b0;
            run  <= 1'b0;
        end else begin
            sync <= 1'b1;
            run  <= sync;
        end

    // gray state: s high at the trailing edge means a rising pin edge
    always_comb
        if (!run)
            g_next = 2'b00;
        else if (s)
            g_next = {g[0], g[0]};
        else
            g_next = {g[1], ~g[1]};

    always_ff @(negedge ck or posedge clear)
        if (clear)
            g <= 2'b00;
        else
            g <= g_next;

    // phases come straight from flip-flops, so a rising and a falling pin
    // edge reach the switches through the same clock-to-output delay.
    // They stay low on the edge that raises run.
    always_ff @(negedge ck or posedge clear)
        if (clear) begin
            int_a <= 1'b0;
            int_b <= 1'b0;
            smp_a <= 1'b0;
            smp_b <= 1'b0;
            dec_a <= 1'b0;
            dec_b <= 1'b0;
        end else begin
            int_a <= run & ~g_next[1];
            int_b <= run & g_next[1];
            smp_a <= run & (g_next == 2'b00);
            smp_b <= run & (g_next == 2'b11);
            dec_a <= run & ~g_next[0];
            dec_b <= run & g_next[0];
        end

    // decided bits
    assign load_a = run & ~s & (g == 2'b00);
    assign load_b = run & ~s & (g == 2'b11);

    // rdy waits for the fourth load of q_b. The first bit of slice b after
    // the release had no capacitor reset, and the source's mirror gates settle
    // for about 1 us after bgood, so bits up to the third load can be wrong.
    always_ff @(negedge ck or posedge clear)
        if (clear) begin
            dout  <= 1'b0;
            loads <= 2'd0;
            rdy   <= 1'b0;
        end else begin
            if (load_a)
                dout <= q_a;
            else if (load_b)
                dout <= q_b;
            if (load_b) begin
                if (loads != 2'd3)
                    loads <= loads + 2'd1;
                rdy <= loads == 2'd3;
            end
        end

endmodule
