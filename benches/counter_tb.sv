// Counter bench around the converter's model

`timescale 1ns / 1ps

module counter_tb;

    parameter int SEED = 1;

    localparam int  SETTLE = 40;
    localparam int  LEAD = SETTLE + 2;
    localparam int  RELEASE_CYCLES = 2;   // reference edges that pass the reset's release to the state
    localparam int  GATE_LONGEST = 4096;
    localparam real CHIP_HZ = 32768.0;
    localparam real FAST_HZ = 524288.0;
    localparam real WRAP_HZ = 8.0e6;
    localparam real FULL_SCALE = 1.0 / 3.0;
    localparam real TIME_LIMIT_NS = 1.0e9;

    // An OUT edge this close to a sampling edge may land on either side of it, by the order of
    // events in the RTL and by the flip-flops' unit delay in the netlist, so it counts in either gate.
    localparam real GUARD_NS = 5.0;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic [3:0]  gate_log2 = 4'd12;
    logic        duty = 1'b0;
    logic        vfc_en, valid;
    logic [15:0] code;
    wire         vfc_clk;
    real         ratio = FULL_SCALE;

    counter dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .vfc_clk(vfc_clk), .gate_log2(gate_log2), .duty(duty),
        .vfc_en(vfc_en), .code(code), .valid(valid)
    );

    vfc_model #(.SEED(SEED)) converter (.ratio(ratio), .en(vfc_en), .out(vfc_clk));

    // the word entering the synchroniser
`ifdef GATE_LEVEL
    `include "counter_probe.svh"
`else
    `define SYNC_WORD dut.gray_q
`endif
    wire [15:0] word = `SYNC_WORD;

    int failures = 0;
    int random = SEED * 7919 + 17;

    task automatic fail(input string message);
        failures++;
        if (failures <= 30) $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    function automatic real uniform();
        return $dist_uniform(random, 0, 999999) / 1.0e6;
    endfunction

    function automatic int gate_cycles(input logic [3:0] log2);
        int clamped;
        clamped = (log2 < 4) ? 4 : (log2 > 12) ? 12 : int'(log2);
        return 1 << clamped;
    endfunction

    // 0, 1 or 2 for two bits or more, with an unknown bit as two
    function automatic int bits_changed(input logic [15:0] a, input logic [15:0] b);
        logic [15:0] difference;
        difference = a ^ b;
        if (^difference === 1'bx) return 2;
        if (difference == '0) return 0;
        return ((difference & (difference - 16'd1)) == '0) ? 1 : 2;
    endfunction

    // stop a run that never ends
    initial begin
        #(TIME_LIMIT_NS);
        $fatal(1, "watchdog: %0.0f ms of simulated time passed", TIME_LIMIT_NS / 1.0e6);
    end

    // reference clock from a random phase
    real ref_period = 1.0e9 / CHIP_HZ;

    initial begin
        #(ref_period * uniform());
        forever #(ref_period / 2.0) clk_ref = ~clk_ref;
    end

    // count the model's edges
    int unsigned edges = 0;
    real last_rise = -1.0e12, last_change = -1.0e12;

    always @(posedge vfc_clk) begin
        edges++;
        last_rise = $realtime;
    end

    always @(vfc_clk) last_change = $realtime;

    // predict the counter from its specification
    // Each reference edge keeps the edges counted before it (early) and GUARD_NS after it (late).
    int unsigned early [8], late [8];
    int          cycle = 0;
    bit          checking = 0;
    bit          expect_en = 0;
    bit          opens_gate = 1;
    bit          sample_now = 0;
    int          next_sample = 0;
    int          wake = 0;
    int          held = 0;
    int          gate_length = 0;
    int          closed_length = 0;
    int unsigned gate_early, end_early, end_late;
    int unsigned run_early, run_late;
    longint      run_sum = 0;
    int          run_gates = 0;
    int          samples = 0;

    always @(posedge clk_ref) begin : reference_edge
        int slot, instant, length;
        bit continuous;
        cycle++;
        slot = cycle % 8;
        early[slot] = edges - (($realtime - last_rise < GUARD_NS) ? 1 : 0);
        sample_now = 0;
        if (checking && rst_n === 1'b1 && cycle > held) begin
            length = gate_cycles(gate_log2);
            continuous = !duty || length < LEAD;
            if (!expect_en) begin
                if (cycle >= wake || continuous) begin
                    expect_en = 1;
                    next_sample = cycle + LEAD;
                    opens_gate = 1;
                end
            end else if (cycle == next_sample) begin
                instant = (cycle - 2) % 8;
                if (opens_gate) begin
                    run_early = early[instant];
                    run_late = late[instant];
                end else begin
                    sample_now = 1;
                end
                gate_early = end_early;
                closed_length = gate_length;
                end_early = early[instant];
                end_late = late[instant];
                if (opens_gate || continuous) begin
                    gate_length = length;
                    next_sample = cycle + length;
                    opens_gate = 0;
                end else begin
                    expect_en = 0;
                    wake = cycle + length - LEAD;
                end
            end
        end
        #(GUARD_NS) late[slot] = edges;
    end

    // check the outputs between reference edges
    bit wrap_half = 0, wrap_full = 0;
    int unsigned edges_at_release = 0;

    always @(negedge clk_ref) begin
        if (checking && rst_n === 1'b1 && cycle > 0) begin
            if (vfc_en !== expect_en) fail($sformatf("vfc_en is %b, expected %b", vfc_en, expect_en));
            if (valid !== sample_now) fail($sformatf("valid is %b, expected %b", valid, sample_now));
            if (sample_now) begin
                samples++;
                check_code();
                if (!expect_en) close_run();
            end
        end
    end

    task automatic check_code();
        int unsigned model_edges, start_count, end_count;
        model_edges = end_early - gate_early;
        $display("  code %0d, model %0d edges, gate of %0d cycles, VIN/VDD %0.4f, vfc_en %b",
                 code, model_edges, closed_length, ratio, vfc_en);
        if (^code === 1'bx) fail("code is unknown");
        else if (code > model_edges + 1 || code + 1 < model_edges)
            fail($sformatf("code %0d against %0d model edges", code, model_edges));
        run_sum += code;
        run_gates++;

        // note the gates that carry the Gray count over its two hardest steps
        start_count = gate_early - edges_at_release;
        end_count = end_early - edges_at_release;
        if ((start_count + 32768) / 65536 != (end_count + 32768) / 65536) wrap_half = 1;
        if (start_count / 65536 != end_count / 65536) wrap_full = 1;
    endtask

    // the codes of back-to-back gates add up to every edge between their outer sampling instants
    task automatic close_run();
        longint least, most;
        if (run_gates > 0) begin
            least = longint'(end_early) - longint'(run_late);
            most = longint'(end_late) - longint'(run_early);
            $display("  %0d gate(s) in a row: codes add up to %0d, model %0d to %0d edges",
                     run_gates, run_sum, least, most);
            if (run_sum < least || run_sum > most)
                fail($sformatf("codes add up to %0d against %0d to %0d model edges", run_sum, least, most));
        end
        run_sum = 0;
        run_gates = 0;
    endtask

    // one bit per vfc_clk edge into the synchroniser, including anything between edges
    logic [15:0] word_at_edge = '0;
    bit          word_armed = 0;

    always @(posedge vfc_clk) begin
        if (checking && rst_n === 1'b1) begin
            if (word_armed && bits_changed(word, word_at_edge) != 1)
                fail($sformatf("synchroniser input went %h -> %h in one vfc_clk period", word_at_edge, word));
            word_at_edge = word;
            word_armed = 1;
        end
    end

    always @(word) begin
        if (checking && rst_n === 1'b1 && bits_changed(word, word_at_edge) > 1)
            fail($sformatf("synchroniser input passed %h after %h", word, word_at_edge));
    end

    // drop the prediction while reset is low
    always @(negedge rst_n) begin
        if (checking) close_run();
        expect_en = 0;
        wake = 0;
        opens_gate = 1;
        sample_now = 0;
        word_armed = 0;
    end

    // assert reset by an edge, and release it while vfc_clk is still
    task automatic reset_counter();
        int waited;
        #(ref_period * uniform());
        rst_n = 1'b0;
        $display("reset at %0.3f us", $realtime / 1000.0);
        waited = 0;
        do begin
            @(negedge clk_ref);
            waited++;
        end while ($realtime - last_change < 2.0 * ref_period && waited < 100);
        #(ref_period / 4.0);
        if ($realtime - last_change < ref_period) fail("vfc_clk still moving at reset release");
        edges_at_release = edges;
        held = cycle + RELEASE_CYCLES;
        word_at_edge = word;
        if (^word === 1'bx || word !== '0) fail($sformatf("synchroniser input %h in reset", word));
        rst_n = 1'b1;
        checking = 1;
    endtask

    // change the gate just before a running gate ends, so that the next gate takes it
    // Call it between reference edges, as the other steps leave the bench.
    task automatic set_gate(input logic [3:0] log2, input logic cycled);
        int target;
        while (expect_en && !opens_gate && next_sample - cycle > 1) @(negedge clk_ref);
        target = samples + ((expect_en && !opens_gate) ? 1 : 0);
        gate_log2 = log2;
        duty = cycled;
        $display("gate_log2 %0d, duty %b", log2, cycled);
        while (samples < target) @(negedge clk_ref);
    endtask

    // wait until the last of count codes is due at the next reference edge
    // Returning just before it lets a gate set now take the gate after it, without a wasted gate.
    task automatic wait_samples(input int count);
        int target, limit;
        target = samples + count;
        limit = cycle + count * (2 * GATE_LONGEST + LEAD) + 100;
        @(negedge clk_ref);
        while (samples < target - 1 && cycle < limit) @(negedge clk_ref);
        while (samples < target && !(expect_en && !opens_gate && next_sample - cycle == 1) && cycle < limit)
            @(negedge clk_ref);
        if (cycle >= limit) fail($sformatf("no code within %0d cycles", limit));
    endtask

    // wait until a gate is well under way
    task automatic wait_mid_gate();
        int limit;
        limit = cycle + 2 * GATE_LONGEST + LEAD;
        do @(posedge clk_ref);
        while (!(expect_en && !opens_gate && next_sample - cycle > gate_length / 3 &&
                 next_sample - cycle < 2 * gate_length / 3) && cycle < limit);
        @(negedge clk_ref);
    endtask

    // the test
    real spread;

    initial begin
        $display("counter bench, seed %0d, reference at %0.0f Hz", SEED, CHIP_HZ);
        spread = 1.0 + 0.02 * (uniform() - 0.5);

        // the longest gate at full scale, then duty-cycled, at the chip's reference
        // The count passes 0x7FFF -> 0x8000 inside the first duty-cycled gate.
        ratio = FULL_SCALE * spread;
        reset_counter();
        set_gate(4'd12, 1'b0);
        wait_samples(1);
        set_gate(4'd9, 1'b1);
        wait_samples(2);

        // the co-simulation's faster reference from here on
        // The fast model clock carries the count through 0xFFFF -> 0 inside one gate.
        ref_period = 1.0e9 / FAST_HZ;
        converter.set_frequency(WRAP_HZ);
        $display("reference at %0.0f Hz, model held at %0.0f Hz", FAST_HZ, WRAP_HZ);
        set_gate(4'd11, 1'b0);
        wait_samples(1);
        converter.set_frequency(0.0);

        ratio = 0.2 * spread;
        set_gate(4'd4, 1'b0);
        wait_samples(4);
        set_gate(4'd3, 1'b0);
        wait_samples(4);
        set_gate(4'd15, 1'b0);
        wait_samples(2);

        // duty mode with gates too short to settle
        set_gate(4'd4, 1'b1);
        wait_samples(4);
        set_gate(4'd5, 1'b1);
        wait_samples(3);

        // duty mode with settling, then the duty input toggled mid-gate and while off
        ratio = 0.3 * spread;
        set_gate(4'd6, 1'b1);
        wait_samples(3);
        wait_mid_gate();
        duty = 1'b0;
        $display("duty 0 mid-gate");
        wait_samples(2);
        wait_mid_gate();
        duty = 1'b1;
        $display("duty 1 mid-gate");
        wait_samples(1);
        repeat (5) @(negedge clk_ref);
        duty = 1'b0;
        $display("duty 0 while off");
        wait_samples(2);
        wait_mid_gate();
        duty = 1'b1;
        repeat (3) @(negedge clk_ref);
        duty = 1'b0;
        repeat (3) @(negedge clk_ref);
        duty = 1'b1;
        $display("duty pulsed low mid-gate");
        wait_samples(2);

        // reset mid-gate, continuous and duty-cycled
        ratio = 0.1 * spread;
        set_gate(4'd7, 1'b0);
        wait_samples(1);
        wait_mid_gate();
        reset_counter();
        wait_samples(3);
        set_gate(4'd6, 1'b1);
        wait_samples(1);
        wait_mid_gate();
        reset_counter();
        wait_samples(2);

        // the input's ends
        ratio = 1.0 / 150.0;
        set_gate(4'd8, 1'b0);
        wait_samples(2);
        ratio = 0.36;
        wait_samples(2);
        repeat (2) @(negedge clk_ref);
        close_run();

        if (!wrap_half) fail("no gate carried the count from 0x7FFF to 0x8000");
        if (!wrap_full) fail("no gate carried the count from 0xFFFF to 0");
        $display("%0d codes checked, %0d model edges", samples, edges);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
