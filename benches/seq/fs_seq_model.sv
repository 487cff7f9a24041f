`timescale 1ns / 1ps

module fs_seq_model #(
    parameter int WAKE = 16  // bias settling cycles after en rises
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
    output logic       done,
    output logic       known   // cleared at least once since power-up
);

    localparam int FUSE_CYCLES = 2;
    localparam int READ_CYCLES = WAKE + 8 * FUSE_CYCLES;

    typedef enum logic [1:0] {UNKNOWN, IDLE, READ, FINISHED} phase_t;

    phase_t     phase = UNKNOWN;
    int         cycle;          // edges since en rose
    logic [1:0] held_mode;
    logic [7:0] bits;
    logic       re_last, re_before;

    // Fuse 0 is selected from en rising through the wake and its own slot.
    function automatic int selected_fuse(input int at);
        return at < WAKE + FUSE_CYCLES ? 0 : (at - WAKE) / FUSE_CYCLES;
    endfunction

    // The strobe's parity follows the wake's, so an odd wake strobes on even cycles.
    function automatic logic strobe_cycle(input int at);
        return at > WAKE && (at - WAKE) % FUSE_CYCLES == 1;
    endfunction

    // PHASE
    // The decisions use re as seen at the two previous edges, as the synchroniser delivers it.
    always @(posedge clk) begin
        if (re_last === 1'b0 && re_before === 1'b0) begin
            phase = IDLE;
            bits  = 8'h00;
        end else if (phase == IDLE && re_last === 1'b1 && re_before === 1'b1) begin
            phase     = READ;
            cycle     = 0;
            held_mode = mode;
        end else if (phase == READ) begin
            if (strobe_cycle(cycle))
                bits[selected_fuse(cycle)] = q;
            cycle = cycle + 1;
            if (cycle == READ_CYCLES)
                phase = FINISHED;
        end

        re_before = re_last;
        re_last   = re;
    end

    // OUTPUTS
    always_comb begin
        s      = 8'h00;
        strobe = 1'b0;
        sn     = 1'b0;
        smb    = 1'b0;
        smi    = 1'b0;
        en     = phase == READ;
        shadow = bits;
        done   = phase == FINISHED;
        known  = phase != UNKNOWN;

        if (phase == UNKNOWN) begin
            {s, strobe, sn, smb, smi, en, shadow, done} = 'x;
        end else if (phase == READ) begin
            s[selected_fuse(cycle)] = 1'b1;
            strobe = strobe_cycle(cycle);
            case (held_mode)
                2'b01:   smb = 1'b1;
                2'b10:   smi = 1'b1;
                default: sn  = 1'b1;  // 11 is reserved and reads as normal
            endcase
        end
    end

endmodule
