// Sequencer reference model

`timescale 1ns / 1ps

module sequencer_model (
    input  logic       clk,
    input  logic       pd,
    input  logic       ok,
    input  logic [2:0] code,
    output logic       step,
    output logic [3:0] rear,
    output logic       ready,
    output logic       woken
);

    localparam int SYNC_EDGES  = 2;
    localparam int HOLD_EDGES  = 8;
    localparam int READY_EDGES = 8;
    localparam int SATURATION  = 1000;

    int         since_release;
    int         since_ok;
    int         loads;
    logic [2:0] shown;

    // An unknown PD or ok counts as reset, as it does for a supply ramp.
    function automatic logic held(input logic pd_now, input logic ok_now);
        return pd_now !== 1'b0 || ok_now !== 1'b1;
    endfunction

    initial begin
        since_release = 0;
        since_ok      = 0;
        loads         = 0;
        shown         = 3'd7;
        ready         = 1'b0;
    end

    // Reset without a clock
    always @(pd or ok) begin
        if (pd !== 1'b0)
            since_release = 0;
        if (held(pd, ok)) begin
            since_ok = 0;
            loads    = 0;
            shown    = 3'd7;
            ready    = 1'b0;
        end
    end

    // Advance one clock
    always @(posedge clk) begin
        if (!held(pd, ok) && since_release >= SYNC_EDGES + HOLD_EDGES
                && since_ok >= SYNC_EDGES) begin
            shown = code;
            if (loads >= READY_EDGES)
                ready = 1'b1;
            if (loads < SATURATION)
                loads = loads + 1;
        end
        if (pd === 1'b0 && since_release < SATURATION)
            since_release = since_release + 1;
        if (!held(pd, ok) && since_ok < SATURATION)
            since_ok = since_ok + 1;
    end

    // Decode the attenuation
    always_comb begin
        step = shown >= 3'd4;
        case (shown % 4)
            0: rear = 4'b0001;
            1: rear = 4'b0010;
            2: rear = 4'b0100;
            default: rear = 4'b1000;
        endcase
    end

    assign woken = loads > 0;

endmodule
