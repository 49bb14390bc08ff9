// Counter reset test

`timescale 1ns / 1ps

module counter_reset_tb;

    parameter int SEED = 1;

    localparam int  RESETS = 12;
    localparam real REFERENCE_HZ = 524288.0;
    localparam real TIME_LIMIT_NS = 1.0e8;

    // Reset reaches the outputs through the flip-flops' unit delay, so they are judged this long after it falls.
    localparam real ACT_NS = 5.0;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic [3:0]  gate_log2 = 4'd6;
    logic        duty = 1'b0;
    logic        vfc_en, valid;
    logic [15:0] code;
    wire         vfc_clk;
    real         ratio = 0.2;

    counter dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .vfc_clk(vfc_clk), .gate_log2(gate_log2), .duty(duty),
        .vfc_en(vfc_en), .code(code), .valid(valid)
    );

    vfc_model #(.SEED(SEED)) converter (.ratio(ratio), .en(vfc_en), .out(vfc_clk));

    int random = SEED * 6271 + 3;
    int unknowns = 0;
    int checks = 0;
    bit acted = 0;

    function automatic real uniform();
        return $dist_uniform(random, 0, 999999) / 1.0e6;
    endfunction

    function automatic int pick(input int low, input int high);
        return $dist_uniform(random, low, high);
    endfunction

    // stop a run that never ends
    initial begin
        #(TIME_LIMIT_NS);
        $fatal(1, "watchdog: %0.0f ms of simulated time passed", TIME_LIMIT_NS / 1.0e6);
    end

    // reference clock from a random phase
    localparam real PERIOD = 1.0e9 / REFERENCE_HZ;

    initial begin
        #(PERIOD * uniform());
        forever #(PERIOD / 2.0) clk_ref = ~clk_ref;
    end

    real last_change = -1.0e12;

    always @(vfc_clk) last_change = $realtime;

    // count unknown outputs once reset has acted
    task automatic check(input string where);
        checks++;
        if (vfc_en !== 1'b0 && vfc_en !== 1'b1) note_unknown("vfc_en", where);
        if (valid !== 1'b0 && valid !== 1'b1) note_unknown("valid", where);
        if (^code === 1'bx) note_unknown("code", where);
    endtask

    task automatic note_unknown(input string name, input string where);
        unknowns++;
        if (unknowns <= 20) $display("UNKNOWN at %0.3f us: %s %s", $realtime / 1000.0, name, where);
    endtask

    always @(negedge clk_ref) if (acted) check("at a reference edge");

    always @(vfc_en or valid or code) if (acted) check("on a change");

    // drive the inputs at random between reference edges
    task automatic wander(input int cycles);
        repeat (cycles) begin
            @(negedge clk_ref);
            if (uniform() < 0.01) gate_log2 = 4'(pick(0, 15));
            if (uniform() < 0.01) duty = ~duty;
            if (uniform() < 0.01) ratio = 1.0 / 150.0 + uniform() * (0.36 - 1.0 / 150.0);
        end
    endtask

    // assert reset by an edge, then release it while vfc_clk is still
    task automatic reset_counter(input string where);
        int waited;
        #(PERIOD * uniform());
        rst_n = 1'b0;
        acted = 0;
        #(ACT_NS);
        acted = 1;
        check("in reset");
        $display("reset %s at %0.3f us", where, $realtime / 1000.0);
        repeat (pick(1, 4)) @(negedge clk_ref);
        waited = 0;
        while ($realtime - last_change < 2.0 * PERIOD && waited < 100) begin
            @(negedge clk_ref);
            waited++;
        end
        #(PERIOD / 4.0);
        if ($realtime - last_change < PERIOD) begin
            unknowns++;
            $display("FAIL at %0.3f us: vfc_clk still moving at reset release", $realtime / 1000.0);
        end
        rst_n = 1'b1;
    endtask

    task automatic wait_for(input string what, input int limit);
        int cycles = 0;
        do begin
            @(negedge clk_ref);
            cycles++;
        end while (cycles < limit &&
                   !((what == "valid" && valid === 1'b1) ||
                     (what == "enable" && vfc_en === 1'b1) ||
                     (what == "disable" && vfc_en === 1'b0)));
        if (cycles >= limit) $display("note: no %s within %0d cycles", what, limit);
    endtask

    // the test
    initial begin
        $display("counter reset test, seed %0d", SEED);

        // from the flip-flops' unknown start
        wander(pick(3, 40));
        reset_counter("from the start");

        // mid-gate, continuous
        gate_log2 = 4'd6;
        duty = 1'b0;
        wait_for("valid", 200);
        wander(30);
        reset_counter("mid-gate, continuous");

        // while settling, duty-cycled
        gate_log2 = 4'd7;
        duty = 1'b1;
        wait_for("valid", 400);
        wait_for("disable", 400);
        wait_for("enable", 400);
        wander(20);
        reset_counter("while settling");

        // while off, duty-cycled
        wait_for("valid", 400);
        wander(10);
        reset_counter("while off");

        // just after a code
        duty = 1'b0;
        wait_for("valid", 400);
        reset_counter("after a code");

        // from random states
        for (int index = 5; index < RESETS; index++) begin
            wander(pick(20, 600));
            reset_counter("from a random state");
        end
        wander(200);

        $display("%0d checks after reset", checks);
        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
