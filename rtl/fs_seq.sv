// Power-on sequencer that reads the eight fuses into the shadow register.
`timescale 1ns / 1ps

module fs_seq #(
    parameter int WAKE = 16  // bias settling cycles after en rises, at least 600 ns of clock
) (
    input  logic       clk,
    input  logic       re,
    input  logic [1:0] mode,
    input  logic       q,
    output logic [7:0] s,
    output logic       strobe,
    output logic       sn,
    output logic       smb,
    output logic       smi,
    output logic       en,
    output logic [7:0] shadow,
    output logic       done
);

    // RE SYNCHRONISER
    logic re_sync1, re_sync2;

    always_ff @(posedge clk) begin
        re_sync1 <= re;
        re_sync2 <= re_sync1;
    end

    // CONTROL
    localparam int LAST = WAKE + 15;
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

    // SEQUENCE
    // The mode pins are sampled without a synchroniser because they are static while re is high.
    // s[0] rises with en and holds through the wake, so the bitline never floats up to vdd.
    always_ff @(posedge clk) begin
        if (clear) begin
            busy   <= 1'b0;
            count  <= '0;
            s      <= 8'd0;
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
            s     <= 8'd1;
            en    <= 1'b1;
            sn    <= mode == 2'b00 || mode == 2'b11;
            smb   <= mode == 2'b01;
            smi   <= mode == 2'b10;
        end else if (busy) begin
            count  <= count + 1'b1;
            strobe <= reading && !slot[0];

            if (capture) begin
                shadow <= (shadow & ~s) | (s & {8{q}});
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
