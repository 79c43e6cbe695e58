// The model's vcm network alone, fed a cosine of parked current in steps of 2 ps

`timescale 1ns/1fs

module tb_vcm_network #(
    parameter real frequency = 100e6,
    parameter real r_vcm = 31.0,
    parameter real l_vcm = 19.5e-9,
    parameter real c_vcm = 33.5e-12,
    parameter real stop = 400e-9
);

    localparam real STEP = 2e-12;
    localparam real PI = 3.14159265358979;

    real rf = 0.0;
    real out;

    mixer_model #(.r_vcm(r_vcm), .l_vcm(l_vcm), .c_vcm(c_vcm)) dut (
        .rf(rf), .lo(1'b0), .int_a(4'b0), .int_b(4'b0), .dump_a(1'b0), .dump_b(1'b0),
        .rst_a(1'b0), .rst_b(1'b0), .out(out)
    );

    // The charge of a unit cosine over each step, then the exact step of the network
    initial begin
        real t;
        t = 0.0;
        while (t < stop) begin
            dut.q_low = ($sin(2.0 * PI * frequency * (t + STEP)) - $sin(2.0 * PI * frequency * t)) / (2.0 * PI * frequency);
            #(STEP * 1e9);
            t = t + STEP;
            dut.advance_vcm();
            $display("%.6e %.9e", t, dut.v_vcm);
        end
        $finish;
    end

endmodule
