// Wake-up sequencer

`timescale 1ns / 1ns

module sequencer (
    input  logic       clk,
    input  logic       pd,
    input  logic       ok,
    input  logic [2:0] code,
    output logic       step,
    output logic [3:0] rear,
    output logic       ready
);

    logic       halt;
    logic [1:0] release_sync;
    logic [3:0] hold_count;
    logic [1:0] ok_sync;
    logic [3:0] settle_count;
    logic       hold_done;
    logic       apply;

    // The hold runs from the PD release alone, so that it overlaps the bias
    // start-up. ok only gates the end of the hold and resets the outputs.
    assign halt      = pd | ~ok;
    assign hold_done = hold_count[3];
    assign apply     = hold_done & ok_sync[1];

    // Synchronise the PD release
    always_ff @(posedge clk or posedge pd)
        if (pd)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    // Count the hold
    always_ff @(posedge clk or posedge pd)
        if (pd)
            hold_count <= 4'd0;
        else if (release_sync[1] && !hold_done)
            hold_count <= hold_count + 4'd1;

    // Synchronise ok
    always_ff @(posedge clk or posedge halt)
        if (halt)
            ok_sync <= 2'b00;
        else
            ok_sync <= {ok_sync[0], 1'b1};

    // Apply the code
    always_ff @(posedge clk or posedge halt)
        if (halt) begin
            step <= 1'b1;
            rear <= 4'b1000;
        end else if (apply) begin
            step <= code[2];
            rear <= 4'b0001 << code[1:0];
        end

    // Raise ready after the settling cycles
    // Eight cycles cover the gain settling after the code, which takes up to 0.2 us at ss.
    always_ff @(posedge clk or posedge halt)
        if (halt) begin
            settle_count <= 4'd0;
            ready        <= 1'b0;
        end else if (apply) begin
            if (!settle_count[3])
                settle_count <= settle_count + 4'd1;
            ready <= settle_count[3];
        end

endmodule
