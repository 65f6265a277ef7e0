// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

    localparam realtime HALF_PERIOD     = 18.519;
    localparam realtime PERIOD          = 2 * HALF_PERIOD;
    localparam int      MAX_HALF_CYCLES = 40000;
    localparam int      MAX_REPORTS     = 20;
    localparam int      APPLY_EDGE      = 11;
    localparam int      READY_EDGE      = 19;
    localparam int      APPLY_TO_READY  = READY_EDGE - APPLY_EDGE;
    localparam int      OK_TO_APPLY     = 3;

    logic       clk      = 1'b0;
    logic       clock_on = 1'b0;
    logic       checking = 1'b0;
    logic       in_hold_test = 1'b0;
    logic       pd;
    logic       ok;
    logic [2:0] code;

    logic       step;
    logic [3:0] rear;
    logic       ready;
    logic       model_step;
    logic [3:0] model_rear;
    logic       model_ready;
    logic       model_woken;

    int seed            = 27;
    int failures        = 0;
    int unknown_outputs = 0;
    int checks          = 0;
    int reports         = 0;

    sequencer dut (
        .clk  (clk),
        .pd   (pd),
        .ok   (ok),
        .code (code),
        .step (step),
        .rear (rear),
        .ready(ready)
    );

    sequencer_model model (
        .clk  (clk),
        .pd   (pd),
        .ok   (ok),
        .code (code),
        .step (model_step),
        .rear (model_rear),
        .ready(model_ready),
        .woken(model_woken)
    );

    // Run the clock while enabled
    initial
        repeat (MAX_HALF_CYCLES) begin
            #(HALF_PERIOD);
            clk = clock_on ? ~clk : 1'b0;
        end

    function automatic int pick(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    function automatic logic [4:0] setting(input logic [2:0] value);
        case (value[1:0])
            2'd0: return {value[2], 4'b0001};
            2'd1: return {value[2], 4'b0010};
            2'd2: return {value[2], 4'b0100};
            default: return {value[2], 4'b1000};
        endcase
    endfunction

    task automatic report(input string message);
        failures++;
        if (reports < MAX_REPORTS) begin
            reports++;
            $display("FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    // Compare every output with the model
    task automatic check(input string where);
        checks++;
        // Reduce with XOR because $isunknown on a concatenation misfires in
        // this Icarus version.
        if ((^{step, rear, ready}) === 1'bx)
            unknown_outputs++;
        if ({step, rear, ready} !== {model_step, model_rear, model_ready})
            report($sformatf("%s: step %b rear %b ready %b, model step %b rear %b ready %b",
                             where, step, rear, ready, model_step, model_rear, model_ready));
        case (rear)
            4'b0001, 4'b0010, 4'b0100, 4'b1000: ;
            default: report($sformatf("%s: rear %b is not one-hot", where, rear));
        endcase
        if (in_hold_test && !model_woken && {step, rear, ready} !== 6'b1_1000_0)
            report($sformatf("%s: step %b rear %b ready %b during the hold",
                             where, step, rear, ready));
    endtask

    always @(negedge clk)
        if (checking)
            check("cycle check");

    // Power down at a random phase
    task automatic power_down(input int cycles);
        @(posedge clk);
        #(1.0 + pick(30));
        pd = 1'b1;
        #2 ok = 1'b0;
        repeat (cycles) @(posedge clk);
    endtask

    // Release PD and time the wake-up
    task automatic wake_up(input logic [2:0] value, input bit worst_phase,
                           input int ok_edge, output int apply_edge,
                           output int ready_edge);
        realtime fall;
        realtime apply_time;
        string   phase;

        @(negedge clk);
        #1 code = value;
        @(posedge clk);
        if (worst_phase)
            #0.25;
        else
            #(PERIOD - 0.25);
        pd = 1'b0;
        fall = $realtime;
        phase = worst_phase ? "worst" : "best";
        apply_edge = 0;
        ready_edge = 0;
        apply_time = 0;

        for (int edge_count = 1; edge_count <= ok_edge + 20; edge_count++) begin
            @(posedge clk);
            #0.5;
            if (apply_edge == 0 && value != 3'd7 && {step, rear} === setting(value)) begin
                apply_edge = edge_count;
                apply_time = $realtime - 0.5 - fall;
            end
            if (ready_edge == 0 && ready === 1'b1)
                ready_edge = edge_count;
            if (edge_count == ok_edge)
                #2 ok = 1'b1;
        end

        $display("wake code %0d, %s phase, ok at edge %0d: applied at edge %0d (%0.1f ns), ready at edge %0d",
                 value, phase, ok_edge, apply_edge,
                 apply_time, ready_edge);
    endtask

    // Check the wake-up timing
    task automatic expect_timing(input logic [2:0] value, input int ok_edge,
                                 input int apply_edge, input int ready_edge);
        int apply_expected;

        apply_expected = APPLY_EDGE;
        if (ok_edge + OK_TO_APPLY > APPLY_EDGE)
            apply_expected = ok_edge + OK_TO_APPLY;
        if (value != 3'd7 && apply_edge != apply_expected)
            report($sformatf("code %0d applied at edge %0d, expected %0d",
                             value, apply_edge, apply_expected));
        if (ready_edge != apply_expected + APPLY_TO_READY)
            report($sformatf("ready rose at edge %0d, expected %0d",
                             ready_edge, apply_expected + APPLY_TO_READY));
    endtask

    // Change the code at random
    task automatic change_codes(input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            #1;
            if (pick(2) == 0)
                code = pick(8);
        end
    endtask

    task automatic case_start(input string name);
        $display("case %s", name);
    endtask

    task automatic case_end(input string name, input int failures_before);
        $display("case %s: %0d failures", name, failures - failures_before);
    endtask

    initial begin
        int earlier;
        int apply_edge;
        int ready_edge;
        int ok_edge;
        logic [2:0] value;

        $display("seqsim: seed %0d", seed);

        // Reset with no clock, from unknown registers
        case_start("reset_no_clock");
        earlier = failures;
        #5;
        pd = 1'b0;
        ok = 1'b0;
        repeat (4) #2 check("supply ramp with PD low, clock stopped");
        pd = 1'b1;
        repeat (4) #2 check("PD asserted, clock stopped");
        ok = 1'b1;
        code = 3'd0;
        repeat (4) #2 check("PD asserted with ok, clock stopped");
        pd = 1'b0;
        repeat (4) #2 check("released, clock stopped");
        pd = 1'b1;
        ok = 1'b0;
        repeat (4) #2 check("PD asserted again, clock stopped");
        case_end("reset_no_clock", earlier);

        clock_on = 1'b1;
        checking = 1'b1;
        repeat (3) @(posedge clk);

        // Wake up with every code
        case_start("wake_codes");
        earlier = failures;
        for (int index = 0; index < 8; index++) begin
            ok_edge = 2 + pick(6);
            wake_up(index, index % 2 == 0, ok_edge, apply_edge, ready_edge);
            expect_timing(index, ok_edge, apply_edge, ready_edge);
            power_down(3);
        end
        wake_up(3'd5, 1'b1, 12, apply_edge, ready_edge);
        expect_timing(3'd5, 12, apply_edge, ready_edge);
        case_end("wake_codes", earlier);

        // Change the code after wake-up
        case_start("random_codes");
        earlier = failures;
        change_codes(300);
        case_end("random_codes", earlier);

        // Assert PD in operation
        case_start("pd_mid_operation");
        earlier = failures;
        for (int index = 0; index < 10; index++) begin
            power_down(1 + pick(5));
            value = pick(8);
            ok_edge = 2 + pick(6);
            wake_up(value, pick(2), ok_edge, apply_edge, ready_edge);
            expect_timing(value, ok_edge, apply_edge, ready_edge);
            change_codes(10);
        end
        @(posedge clk);
        #5 pd = 1'b1;
        #10 pd = 1'b0;
        change_codes(30);
        case_end("pd_mid_operation", earlier);

        // Drop ok as in a supply dip
        case_start("ok_dip");
        earlier = failures;
        for (int index = 0; index < 10; index++) begin
            @(posedge clk);
            #(1.0 + pick(30));
            ok = 1'b0;
            repeat (1 + pick(6)) @(posedge clk);
            #(1.0 + pick(30));
            ok = 1'b1;
            change_codes(15);
        end
        @(posedge clk);
        #5 ok = 1'b0;
        #4 ok = 1'b1;
        change_codes(15);
        case_end("ok_dip", earlier);

        // Start from random registers with PD low and ok rising late
        case_start("random_start");
        earlier = failures;
        for (int index = 0; index < 20; index++) begin
            code = pick(7);
            ok_edge = 12 + pick(9);
            @(negedge clk);
            #2;
            // Make the inputs unknown first, as on a supply ramp, so that
            // the reset that follows is an edge the flip-flops see.
            pd = 1'bx;
            ok = 1'bx;
            #1;
            dut.release_sync = pick(4);
            dut.hold_count   = pick(16);
            dut.ok_sync      = pick(4);
            dut.settle_count = pick(8);
            dut.step         = pick(2);
            dut.rear         = pick(16);
            dut.ready        = pick(2);
            #1;
            pd = 1'b0;
            ok = 1'b0;
            in_hold_test = 1'b1;
            #1 check("random start");
            apply_edge = 0;
            for (int edge_count = 1; edge_count <= ok_edge + 10; edge_count++) begin
                @(posedge clk);
                #0.5;
                if (apply_edge == 0 && {step, rear} === setting(code))
                    apply_edge = edge_count;
                if (edge_count == ok_edge)
                    #(1.0 + pick(30)) ok = 1'b1;
            end
            in_hold_test = 1'b0;
            if (apply_edge != ok_edge + OK_TO_APPLY)
                report($sformatf("random start %0d: code applied at edge %0d, expected %0d",
                                 index, apply_edge, ok_edge + OK_TO_APPLY));
            change_codes(5);
        end
        case_end("random_start", earlier);

        checking = 1'b0;
        clock_on = 1'b0;
        #(PERIOD);
        $display("seqsim: %0d checks", checks);
        $display("summary failures %0d", failures);
        $display("summary unknown_outputs %0d", unknown_outputs);
        $finish;
    end

endmodule
