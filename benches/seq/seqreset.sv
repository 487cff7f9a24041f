`timescale 1ns / 1ps

module reset_case #(
    parameter int         WAKE        = 16,  // the sequencer's bias settling cycles
    parameter int         HIGH_EDGES  = 0,  // edges with re high before the low time
    parameter int         PULSE_AFTER = 0,  // low edge (1 to 3) followed by a 1 ns re pulse, 0 for none
    parameter logic [1:0] MODE        = 2'b00,
    parameter logic [7:0] FUSES       = 8'h00
) (
    input  logic clk,
    output int   unknown_bits,
    output logic finished
);

    localparam real DRIVE       = 10.0;
    localparam int  LOW_EDGES   = 4;   // the datasheet's minimum
    localparam int  START_EDGES = 3;
    localparam int  READ_CYCLES = WAKE + 16;

    logic       re = HIGH_EDGES > 0;
    logic [1:0] mode = MODE;
    logic [7:0] fuses = FUSES;
    logic       q;

    logic [7:0] s, shadow;
    logic       strobe, sn, smb, smi, en, done;
    logic       checking = 1'b0;

    fs_seq #(.WAKE(WAKE)) dut (
        .clk, .re, .mode, .q, .s, .strobe, .sn, .smb, .smi, .en, .shadow, .done
    );

    fuse_latch latch (.strobe, .s, .fuses, .q);

    function automatic int count_unknown(input logic [21:0] value);
        int count = 0;
        for (int i = 0; i < 22; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count++;
        return count;
    endfunction

    // UNKNOWN OUTPUTS
    // Outputs change only at rising edges, so a falling edge shows what the next rising edge sees.
    initial unknown_bits = 0;

    always @(negedge clk)
        if (checking)
            unknown_bits += count_unknown({s, strobe, sn, smb, smi, en, shadow, done});

    // STIMULUS
    initial begin
        finished = 1'b0;

        #1;
        if (count_unknown({s, strobe, sn, smb, smi, en, shadow, done}) != 22)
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

        if (done !== 1'b1 || shadow !== FUSES)
            $fatal(1, "%m: the read after reset did not finish (done %b, shadow %h, fuses %h, %0d unknown bits)",
                   done, shadow, FUSES, unknown_bits);
        finished = 1'b1;
    end

endmodule


module seqreset #(
    parameter int WAKE = 16  // the sequencer's bias settling cycles
);

    localparam real PERIOD     = 40.0;       // 25 MHz
    localparam int  CASE_EDGES = WAKE + 34;  // at least the longest case

    logic clk = 1'b0;
    int   unknown_low, unknown_pulse, unknown_high, unknown_high_pulse;
    logic finished_low, finished_pulse, finished_high, finished_high_pulse;
    int   edge_count = 0;
    int   watchdog = 4 * CASE_EDGES;  // edges

    always #(PERIOD / 2) clk = ~clk;

    // CASES
    reset_case #(.WAKE(WAKE), .HIGH_EDGES(0), .PULSE_AFTER(0), .MODE(2'b00), .FUSES(8'hA5)) low_from_start (
        .clk, .unknown_bits(unknown_low), .finished(finished_low)
    );

    reset_case #(.WAKE(WAKE), .HIGH_EDGES(0), .PULSE_AFTER(2), .MODE(2'b01), .FUSES(8'h3C)) pulse_while_low (
        .clk, .unknown_bits(unknown_pulse), .finished(finished_pulse)
    );

    reset_case #(.WAKE(WAKE), .HIGH_EDGES(3), .PULSE_AFTER(0), .MODE(2'b10), .FUSES(8'h96)) high_at_start (
        .clk, .unknown_bits(unknown_high), .finished(finished_high)
    );

    reset_case #(.WAKE(WAKE), .HIGH_EDGES(3), .PULSE_AFTER(1), .MODE(2'b11), .FUSES(8'h69)) high_then_pulse (
        .clk, .unknown_bits(unknown_high_pulse), .finished(finished_high_pulse)
    );

    // WATCHDOG
    initial if ($value$plusargs("watchdog=%d", watchdog)) $display("watchdog at %0d edges", watchdog);

    always @(posedge clk) begin
        edge_count++;
        if (edge_count > watchdog)
            $fatal(1, "watchdog: the reset cases did not finish within %0d edges", watchdog);
    end

    initial begin
        wait (finished_low && finished_pulse && finished_high && finished_high_pulse);
        $display("seqreset, wake of %0d cycles: unknown output bits %0d, %0d, %0d and %0d in the four cases",
                 WAKE, unknown_low, unknown_pulse, unknown_high, unknown_high_pulse);
        $display("unknown_outputs = %0d", unknown_low + unknown_pulse + unknown_high + unknown_high_pulse);
        $finish;
    end

endmodule
