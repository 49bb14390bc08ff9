// Gated counter for the respiration code

module counter (
    input  logic        clk_ref,    // the chip's 32.768 kHz reference
    input  logic        rst_n,      // asynchronous reset, active low; release it while vfc_clk is still
    input  logic        vfc_clk,    // the converter's OUT
    input  logic [3:0]  gate_log2,  // gate of 2^gate_log2 reference cycles, clamped to 4..12
    input  logic        duty,       // 0: converter always on; 1: on only around each gate
    output logic        vfc_en,     // the converter's EN
    output logic [15:0] code,       // vfc_clk edges in the last gate
    output logic        valid       // one clk_ref cycle high when code is renewed
);

    localparam int SETTLE = 40;      // 1.22 ms at 32.768 kHz: past the first edge at minimum input (5 periods of 5 kHz)
    localparam int SYNC_STAGES = 2;  // the synchroniser's delay, added to the settling time
    localparam int LEAD = SETTLE + SYNC_STAGES;
    localparam int GATE_MIN = 4;     // 16 cycles
    localparam int GATE_MAX = 12;    // 4096 cycles: 325 kHz x 125 ms = 40,625 edges, inside 16 bits

    localparam logic [1:0] S_OFF = 2'd0, S_SETTLE = 2'd1, S_GATE = 2'd2;

    function automatic logic [15:0] gray_to_binary(input logic [15:0] gray);
        logic [15:0] binary;
        for (int i = 0; i < 16; i++) binary[i] = ^(gray >> i);  // each bit is the XOR of the Gray bits above it
        return binary;
    endfunction

    // count edges in Gray code
    // The Gray word is a register, never a XOR of a binary count, because the XOR glitches into the synchroniser.
    logic [15:0] gray_q;
    logic [15:0] count_next;

    assign count_next = gray_to_binary(gray_q) + 16'd1;

    always_ff @(posedge vfc_clk or negedge rst_n) begin
        if (!rst_n) gray_q <= '0;
        else        gray_q <= count_next ^ (count_next >> 1);
    end

    // release the reset in step with clk_ref
    // rst_n is asserted asynchronously but released through two flops, because a release near a
    // clk_ref edge could otherwise free the state register a cycle before vfc_en and leave the
    // converter off for good. The Gray register needs no such flops: vfc_en is low until two
    // cycles after the release, so vfc_clk is still when its reset ends.
    logic [1:0] reset_sync;
    logic       ref_rst_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign ref_rst_n = reset_sync[1];

    // bring the count into clk_ref
    logic [15:0] sync_meta, sync_q;

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            sync_meta <= '0;
            sync_q    <= '0;
        end else begin
            sync_meta <= gray_q;
            sync_q    <= sync_meta;
        end
    end

    // clamp the gate, keep the converter on where it can't settle
    logic [3:0]  gate;         // gate_log2 clamped
    logic [12:0] gate_cycles;  // 2^gate
    logic        continuous;   // converter kept on: continuous mode, or gates too short to settle
    logic [15:0] count_now;

    assign gate        = (gate_log2 < 4'(GATE_MIN)) ? 4'(GATE_MIN) :
                         (gate_log2 > 4'(GATE_MAX)) ? 4'(GATE_MAX) : gate_log2;
    assign gate_cycles = 13'd1 << gate;
    assign continuous  = !duty || (gate_cycles < 13'(LEAD));
    assign count_now   = gray_to_binary(sync_q);

    // sequence the gates
    // A sample is the word that the first stage caught two edges earlier, so vfc_en rises LEAD cycles
    // before the first sample is registered to give the converter SETTLE cycles before the gate.
    logic [1:0]  state;
    logic [12:0] left;       // cycles left in the state, less one
    logic [15:0] last;       // the sample at the gate's start

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state  <= S_OFF;
            left   <= '0;
            last   <= '0;
            vfc_en <= 1'b0;
            code   <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= 1'b0;
            case (state)
                S_OFF: begin
                    if (left == '0 || continuous) begin
                        state  <= S_SETTLE;
                        left   <= 13'(LEAD - 1);
                        vfc_en <= 1'b1;
                    end else begin
                        left <= left - 13'd1;
                    end
                end
                S_SETTLE: begin
                    if (left == '0) begin
                        state <= S_GATE;
                        left  <= gate_cycles - 13'd1;
                        last  <= count_now;
                    end else begin
                        left <= left - 13'd1;
                    end
                end
                default: begin  // S_GATE
                    if (left == '0) begin
                        code  <= count_now - last;
                        valid <= 1'b1;
                        last  <= count_now;
                        if (continuous) begin
                            left <= gate_cycles - 13'd1;
                        end else begin
                            // off for the rest of a frame of two gate lengths
                            state  <= S_OFF;
                            left   <= gate_cycles - 13'(LEAD) - 13'd1;
                            vfc_en <= 1'b0;
                        end
                    end else begin
                        left <= left - 13'd1;
                    end
                end
            endcase
        end
    end

endmodule
