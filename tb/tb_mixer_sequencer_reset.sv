// Reset test of the rotation sequencer: no output may be unknown
`timescale 1ns / 1ps

module tb_mixer_sequencer_reset;

    localparam real SLOT = 10.39;

    logic       clk8 = 1'b0;
    logic       rst_n = 1'b1;
    logic       clock_on = 1'b0;
    logic [3:0] int_a, int_b;
    logic       dump_a, dump_b, rst_a, rst_b;

    mixer_sequencer dut (.*);

    always #(SLOT / 2.0) if (clock_on) clk8 = ~clk8;

    wire [11:0] outputs = {rst_b, dump_b, rst_a, dump_a, int_b, int_a};

    int reset_unknowns = 0;

    task automatic check(input string when);
        for (int i = 0; i < 12; i++)
            if ($isunknown(outputs[i])) begin
                reset_unknowns++;
                $display("UNKNOWN %0.3f ns, %s: output bit %0d is %b", $realtime, when, i, outputs[i]);
            end
    endtask

    initial begin
        // Assert with the clock stopped
        #(2.0);
        rst_n = 1'b0;
        #(0.001);
        check("reset asserted, clock stopped");

        // Clock running in reset
        #(5.0);
        clock_on = 1'b1;
        repeat (16) begin
            #(SLOT / 4.0);
            check("in reset");
        end

        // After the release
        #(0.37);
        rst_n = 1'b1;
        repeat (4 * 8 * 3) begin
            #(SLOT / 4.0);
            check("after release");
        end

        // Second assertion mid-slot
        #(0.21);
        rst_n = 1'b0;
        #(0.001);
        check("reset asserted again");
        repeat (8) begin
            #(SLOT / 4.0);
            check("in reset");
        end
        rst_n = 1'b1;
        repeat (4 * 8 * 2) begin
            #(SLOT / 4.0);
            check("after release");
        end

        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
