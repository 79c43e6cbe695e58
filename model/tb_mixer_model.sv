// Tone testbench of the real-number model, with the sequencer's RTL for the rotation

`timescale 1ns/1fs

module tb_mixer_model #(
    parameter real flo   = 770e6,
    parameter real gm    = 8e-3,
    parameter real ro    = 25e3,
    parameter real ron   = 500.0,
    parameter real c_tap = 120e-15,
    parameter real c_h   = 14e-12,
    parameter real c_r   = 2e-12,
    parameter real c_b   = 8e-12,
    parameter real r_vcm = 30.0,
    parameter real l_vcm = 20e-9,
    parameter real c_vcm = 30e-12
);

    // Same timing as the transistor benches: LO from 1.2 ns, clk8 0.2 ns ahead,
    // reset released after 24 LO cycles, 560 cycles after it unless +cycles= asks for more
    localparam real PERIOD = 1e9 / flo;
    localparam real T_LO = 1.2;
    localparam real T_RELEASE = 24 * PERIOD + 0.35;
    localparam real CLOCK_TO_OUTPUT = 0.3;
    localparam int STEPS = 64;
    localparam int MAX_TONES = 4;
    localparam real PI = 3.14159265358979;

    logic lo = 1'b0;
    logic clk8 = 1'b0;
    logic rst_n = 1'b0;
    real rf = 0.0;
    real out;

    logic [3:0] int_a, int_b, int_a_line, int_b_line;
    logic dump_a, dump_b, rst_a, rst_b;
    logic dump_a_line, dump_b_line, rst_a_line, rst_b_line;

    int tones;
    int cycles;
    real bin [0:MAX_TONES-1];
    real amplitude [0:MAX_TONES-1];
    real phase [0:MAX_TONES-1];
    string samples_path;
    int samples_file;

    mixer_sequencer sequencer (
        .clk8(clk8), .rst_n(rst_n), .int_a(int_a), .int_b(int_b),
        .dump_a(dump_a), .dump_b(dump_b), .rst_a(rst_a), .rst_b(rst_b)
    );

    // The sequencer's clock-to-output, as the core fixture has it
    assign #(CLOCK_TO_OUTPUT) int_a_line = int_a;
    assign #(CLOCK_TO_OUTPUT) int_b_line = int_b;
    assign #(CLOCK_TO_OUTPUT) dump_a_line = dump_a;
    assign #(CLOCK_TO_OUTPUT) dump_b_line = dump_b;
    assign #(CLOCK_TO_OUTPUT) rst_a_line = rst_a;
    assign #(CLOCK_TO_OUTPUT) rst_b_line = rst_b;

    mixer_model #(
        .gm(gm), .ro(ro), .ron(ron), .c_tap(c_tap), .c_h(c_h), .c_r(c_r), .c_b(c_b),
        .r_vcm(r_vcm), .l_vcm(l_vcm), .c_vcm(c_vcm)
    ) dut (
        .rf(rf), .lo(lo), .int_a(int_a_line), .int_b(int_b_line),
        .dump_a(dump_a_line), .dump_b(dump_b_line), .rst_a(rst_a_line), .rst_b(rst_b_line),
        .out(out)
    );

    // Clocks
    initial begin
        #(T_LO);
        forever begin
            lo = 1'b1;
            #(PERIOD / 2);
            lo = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial begin
        #(T_LO - 0.2);
        forever begin
            clk8 = 1'b1;
            #(4 * PERIOD);
            clk8 = 1'b0;
            #(4 * PERIOD);
        end
    end

    initial #(T_RELEASE) rst_n = 1'b1;

    // Source, held at the midpoint of each step
    // Tone k sits at LO x (1 + bin / 256), with its available voltage as amplitude
    // and its phase in degrees.
    initial begin
        real t, sum;
        forever begin
            t = ($realtime + 0.5 * PERIOD / STEPS) * 1e-9;
            sum = 0.0;
            for (int k = 0; k < tones; k++)
                sum += amplitude[k] * $sin(2.0 * PI * flo * (1.0 + bin[k] / 256.0) * t + phase[k] * PI / 180.0);
            rf = sum;
            #(PERIOD / STEPS);
        end
    end

    // Read-out at the start of slots 0 and 4
    always @(posedge int_a_line[0] or posedge int_b_line[0])
        $fdisplay(samples_file, "%.6e %.9e", $realtime * 1e-9, out);

    initial begin
        if (!$value$plusargs("tones=%d", tones)) tones = 1;
        if (tones > MAX_TONES) $fatal(1, "at most %0d tones", MAX_TONES);
        for (int k = 0; k < MAX_TONES; k++) begin
            bin[k] = 1.0;
            amplitude[k] = 0.0;
            phase[k] = 0.0;
        end
        for (int k = 0; k < tones; k++) begin
            real value;
            if ($value$plusargs($sformatf("bin%0d=%%f", k), value)) bin[k] = value;
            if ($value$plusargs($sformatf("amp%0d=%%f", k), value)) amplitude[k] = value;
            if ($value$plusargs($sformatf("phase%0d=%%f", k), value)) phase[k] = value;
        end
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 560;
        if (cycles < 256) $fatal(1, "a run of %0d cycles holds no whole record", cycles);
        if (!$value$plusargs("samples=%s", samples_path)) samples_path = "model_samples.txt";
        samples_file = $fopen(samples_path, "w");
        if (samples_file == 0) $fatal(1, "cannot write %s", samples_path);
        $fdisplay(samples_file, "# time out");
        $display("h = %.6f", dut.leakage_factor(1.0 / flo));
        #(T_RELEASE + cycles * PERIOD);
        $fclose(samples_file);
        $finish;
    end

endmodule
