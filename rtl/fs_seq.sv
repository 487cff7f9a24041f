// Power-on sequencer that reads the fuses into the shadow register.
`timescale 1ns / 1ps

module fs_seq #(
    parameter  int WAKE  = 16,  // bias settling cycles after en rises, at least 600 ns of clock
    parameter  int PAIRS = 0,   // 1: sixteen fuses, trim bit i the vote of f[i] and f[i+8]
    localparam int FUSES = 8 * (PAIRS + 1)
) (
    input  logic             clk,
    input  logic             re,
    input  logic [1:0]       mode,
    input  logic             q,
    output logic [FUSES-1:0] s,
    output logic             strobe,
    output logic             sn,
    output logic             smb,
    output logic             smi,
    output logic             en,
    output logic [7:0]       shadow,
    output logic             done,
    output logic             split  // tied to 0 without pairs, as ports can't depend on PAIRS
);

    // RE SYNCHRONISER
    logic re_sync1, re_sync2;

    always_ff @(posedge clk) begin
        re_sync1 <= re;
        re_sync2 <= re_sync1;
    end

    // CONTROL
    localparam int LAST = WAKE + 2 * FUSES - 1;
    localparam int COUNT_BITS = $clog2(LAST + 1);

    logic                  busy;
    logic [COUNT_BITS-1:0] count;  // cycles since en rose
    logic [COUNT_BITS-1:0] slot;   // cycles since the wake ended
    logic                  reading, clear, start, capture, last;

    // Clear only when both samples are low, so a glitch shorter than a cycle changes nothing.
    assign clear   = !re_sync1 && !re_sync2;
    assign start   = re_sync1 && re_sync2 && !busy && !done;
    assign slot    = count - COUNT_BITS'(WAKE);
    assign reading = count >= COUNT_BITS'(WAKE);
    assign capture = busy && reading && slot[0];
    assign last    = busy && count == COUNT_BITS'(LAST);

    // PAIRS
    if (PAIRS != 0 && PAIRS != 1) begin : pairs_check
        $error("fs_seq: PAIRS must be 0 or 1");
    end

    // The first fuse of a pair waits in the shadow register until its partner is read. Margin-blown
    // reads a pair blown only if both fuses are, every other mode if either is. A disagreement is
    // collected over the read and shown from the last capture, with done.
    logic [7:0] paired;  // the shadow register after a capture, with pairs

    if (PAIRS != 0) begin : pairs
        logic [7:0] first, second, vote;
        logic       differs, seen, held;

        assign first    = s[7:0];
        assign second   = s[15:8];
        assign vote     = smb ? shadow & {8{q}} : shadow | {8{q}};
        assign differs  = |(second & (shadow ^ {8{q}}));
        assign paired   = (shadow & ~(first | second)) | (first & {8{q}}) | (second & vote);

        always_ff @(posedge clk) begin
            if (clear) begin
                seen <= 1'b0;
                held <= 1'b0;
            end else if (capture) begin
                seen <= seen || differs;
                if (last)
                    held <= seen || differs;
            end
        end

        assign split = held;
    end else begin : single
        assign paired = 8'd0;
        assign split  = 1'b0;
    end

    // SEQUENCE
    // The mode pins are sampled without a synchroniser because they are static while re is high.
    // s[0] rises with en and holds through the wake, so the bitline never floats up to vdd.
    always_ff @(posedge clk) begin
        if (clear) begin
            busy   <= 1'b0;
            count  <= '0;
            s      <= '0;
            strobe <= 1'b0;
            sn     <= 1'b0;
            smb    <= 1'b0;
            smi    <= 1'b0;
            en     <= 1'b0;
            shadow <= 8'd0;
            done   <= 1'b0;
        end else if (start) begin
            busy  <= 1'b1;
            count <= '0;
            s     <= FUSES'(1);
            en    <= 1'b1;
            sn    <= mode == 2'b00 || mode == 2'b11;
            smb   <= mode == 2'b01;
            smi   <= mode == 2'b10;
        end else if (busy) begin
            count  <= count + 1'b1;
            strobe <= reading && !slot[0];

            // The eight-fuse capture is written as it always was, so that its netlist is unchanged.
            if (capture) begin
                shadow <= PAIRS != 0 ? paired : (shadow & ~s) | (s & {8{q}});
                s      <= s << 1;
            end

            if (last) begin
                busy <= 1'b0;
                en   <= 1'b0;
                sn   <= 1'b0;
                smb  <= 1'b0;
                smi  <= 1'b0;
                done <= 1'b1;
            end
        end
    end

endmodule
