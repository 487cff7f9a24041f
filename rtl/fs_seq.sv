// Power-on sequencer that reads the eight fuses into the shadow register.
`timescale 1ns / 1ps

module fs_seq (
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
    logic       busy;
    logic [4:0] count;  // cycles since en rose
    logic       clear, start, capture, last;

    // Clear only when both samples are low, so a glitch shorter than a cycle changes nothing.
    assign clear   = !re_sync1 && !re_sync2;
    assign start   = re_sync1 && re_sync2 && !busy && !done;
    assign capture = busy && count[4] && count[0];
    assign last    = busy && count == 5'd31;

    // SEQUENCE
    // The mode pins are sampled without a synchroniser because they are static while re is high.
    // s[0] rises with en and holds through the wake, so the bitline never floats up to vdd.
    always_ff @(posedge clk) begin
        if (clear) begin
            busy   <= 1'b0;
            count  <= 5'd0;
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
            count <= 5'd0;
            s     <= 8'd1;
            en    <= 1'b1;
            sn    <= mode == 2'b00 || mode == 2'b11;
            smb   <= mode == 2'b01;
            smi   <= mode == 2'b10;
        end else if (busy) begin
            count  <= count + 5'd1;
            strobe <= count[4] && !count[0];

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
