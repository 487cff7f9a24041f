`timescale 1ns / 1ps

module seqbench #(
    parameter int WAKE  = 16,  // the sequencer's bias settling cycles
    parameter int PAIRS = 0    // 1: the sixteen-fuse build
);

    localparam real PERIOD      = 40.0;   // 25 MHz
    localparam real DRIVE       = 10.0;   // stimulus moves this long after a rising edge
    localparam int  START_EDGES = 3;      // re rising to en rising
    localparam int  FUSES       = 8 * (PAIRS + 1);
    localparam int  READ_CYCLES = WAKE + 2 * FUSES;  // en rising to done rising
    localparam int  SHOWN       = 20;     // mismatches printed in full
    localparam int  SEED        = 20251;

    // SIGNALS
    logic             clk   = 1'b0;
    logic             re    = 1'b0;
    logic [1:0]       mode  = 2'b00;
    logic [FUSES-1:0] fuses = '0;
    logic             q;

    logic [FUSES-1:0] s, s_model;
    logic [7:0]       shadow, shadow_model;
    logic             strobe, sn, smb, smi, en, done, split;
    logic             strobe_model, sn_model, smb_model, smi_model, en_model, done_model, split_model, known;

    always #(PERIOD / 2) clk = ~clk;

    fs_seq #(.WAKE(WAKE), .PAIRS(PAIRS)) dut (
        .clk, .re, .mode, .q, .s, .strobe, .sn, .smb, .smi, .en, .shadow, .done, .split
    );

    fs_seq_model #(.WAKE(WAKE), .PAIRS(PAIRS)) model (
        .clk, .re, .mode, .q,
        .s(s_model), .strobe(strobe_model), .sn(sn_model), .smb(smb_model), .smi(smi_model),
        .en(en_model), .shadow(shadow_model), .done(done_model), .split(split_model), .known
    );

    fuse_latch #(.FUSES(FUSES)) latch (.strobe, .s, .fuses, .q);

    // COUNTS
    int    failures = 0;
    int    checks   = 0;
    int    reads    = 0;
    string label    = "power-up";

    // WATCHDOG
    localparam int RUN_EDGES = (READ_CYCLES + 6)
                             * (3 * READ_CYCLES / 2 + (PAIRS == 0 ? 110 : 301));  // within 1 % of a whole run

    int edge_count = 0;
    int watchdog   = 3 * RUN_EDGES;  // edges

    initial if ($value$plusargs("watchdog=%d", watchdog)) $display("watchdog at %0d edges", watchdog);

    always @(posedge clk) begin
        edge_count++;
        if (edge_count > watchdog)
            $fatal(1, "watchdog: no finish after %0d edges, in %s", watchdog, label);
    end

    // CHECKS
    task automatic compare(input string what, input logic [15:0] got, input logic [15:0] want);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= SHOWN)
                $display("mismatch in %s at edge %0d: %s is %0h, expected %0h", label, edge_count, what, got, want);
        end
    endtask

    // Outputs settle at the rising edge and are compared at the falling one.
    always @(negedge clk) begin
        if (known) begin
            compare("s", s, s_model);
            compare("strobe", strobe, strobe_model);
            compare("sn", sn, sn_model);
            compare("smb", smb, smb_model);
            compare("smi", smi, smi_model);
            compare("en", en, en_model);
            compare("shadow", shadow, shadow_model);
            compare("done", done, done_model);
            compare("tap selects high", sn + smb + smi, en === 1'b1 ? 8'd1 : 8'd0);
            if (PAIRS != 0)
                compare("split", split, split_model);
        end
    end

    // READ TIMING
    // Counted at the bench, apart from the model: done at edge WAKE + 32 after en rises, with the
    // sixteen strobes at edges WAKE + 1 to WAKE + 31.
    int en_edges, strobes, first_strobe, last_strobe;
    logic en_before, strobe_before, done_before;

    always @(negedge clk) begin
        if (PAIRS != 0 && known) begin
            en_edges++;
            if (en === 1'b1 && en_before !== 1'b1) begin
                en_edges = 0;
                strobes  = 0;
            end

            if (strobe === 1'b1 && strobe_before !== 1'b1) begin
                strobes++;
                if (strobes == 1)
                    first_strobe = en_edges;
                last_strobe = en_edges;
            end

            if (done === 1'b1 && done_before !== 1'b1) begin
                compare("edges from en to done", en_edges, WAKE + 32);
                compare("strobes in the read", strobes, 16);
                compare("edge of the first strobe", first_strobe, WAKE + 1);
                compare("edge of the last strobe", last_strobe, WAKE + 31);
            end
        end

        en_before     = en;
        strobe_before = strobe;
        done_before   = done;
    end

    // The trim word as the datasheet gives it: f[i] alone, or the pair (f[i], f[i+8]) voted with AND in
    // margin-blown and OR in every other mode.
    function automatic logic [7:0] trim_word(input logic [1:0] read_mode, input logic [15:0] pattern);
        if (PAIRS == 0)
            return pattern[7:0];
        return read_mode == 2'b01 ? pattern[7:0] & pattern[15:8] : pattern[7:0] | pattern[15:8];
    endfunction

    function automatic logic pairs_differ(input logic [15:0] pattern);
        return pattern[15:8] != pattern[7:0];
    endfunction

    task automatic check_read(input logic [1:0] read_mode, input logic [FUSES-1:0] pattern);
        compare("shadow after the read", shadow, trim_word(read_mode, 16'(pattern)));
        compare("done after the read", done, 1'b1);
        compare("en after the read", en, 1'b0);
        compare("s after the read", s, '0);
        compare("taps after the read", {sn, smb, smi}, 3'b000);
        compare("strobe after the read", strobe, 1'b0);
        if (PAIRS != 0)
            compare("split after the read", split, pairs_differ(16'(pattern)));
    endtask

    task automatic check_cleared();
        compare("shadow after reset", shadow, 8'h00);
        compare("done after reset", done, 1'b0);
        compare("en after reset", en, 1'b0);
        compare("s after reset", s, '0);
        compare("taps after reset", {sn, smb, smi}, 3'b000);
        compare("strobe after reset", strobe, 1'b0);
        if (PAIRS != 0)
            compare("split after reset", split, 1'b0);
    endtask

    // STIMULUS STEPS
    // Every step starts and ends DRIVE after a rising edge.
    task automatic edges(input int count);
        repeat (count) @(posedge clk);
        #(DRIVE);
    endtask

    task automatic glitch_between();
        #(PERIOD / 2 - DRIVE + 2.0) re = ~re;
        #5.0                        re = ~re;
        edges(1);
    endtask

    task automatic glitch_on_edge();
        #(PERIOD - DRIVE - 2.5) re = ~re;
        #5.0                    re = ~re;
        #(DRIVE - 2.5);
    endtask

    // READS
    task automatic start_read(input logic [1:0] read_mode, input logic [FUSES-1:0] pattern);
        mode  = read_mode;
        fuses = pattern;
        re    = 1'b1;
        reads++;
    endtask

    task automatic read(input logic [1:0] read_mode, input logic [FUSES-1:0] pattern);
        start_read(read_mode, pattern);
        edges(START_EDGES + READ_CYCLES);
        check_read(read_mode, pattern);
    endtask

    // Reset is reached at the third edge, so two low edges are the shortest gap before a read.
    task automatic drop_re(input int low_edges);
        re = 1'b0;
        edges(low_edges);
        if (low_edges >= 3)
            check_cleared();
    endtask

    // Low glitches on every second edge, or between edges, from en rising to after done.
    task automatic glitched_read(input logic [1:0] read_mode, input logic [FUSES-1:0] pattern,
                                 input bit on_edges, input int offset);
        start_read(read_mode, pattern);
        edges(START_EDGES + offset);
        repeat ((READ_CYCLES + 2 - offset) / 2) begin
            if (on_edges)
                glitch_on_edge();
            else
                glitch_between();
            edges(1);
        end
        check_read(read_mode, pattern);
    endtask

    // TESTS
    int               seed = SEED;
    logic [FUSES-1:0] pattern;
    logic [15:0]      word;
    logic [1:0]       read_mode;

    // Pair patterns, for the sixteen-fuse build only
    function automatic logic [15:0] with_pair(input logic [15:0] background, input int pair,
                                              input logic [1:0] state);
        logic [15:0] result = background;
        result[pair]     = state[0];
        result[pair + 8] = state[1];
        return result;
    endfunction

    function automatic string fuse_state(input logic blown);
        return blown ? "blown" : "intact";
    endfunction

    function automatic logic [15:0] agreeing(input logic [15:0] random);
        return {random[7:0], random[7:0]};
    endfunction

    function automatic logic [15:0] disagreeing(input logic [15:0] random);
        return {~random[7:0], random[7:0]};
    endfunction

    initial begin
        // POWER-UP, RE LOW FOR FOUR EDGES
        edges(4);
        check_cleared();

        if (PAIRS == 0) begin
            // EVERY MODE, WALKING ONE AND WALKING ZERO
            for (int code = 0; code < 4; code++) begin
                for (int fuse = 0; fuse < 8; fuse++) begin
                    label = $sformatf("mode %b, walking one at fuse %0d", code[1:0], fuse);
                    read(code[1:0], 8'h01 << fuse);
                    drop_re(3);

                    label = $sformatf("mode %b, walking zero at fuse %0d", code[1:0], fuse);
                    read(code[1:0], ~(8'h01 << fuse));
                    drop_re(3);
                end
            end
        end else begin
            // EVERY MODE, EVERY PAIR IN EACH STATE
            // One pair moves through its four states while every other pair agrees, intact or blown,
            // so split follows that pair alone.
            for (int code = 0; code < 4; code++) begin
                for (int blown = 0; blown < 2; blown++) begin
                    for (int pair = 0; pair < 8; pair++) begin
                        for (int state = 0; state < 4; state++) begin
                            label = $sformatf("mode %b, pair %0d with f%0d %0s and f%0d %0s, the rest %0s", code[1:0],
                                              pair, pair, fuse_state(state[0]), pair + 8, fuse_state(state[1]),
                                              fuse_state(blown[0]));
                            read(code[1:0], with_pair(blown ? 16'hFFFF : 16'h0000, pair, state[1:0]));
                            drop_re(3);
                        end
                    end
                end
            end
        end

        // SEEDED RANDOM PATTERNS
        for (int count = 0; count < 16; count++) begin
            pattern = $random(seed);
            label   = $sformatf("mode %b, random pattern %h", count[1:0], pattern);
            read(count[1:0], pattern);
            drop_re(3);
        end

        // RE FALLS MID-READ, THEN A FULL READ
        // The reset lands at cycle "at" after en rises, from cycle 2 (the first that two low
        // samples can reach) to two cycles after done. re stays low for two or four edges.
        // With pairs, every pair of the aborted read disagrees, and every pair of the full read agrees
        // after half the resets of each length, so a split left over from the aborted read shows.
        for (int at = 2; at <= READ_CYCLES + 2; at++) begin
            read_mode = $random(seed);
            label     = $sformatf("mode %b, reset at cycle %0d", read_mode, at);
            word      = $random(seed);
            start_read(read_mode, PAIRS == 0 ? word : disagreeing(word));
            edges(at);
            drop_re(at % 2 ? 2 : 4);

            word    = $random(seed);
            pattern = PAIRS == 0 || at % 4 >= 2 ? word : agreeing(word);
            label   = $sformatf("mode %b, full read after a reset at cycle %0d", read_mode, at);
            read(read_mode, pattern);
            drop_re(3);
        end

        // LOW GLITCHES WHILE RE IS HIGH
        for (int code = 0; code < 4; code++) begin
            label = $sformatf("mode %b, low glitches between edges", code[1:0]);
            glitched_read(code[1:0], $random(seed), 1'b0, code % 2);
            drop_re(3);

            label = $sformatf("mode %b, low glitches on odd edges", code[1:0]);
            glitched_read(code[1:0], $random(seed), 1'b1, 0);
            drop_re(3);

            label = $sformatf("mode %b, low glitches on even edges", code[1:0]);
            glitched_read(code[1:0], $random(seed), 1'b1, 1);
            drop_re(3);
        end

        // HIGH GLITCHES WHILE RE IS LOW
        label = "high glitches in reset";
        repeat (4) begin
            glitch_between();
            glitch_on_edge();
            edges(1);
        end
        check_cleared();

        // A LOW GLITCH AS RE RISES
        // re seen high, low, high: en rises two edges later than usual.
        label = "low glitch on the second edge after re rises";
        pattern = $random(seed);
        start_read(2'b10, pattern);
        edges(1);
        glitch_on_edge();
        edges(START_EDGES + READ_CYCLES);
        check_read(2'b10, pattern);
        drop_re(3);

        // MODE PINS MOVE WHILE RE IS HIGH
        for (int code = 0; code < 4; code++) begin
            pattern = $random(seed);
            label   = $sformatf("mode %b held while the pins move", code[1:0]);
            start_read(code[1:0], pattern);
            edges(START_EDGES);
            repeat (READ_CYCLES + 4) begin
                mode = mode + 2'b01;
                edges(1);
            end
            check_read(code[1:0], pattern);
            drop_re(3);
        end

        // BACK-TO-BACK READS
        for (int count = 0; count < 8; count++) begin
            pattern = $random(seed);
            label   = $sformatf("mode %b, back-to-back read %0d", count[1:0], count);
            read(count[1:0], pattern);
            drop_re(2);
        end
        edges(1);
        check_cleared();

        $display("seqbench, %0d fuses, wake of %0d cycles: %0d reads, %0d edges, %0d checks",
                 FUSES, WAKE, reads, edge_count, checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
