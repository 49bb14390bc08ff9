// Counter timing for the datasheet

`timescale 1ns / 1ps

module counter_timing_tb;

    localparam real REFERENCE_NS = 1.0e9 / 32768.0;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        duty = 1'b0;
    logic [3:0]  gate_log2 = 4'd6;
    logic        vfc_en, valid, vfc_clk;
    logic [15:0] code;
    real         ratio = 1.0 / 3.0;
    string       mode = "continuous";

    counter dut (.clk_ref, .rst_n, .vfc_clk, .gate_log2, .duty, .vfc_en, .code, .valid);
    vfc_model #(.SEED(7)) converter (.ratio, .en(vfc_en), .out(vfc_clk));

    always #(REFERENCE_NS / 2.0) clk_ref = ~clk_ref;

    // print every change that the diagram draws
    always @(vfc_en) $display("event %s %0.1f vfc_en %0d", mode, $realtime, vfc_en);
    always @(posedge vfc_clk) $display("event %s %0.1f vfc_clk 1", mode, $realtime);
    always @(posedge valid) #1 $display("event %s %0.1f valid %0d", mode, $realtime - 1.0, code);

    // run each mode from reset for three frames of a 64-cycle gate
    task automatic run_mode(input string name, input logic duty_mode);
        @(negedge clk_ref);
        rst_n = 1'b0;
        mode = name;
        duty = duty_mode;
        repeat (4) @(negedge clk_ref);
        $display("event %s %0.1f reset 1", mode, $realtime);
        rst_n = 1'b1;
        repeat (3 * 128 + 8) @(negedge clk_ref);
    endtask

    initial begin
        run_mode("continuous", 1'b0);
        run_mode("duty", 1'b1);
        $display("timing done");
        $finish;
    end

endmodule
