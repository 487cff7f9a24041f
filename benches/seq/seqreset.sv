`timescale 1ns / 1ps

module reset_case #(
    parameter int          WAKE        = 16,  // the sequencer's bias settling cycles
    parameter int          PAIRS       = 0,   // 1: the sixteen-fuse build
    parameter int          HIGH_EDGES  = 0,   // edges with re high before the low time
    parameter int          PULSE_AFTER = 0,   // low edge (1 to 3) followed by a 1 ns re pulse, 0 for none
    parameter logic [1:0]  MODE        = 2'b00,
    parameter logic [15:0] PATTERN     = 16'h0000  // f15 to f0, the upper half unused without pairs
) (
    input  logic clk,
    output int   unknown_bits,
    output logic finished
);

    localparam real DRIVE       = 10.0;
    localparam int  LOW_EDGES   = 4;   // the datasheet's minimum
    localparam int  START_EDGES = 3;
    localparam int  FUSES       = 8 * (PAIRS + 1);
    localparam int  READ_CYCLES = WAKE + 2 * FUSES;
    localparam int  OUTPUTS     = FUSES + 15;  // output bits, split included

    // The word and split that the read must leave
    localparam logic [7:0] LOW_HALF  = PATTERN[7:0];
    localparam logic [7:0] HIGH_HALF = PATTERN[15:8];
    localparam logic [7:0] WORD      = PAIRS == 0 ? LOW_HALF
                                     : MODE == 2'b01 ? LOW_HALF & HIGH_HALF : LOW_HALF | HIGH_HALF;
    localparam logic       SPLIT     = PAIRS != 0 && LOW_HALF != HIGH_HALF;

    logic             re = HIGH_EDGES > 0;
    logic [1:0]       mode = MODE;
    logic [FUSES-1:0] fuses = PATTERN[FUSES-1:0];
    logic             q;

    logic [FUSES-1:0] s;
    logic [7:0]       shadow;
    logic             strobe, sn, smb, smi, en, done, split;
    logic             checking = 1'b0;

    fs_seq #(.WAKE(WAKE), .PAIRS(PAIRS)) dut (
        .clk, .re, .mode, .q, .s, .strobe, .sn, .smb, .smi, .en, .shadow, .done, .split
    );

    fuse_latch #(.FUSES(FUSES)) latch (.strobe, .s, .fuses, .q);

    function automatic int count_unknown(input logic [OUTPUTS-1:0] value);
        int count = 0;
        for (int i = 0; i < OUTPUTS; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count++;
        return count;
    endfunction

    // UNKNOWN OUTPUTS
    // Outputs change only at rising edges, so a falling edge shows what the next rising edge sees.
    initial unknown_bits = 0;

    always @(negedge clk)
        if (checking)
            unknown_bits += count_unknown({s, strobe, sn, smb, smi, en, shadow, done, split});

    // STIMULUS
    // The eight-fuse split is a constant, so it is the one output known before the first edge.
    initial begin
        finished = 1'b0;

        #1;
        if (PAIRS == 0 && split !== 1'b0)
            $fatal(1, "%m: split is %b in the eight-fuse build, not a constant 0", split);
        if (count_unknown({s, strobe, sn, smb, smi, en, shadow, done, split}) != OUTPUTS - (PAIRS == 0))
            $fatal(1, "%m: outputs known before the first edge, so the start is not unknown");

        if (HIGH_EDGES > 0) begin
            repeat (HIGH_EDGES) @(posedge clk);
            #(DRIVE) re = 1'b0;
        end

        for (int low = 1; low <= LOW_EDGES; low++) begin
            @(posedge clk);
            if (low == 3)
                checking = 1'b1;
            if (low == PULSE_AFTER) begin
                #(DRIVE + 5.0) re = 1'b1;
                #1.0           re = 1'b0;
            end
        end

        // FULL READ
        #(DRIVE) re = 1'b1;
        repeat (START_EDGES + READ_CYCLES + 2) @(posedge clk);
        #(DRIVE) checking = 1'b0;

        if (done !== 1'b1 || shadow !== WORD || split !== SPLIT)
            $fatal(1, "%m: the read after reset did not finish (done %b, shadow %h, split %b, fuses %h, %0d unknown bits)",
                   done, shadow, split, fuses, unknown_bits);
        finished = 1'b1;
    end

endmodule


module seqreset #(
    parameter int WAKE  = 16,  // the sequencer's bias settling cycles
    parameter int PAIRS = 0    // 1: the sixteen-fuse build
);

    localparam real PERIOD     = 40.0;                         // 25 MHz
    localparam int  CASE_EDGES = WAKE + 16 * (PAIRS + 1) + 18;  // at least the longest case

    logic clk = 1'b0;
    int   unknown_low, unknown_pulse, unknown_high, unknown_high_pulse;
    logic finished_low, finished_pulse, finished_high, finished_high_pulse;
    int   edge_count = 0;
    int   watchdog = 4 * CASE_EDGES;  // edges

    always #(PERIOD / 2) clk = ~clk;

    // CASES
    // Without pairs only the lower byte is read. With pairs, split is 1, 1, 0 and 1.
    reset_case #(.WAKE(WAKE), .PAIRS(PAIRS), .HIGH_EDGES(0), .PULSE_AFTER(0), .MODE(2'b00), .PATTERN(16'h5AA5))
        low_from_start (.clk, .unknown_bits(unknown_low), .finished(finished_low));

    reset_case #(.WAKE(WAKE), .PAIRS(PAIRS), .HIGH_EDGES(0), .PULSE_AFTER(2), .MODE(2'b01), .PATTERN(16'h3D3C))
        pulse_while_low (.clk, .unknown_bits(unknown_pulse), .finished(finished_pulse));

    reset_case #(.WAKE(WAKE), .PAIRS(PAIRS), .HIGH_EDGES(3), .PULSE_AFTER(0), .MODE(2'b10), .PATTERN(16'h9696))
        high_at_start (.clk, .unknown_bits(unknown_high), .finished(finished_high));

    reset_case #(.WAKE(WAKE), .PAIRS(PAIRS), .HIGH_EDGES(3), .PULSE_AFTER(1), .MODE(2'b11), .PATTERN(16'h6169))
        high_then_pulse (.clk, .unknown_bits(unknown_high_pulse), .finished(finished_high_pulse));

    // WATCHDOG
    initial if ($value$plusargs("watchdog=%d", watchdog)) $display("watchdog at %0d edges", watchdog);

    always @(posedge clk) begin
        edge_count++;
        if (edge_count > watchdog)
            $fatal(1, "watchdog: the reset cases did not finish within %0d edges", watchdog);
    end

    initial begin
        wait (finished_low && finished_pulse && finished_high && finished_high_pulse);
        $display("seqreset, %0d fuses, wake of %0d cycles: unknown output bits %0d, %0d, %0d and %0d in the four cases",
                 8 * (PAIRS + 1), WAKE, unknown_low, unknown_pulse, unknown_high, unknown_high_pulse);
        $display("unknown_outputs = %0d", unknown_low + unknown_pulse + unknown_high + unknown_high_pulse);
        $finish;
    end

endmodule
