// The rotation sequencer walks the integrate lines a0..a3, b0..b3 one slot at a
// time with an eight-flop one-hot ring clocked on the rising edge of clk8.
// Dump and reset of each bank are copies of one ring bit retimed on the falling
// edge, so they stay half a slot away from every integrate edge of that bank.
// While rst_n is low both banks are dumped and reset and nothing integrates, and
// we synchronise the release so that the first rotation keeps the same guard.

module mixer_sequencer (
    input  logic       clk8,
    input  logic       rst_n,
    output logic [3:0] int_a,
    output logic [3:0] int_b,
    output logic       dump_a, dump_b, rst_a, rst_b
);

    // Reset synchroniser
    logic [1:0] reset_sync;
    logic       run;

    always_ff @(posedge clk8 or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run = reset_sync[1];

    // Integrate ring
    // a0 is loaded whenever no line of a0..b2 is high. This starts the ring
    // from the all-low reset state and also puts a lost token back.
    logic [7:0] ring;

    always_ff @(posedge clk8 or negedge run)
        if (!run) ring <= 8'b0;
        else      ring <= {ring[6:0], ~|ring[6:0]};

    assign int_a = ring[3:0];
    assign int_b = ring[7:4];

    // Dump and reset, half a slot late
    always_ff @(negedge clk8 or negedge run)
        if (!run) begin
            dump_b <= 1'b1;
            rst_b  <= 1'b1;
            dump_a <= 1'b1;
            rst_a  <= 1'b1;
        end else begin
            dump_b <= ring[0];
            rst_b  <= ring[2];
            dump_a <= ring[4];
            rst_a  <= ring[6];
        end

endmodule
