// Counter co-simulation top

`timescale 1ns / 1ps

module counter_cosim (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic vfc_clk,
    output logic vfc_en,
    output logic valid
);

    logic [3:0]  gate_log2;
    logic        duty;
    logic [15:0] code;
    integer      record;

    counter dut (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .vfc_clk   (vfc_clk),
        .gate_log2 (gate_log2),
        .duty      (duty),
        .vfc_en    (vfc_en),
        .code      (code),
        .valid     (valid)
    );

    // take the mode from the deck's plusargs
    initial begin
        if (!$value$plusargs("gate_log2=%d", gate_log2)) gate_log2 = 4'd4;
        if (!$value$plusargs("duty=%d", duty)) duty = 1'b0;
        record = $fopen("counter_cosim.codes", "w");
        if (record == 0) $fatal(1, "cannot open counter_cosim.codes");
        $fdisplay(record, "gate_cycles %0d", 1 << gate_log2);
        $fflush(record);
    end

    // record each code half a reference cycle after its strobe
    // ngspice may end without a $finish, so each line is flushed as it is written.
    always @(negedge clk_ref) begin
        if (valid === 1'b1) begin
            $fdisplay(record, "%.3f %0d", $realtime, code);
            $fflush(record);
        end
    end

endmodule
