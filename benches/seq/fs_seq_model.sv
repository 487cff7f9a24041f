`timescale 1ns / 1ps

module fs_seq_model #(
    parameter  int WAKE  = 16,  // bias settling cycles after en rises
    parameter  int PAIRS = 0,   // 1: sixteen fuses voted in pairs (f[i], f[i+8])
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
    output logic             split,
    output logic             known   // cleared at least once since power-up
);

    localparam int FUSE_CYCLES = 2;
    localparam int READ_CYCLES = WAKE + FUSES * FUSE_CYCLES;

    typedef enum logic [1:0] {UNKNOWN, IDLE, READ, FINISHED} phase_t;

    phase_t      phase = UNKNOWN;
    int          cycle;          // edges since en rose
    logic [1:0]  held_mode;
    logic [15:0] raw;            // every fuse as read
    logic [15:0] read_yet;       // fuses read so far
    logic        re_last, re_before;

    // Fuse 0 is selected from en rising through the wake and its own slot.
    function automatic int selected_fuse(input int at);
        return at < WAKE + FUSE_CYCLES ? 0 : (at - WAKE) / FUSE_CYCLES;
    endfunction

    // The strobe's parity follows the wake's, so an odd wake strobes on even cycles.
    function automatic logic strobe_cycle(input int at);
        return at > WAKE && (at - WAKE) % FUSE_CYCLES == 1;
    endfunction

    // Margin-blown reads a pair blown only when both fuses read blown, every other mode when either does.
    function automatic logic vote(input logic [1:0] read_mode, input logic low, input logic high);
        case (read_mode)
            2'b01:   return low && high;
            2'b00,
            2'b10,
            2'b11:   return low || high;
            default: return 1'bx;
        endcase
    endfunction

    // PHASE
    // The decisions use re as seen at the two previous edges, as the synchroniser delivers it.
    always @(posedge clk) begin
        if (re_last === 1'b0 && re_before === 1'b0) begin
            phase    = IDLE;
            raw      = '0;
            read_yet = '0;
        end else if (phase == IDLE && re_last === 1'b1 && re_before === 1'b1) begin
            phase     = READ;
            cycle     = 0;
            held_mode = mode;
        end else if (phase == READ) begin
            if (strobe_cycle(cycle)) begin
                raw[selected_fuse(cycle)]      = q;
                read_yet[selected_fuse(cycle)] = 1'b1;
            end
            cycle = cycle + 1;
            if (cycle == READ_CYCLES)
                phase = FINISHED;
        end

        re_before = re_last;
        re_last   = re;
    end

    // SHADOW
    // A trim bit shows its first fuse until the second is read, then the vote.
    function automatic logic [7:0] shadow_bits(input logic [1:0] read_mode, input logic [15:0] fuses,
                                               input logic [15:0] read_mask);
        logic [7:0] bits = '0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (PAIRS != 0 && read_mask[bit_index + 8])
                bits[bit_index] = vote(read_mode, fuses[bit_index], fuses[bit_index + 8]);
            else if (read_mask[bit_index])
                bits[bit_index] = fuses[bit_index];
        return bits;
    endfunction

    // An unknown fuse makes split unknown unless another pair already differs.
    function automatic logic disagree(input logic [15:0] fuses);
        logic any = 1'b0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            any = any || fuses[bit_index] != fuses[bit_index + 8];
        return any;
    endfunction

    // OUTPUTS
    always_comb begin
        s      = '0;
        strobe = 1'b0;
        sn     = 1'b0;
        smb    = 1'b0;
        smi    = 1'b0;
        en     = phase == READ;
        shadow = shadow_bits(held_mode, raw, read_yet);
        done   = phase == FINISHED;
        split  = PAIRS != 0 && phase == FINISHED && disagree(raw);
        known  = phase != UNKNOWN;

        if (phase == UNKNOWN) begin
            {s, strobe, sn, smb, smi, en, shadow, done} = 'x;
            if (PAIRS != 0)
                split = 1'bx;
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
