`timescale 1ns / 1ps

module kauri_pg_reset_tb #(parameter bit POWER_UP = 0);

    logic ck = 1'b0;
    logic s = 1'b0;
    logic pd;
    logic bgood;
    logic q_a = POWER_UP ? 1'b0 : 1'b1;
    logic q_b = POWER_UP ? 1'b1 : 1'b0;
    wire int_a, int_b, smp_a, smp_b, dec_a, dec_b, dout, rdy;

    integer failures = 0;

    kauri_pg dut (
        .ck(ck), .s(s), .pd(pd), .bgood(bgood), .q_a(q_a), .q_b(q_b),
        .int_a(int_a), .int_b(int_b), .smp_a(smp_a), .smp_b(smp_b),
        .dec_a(dec_a), .dec_b(dec_b), .dout(dout), .rdy(rdy)
    );

    wire [7:0] outputs = {int_a, int_b, smp_a, smp_b, dec_a, dec_b, dout, rdy};

    task check_known(input string where);
        if ($isunknown(outputs)) begin
            failures = failures + 1;
            $display("unknown output %b %s at %0t", outputs, where, $time);
        end
    endtask

    task check_cleared(input string where);
        check_known(where);
        if (outputs !== 8'b0) begin
            failures = failures + 1;
            $display("output not cleared %b %s at %0t", outputs, where, $time);
        end
    endtask

    // one pin edge: s follows the pin, ck pulses and the machine acts at its end
    task pin_edge(input logic level);
        #40 s = level;
        #0.3 ck = 1'b1;
        #2 ck = 1'b0;
    endtask

    task edges(input integer count, input string where);
        integer k;
        for (k = 0; k < count; k = k + 1) begin
            pin_edge(~s);
            #1 check_known(where);
        end
    endtask

    initial begin
        if (POWER_UP) begin
            // power-up with pd low and the bias not yet good
            #1 pd = 1'b0;
            bgood = 1'b0;
            #1 check_known("power-up, bgood low");
            if (outputs !== 8'b0) begin
                failures = failures + 1;
                $display("output not cleared %b with bgood low", outputs);
            end
            edges(4, "pin toggling, bgood low");
            bgood = 1'b1;
            #1 check_known("bgood high");
            edges(24, "running after bgood");
            if (!rdy) begin
                failures = failures + 1;
                $display("rdy not up after bgood");
            end
        end else begin
            // controls are unknown until the supply is up, so the clear has an edge
            #1 pd = 1'b1;
            bgood = 1'b0;
            #1 check_cleared("power-up, pd high");
            edges(6, "pin toggling, pd high");
            check_cleared("after toggling, pd high");

            // release, then power-down again mid-stream
            bgood = 1'b1;
            #5 pd = 1'b0;
            edges(12, "running after pd release");
            if (!(int_a ^ int_b)) begin
                failures = failures + 1;
                $display("machine not running after pd release");
            end
            pd = 1'b1;
            #1 check_cleared("pd asserted while running");
            edges(4, "pd high again");
            check_cleared("pd high again");
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
