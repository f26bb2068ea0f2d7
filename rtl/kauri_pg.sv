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
    logic load_a;
    logic load_b;
    logic armed;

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
    // g is held at S0 until run is up, so the edge that raises run changes
    // only run and no phase output can glitch
    always_ff @(negedge ck or posedge clear)
        if (clear)
            g <= 2'b00;
        else if (!run)
            g <= 2'b00;
        else if (s)
            g <= {g[0], g[0]};
        else
            g <= {g[1], ~g[1]};

    // decided bits
    assign load_a = run & ~s & (g == 2'b00);
    assign load_b = run & ~s & (g == 2'b11);

    // rdy waits for the second load of q_b, the first bit whose slice had a
    // capacitor reset and a whole integration period after the release
    always_ff @(negedge ck or posedge clear)
        if (clear) begin
            dout  <= 1'b0;
            armed <= 1'b0;
            rdy   <= 1'b0;
        end else begin
            if (load_a)
                dout <= q_a;
            else if (load_b)
                dout <= q_b;
            if (load_b) begin
                armed <= 1'b1;
                rdy   <= armed;
            end
        end

    // phases
    assign int_a = run & ~g[1];
    assign int_b = run & g[1];
    assign smp_a = run & ~g[1] & ~g[0];
    assign smp_b = run & g[1] & g[0];
    assign dec_a = run & ~g[0];
    assign dec_b = run & g[0];

endmodule
