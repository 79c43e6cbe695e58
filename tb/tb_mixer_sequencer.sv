// Self-checking testbench of the rotation sequencer
`timescale 1ns / 1ps

module tb_mixer_sequencer;

    localparam real SLOT = 10.39;
    localparam real HALF = SLOT / 2.0;
    localparam real TOLERANCE = 0.001;
    localparam int ROTATIONS = 3;
    localparam int MAX_REPORTS = 20;

    logic       clk8 = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] int_a, int_b;
    logic       dump_a, dump_b, rst_a, rst_b;

    mixer_sequencer dut (.*);

    always #(HALF) clk8 = ~clk8;

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_REPORTS)
            $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    // Control lines of each Cr
    // Bits 0..3 are a0..a3 and 4..7 are b0..b3. Each Cr has its own
    // integrate line and shares dump and reset with its bank.
    function automatic logic [2:0] cr_lines(input int cr);
        if (cr < 4) return {rst_a, dump_a, int_a[cr]};
        else        return {rst_b, dump_b, int_b[cr - 4]};
    endfunction

    function automatic int line_index(input int cr, input int kind);
        if (kind == 0) return cr;
        return 8 + 2 * (cr / 4) + (kind - 1);
    endfunction

    // Expected outputs in a running rotation
    // Order of the vector is {rst_b, dump_b, rst_a, dump_a, int_b, int_a}.
    function automatic logic [11:0] expected(input int slot, input bit late);
        logic [11:0] lines = '0;
        lines[slot] = 1'b1;
        lines[8]  = (slot == 4 && late) || (slot == 5 && !late);
        lines[9]  = (slot == 6 && late) || (slot == 7 && !late);
        lines[10] = (slot == 0 && late) || (slot == 1 && !late);
        lines[11] = (slot == 2 && late) || (slot == 3 && !late);
        return lines;
    endfunction

    localparam logic [11:0] RESET_STATE = 12'hf00;

    string names[12] = '{"a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3",
                         "dump_a", "rst_a", "dump_b", "rst_b"};

    wire [11:0] outputs = {rst_b, dump_b, rst_a, dump_a, int_b, int_a};

    // Startup tracking
    // state 0 holds reset, 1 waits for a0 after the release, 2 runs.
    int  state = 0;
    real release_time = 0.0;
    real first_a1 = 0.0;
    real last_rise_clk = -1.0e9;
    real last_fall_clk = -1.0e9;
    int  edges_since_release = 0;
    real last_rise[12];
    real last_fall[12];
    logic [11:0] previous = 'x;

    initial
        for (int i = 0; i < 12; i++) begin
            last_rise[i] = -1.0e9;
            last_fall[i] = -1.0e9;
        end

    always @(posedge clk8) begin
        last_rise_clk = $realtime;
        if (state == 1) begin
            edges_since_release++;
            if (edges_since_release > 4)
                fail("no a0 within four clk8 edges of the release");
        end
    end

    always @(negedge clk8) last_fall_clk = $realtime;

    // Edge checks
    // Integrate lines may move only on a rising clk8 edge and dump or reset
    // only on a falling one, except when rst_n forces the reset state.
    always @(outputs) begin : edge_checks
        int line, other_line;

        #0;
        for (int i = 0; i < 12; i++) begin
            if (outputs[i] === previous[i] || previous[i] === 1'bx) continue;

            if (rst_n) begin
                if (i < 8 && $realtime != last_rise_clk)
                    fail($sformatf("%s moved off the rising clk8 edge", names[i]));
                if (i >= 8 && $realtime != last_fall_clk)
                    fail($sformatf("%s moved off the falling clk8 edge", names[i]));
            end

            if (outputs[i]) last_rise[i] = $realtime;
            else            last_fall[i] = $realtime;
        end

        // Half-slot guard on every closing switch
        if (rst_n)
            for (int cr = 0; cr < 8; cr++)
                for (int kind = 0; kind < 3; kind++) begin
                    line = line_index(cr, kind);
                    if (last_rise[line] != $realtime) continue;
                    for (int other = 0; other < 3; other++) begin
                        if (other == kind) continue;
                        other_line = line_index(cr, other);
                        if (outputs[other_line])
                            fail($sformatf("Cr %s: %s closed while %s is closed",
                                           names[cr], names[line], names[other_line]));
                        else if ($realtime - last_fall[other_line] < HALF - TOLERANCE)
                            fail($sformatf("Cr %s: %s closed %0.3f ns after %s opened", names[cr],
                                           names[line], $realtime - last_fall[other_line], names[other_line]));
                    end
                end

        if (state == 1 && outputs[7:0] != 0) begin
            if (outputs[7:0] != 8'b1)
                fail($sformatf("first integrate line after the release is %b", outputs[7:0]));
            if (outputs[11:8] != 0)
                fail("a0 began before every dump and reset opened");
            state = 2;
            first_a1 = $realtime;
        end

        previous = outputs;
    end

    // Level checks
    // Sixteen samples a slot, kept off the clock edges.
    task automatic sample();
        logic [11:0] want;
        logic [2:0]  lines;
        real  since;
        int   slot;
        bit   late;

        if ($isunknown(outputs)) begin
            fail($sformatf("unknown output %b", outputs));
            return;
        end

        for (int cr = 0; cr < 8; cr++) begin
            lines = cr_lines(cr);
            if ($countones(lines) > 1 && !(state < 2 && lines == 3'b110))
                fail($sformatf("Cr %s: overlap of integrate, dump and reset (%b)", names[cr], lines));
        end

        if ($countones(outputs[7:0]) > 1)
            fail($sformatf("integrate lines not one-hot (%b)", outputs[7:0]));

        case (state)
            0: if (outputs != RESET_STATE)
                   fail($sformatf("reset state is %b", outputs));
            1: if (outputs[7:0] != 0 || (outputs[11:8] != 4'hf && outputs[11:8] != 4'h0))
                   fail($sformatf("state before the first a0 is %b", outputs));
            default: begin
                since = $realtime - first_a1;
                slot  = int'($floor(since / SLOT)) % 8;
                late  = since - SLOT * $floor(since / SLOT) > HALF;
                want  = expected(slot, late);
                if (outputs != want)
                    fail($sformatf("slot %0d %s half: %b, want %b", slot,
                                   late ? "second" : "first", outputs, want));
            end
        endcase
    endtask

    always @(posedge clk8) begin
        #(SLOT / 32.0);
        for (int k = 0; k < 16; k++) begin
            sample();
            if (k < 15) #(SLOT / 16.0);
        end
    end

    // Reset and release
    task automatic assert_reset();
        rst_n = 1'b0;
        state = 0;
        #(TOLERANCE);
        if (outputs !== RESET_STATE)
            fail($sformatf("reset not asserted at once (%b)", outputs));
    endtask

    task automatic release_at(input real offset);
        @(posedge clk8);
        #(offset);
        rst_n = 1'b1;
        release_time = $realtime;
        edges_since_release = 0;
        state = 1;
    endtask

    real offsets[] = '{0.0, 0.001, SLOT / 4.0, HALF - 0.001, HALF, HALF + 0.001,
                       3.0 * SLOT / 4.0, SLOT - 0.001};
    real assert_points[] = '{0.3, 2.0, HALF, 7.7, SLOT - 0.2, 0.0, 4.1, 9.0};

    initial begin
        #(1.0);
        assert_reset();
        #(3.2 * SLOT);

        foreach (offsets[n]) begin
            release_at(offsets[n]);
            repeat (4 + 8 * ROTATIONS) @(posedge clk8);
            if (state != 2) fail($sformatf("no rotation after the release at %0.3f ns", offsets[n]));

            // Assert reset anywhere in a slot
            repeat (n % 8) @(posedge clk8);
            #(assert_points[n]);
            assert_reset();
            repeat (n % 2 ? 1 : 3) @(posedge clk8);
        end

        // Short reset pulse mid-rotation
        #(2.5);
        assert_reset();
        #(1.0);
        rst_n = 1'b1;
        state = 1;
        edges_since_release = 0;
        repeat (4 + 8 * ROTATIONS) @(posedge clk8);
        if (state != 2) fail("no rotation after a short reset pulse");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
