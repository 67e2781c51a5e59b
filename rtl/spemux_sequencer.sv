// Spemux readout sequencer

`timescale 1ns / 1ps

module spemux_sequencer #(
    parameter int SLOTS = 8
) (
    input  logic             clk,
    input  logic             hold,
    input  logic             reset,
    output logic             sample,
    output logic [SLOTS-1:0] read,
    output logic             busy,
    output logic             first,
    output logic [SLOTS-1:0] boost
);

    localparam int PAIRS = SLOTS / 2;

    // Refuse a slot count that the cells do not have
    if (SLOTS != 8 && SLOTS != 16) begin : slot_count
        $error("spemux_sequencer takes 8 or 16 slots");
    end

    logic             held;
    logic             sync_stage1;
    logic             sync_stage2;
    logic             started;
    logic [PAIRS-1:0] even_slot;
    logic [PAIRS-1:0] odd_slot;
    logic             done_rise;
    logic             done_fall;
    logic             frame_clear;
    logic             frame_reset;

    // Clear the frame after the last slot
    // The clear also empties the synchroniser, which could otherwise take the
    // next HOLD edge, one period later, before it ever saw held low. It is
    // released on the next falling edge and cannot glitch, because its two
    // flops change on opposite edges.
    always_ff @(posedge clk or posedge reset)
        if (reset) done_rise <= 1'b0;
        else       done_rise <= odd_slot[PAIRS-1];

    always_ff @(negedge clk or posedge reset)
        if (reset) done_fall <= 1'b0;
        else       done_fall <= done_rise;

    assign frame_clear = done_rise & ~done_fall;
    assign frame_reset = reset | frame_clear;

    // Sample on the HOLD edge
    // HOLD clocks this flop directly, so the sampling instant does not wait
    // for CLK and a pulse of any width samples once.
    always_ff @(posedge hold or posedge frame_reset)
        if (frame_reset) held <= 1'b0;
        else             held <= 1'b1;

    // Synchronise held
    always_ff @(posedge clk or posedge frame_reset)
        if (frame_reset) begin
            sync_stage1 <= 1'b0;
            sync_stage2 <= 1'b0;
        end else begin
            sync_stage1 <= held;
            sync_stage2 <= sync_stage1;
        end

    // Start one walking one per frame
    always_ff @(negedge clk or posedge frame_reset)
        if (frame_reset) started <= 1'b0;
        else             started <= sync_stage2;

    // Walk on falling edges
    always_ff @(negedge clk or posedge frame_reset)
        if (frame_reset) even_slot <= '0;
        else             even_slot <= {odd_slot[PAIRS-2:0], sync_stage2 & ~started};

    // Walk on rising edges
    always_ff @(posedge clk or posedge frame_reset)
        if (frame_reset) odd_slot <= '0;
        else             odd_slot <= even_slot;

    // Gate enables with CLK
    // Write each vector as one concatenation. Icarus then updates it once for
    // a change of CLK and shows no zero-time overlap of adjacent enables,
    // which it does for assignments bit by bit or in a loop.
    if (SLOTS == 8) begin : enables8
        assign read = {~clk & odd_slot[3], clk & even_slot[3],
                       ~clk & odd_slot[2], clk & even_slot[2],
                       ~clk & odd_slot[1], clk & even_slot[1],
                       ~clk & odd_slot[0], clk & even_slot[0]};

        // Raise each cell to full current one slot ahead
        // Every slot flop is set one slot before its own slot and cleared as
        // that slot ends, so the flops themselves are the enables and at most
        // two of them are high at once.
        assign boost = {odd_slot[3], even_slot[3], odd_slot[2], even_slot[2],
                        odd_slot[1], even_slot[1], odd_slot[0], even_slot[0]};
    end else begin : enables16
        assign read = {~clk & odd_slot[7], clk & even_slot[7],
                       ~clk & odd_slot[6], clk & even_slot[6],
                       ~clk & odd_slot[5], clk & even_slot[5],
                       ~clk & odd_slot[4], clk & even_slot[4],
                       ~clk & odd_slot[3], clk & even_slot[3],
                       ~clk & odd_slot[2], clk & even_slot[2],
                       ~clk & odd_slot[1], clk & even_slot[1],
                       ~clk & odd_slot[0], clk & even_slot[0]};

        assign boost = {odd_slot[7], even_slot[7], odd_slot[6], even_slot[6],
                        odd_slot[5], even_slot[5], odd_slot[4], even_slot[4],
                        odd_slot[3], even_slot[3], odd_slot[2], even_slot[2],
                        odd_slot[1], even_slot[1], odd_slot[0], even_slot[0]};
    end

    assign sample = ~held;
    assign busy   = held;
    assign first  = read[0];

endmodule
