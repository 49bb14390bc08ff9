// Converter model for logic simulation

`timescale 1ns / 1ps

module vfc_model #(
    parameter int SEED = 1
) (
    input  real  ratio,  // VIN/VDD
    input  logic en,
    output logic out
);

    `include "vfc_model_table.svh"

    real table_ratio [TABLE_ROWS];
    real table_frequency [TABLE_ROWS];
    real table_startup [TABLE_ROWS];
    real table_jitter [TABLE_ROWS];
    bit  loaded = 0;

    real override_hz = 0.0;
    real looked_up = -1.0;
    real frequency, startup, jitter;
    int  seed = SEED;

    // run at a fixed frequency, or at the table's again with 0
    task set_frequency(input real hz);
        override_hz = hz;
    endtask

    // interpolate the table at the present input
    task automatic look_up();
        real x, f, s, j;
        int row;
        if (!loaded) begin
            for (row = 0; row < TABLE_ROWS; row++) begin
                table_row(row, x, f, s, j);
                table_ratio[row] = x;
                table_frequency[row] = f;
                table_startup[row] = s;
                table_jitter[row] = j;
            end
            loaded = 1;
        end
        looked_up = ratio;
        if (ratio <= table_ratio[0]) begin
            frequency = 0.0;
            startup = table_startup[0];
            jitter = table_jitter[0];
        end else if (ratio >= table_ratio[TABLE_ROWS - 1]) begin
            frequency = table_frequency[TABLE_ROWS - 1];
            startup = table_startup[TABLE_ROWS - 1];
            jitter = table_jitter[TABLE_ROWS - 1];
        end else begin
            row = 1;
            while (table_ratio[row] < ratio) row++;
            x = (ratio - table_ratio[row - 1]) / (table_ratio[row] - table_ratio[row - 1]);
            frequency = table_frequency[row - 1] + x * (table_frequency[row] - table_frequency[row - 1]);
            startup = table_startup[row - 1] + x * (table_startup[row] - table_startup[row - 1]);
            jitter = table_jitter[row - 1] + x * (table_jitter[row] - table_jitter[row - 1]);
        end
    endtask

    // the frequency in Hz, once the table has been read at the present input
    function automatic real rate();
        return (override_hz > 0.0) ? override_hz : frequency;
    endfunction

    task automatic follow_input();
        if (ratio != looked_up) look_up();
        while (rate() <= 0.0) begin
            @(ratio or override_hz);
            if (ratio != looked_up) look_up();
        end
    endtask

    // draw one period in ns, with its jitter
    function automatic real next_period();
        real nominal, spread;
        nominal = 1.0e9 / rate();
        spread = nominal * jitter * $dist_normal(seed, 0, 1000000) / 1.0e6;
        if (spread < -0.5 * nominal) spread = -0.5 * nominal;
        return nominal + spread;
    endfunction

    // oscillate while EN is high
    // The ramp starts from its clamp at 0 V, so every enable waits the start-up time again.
    always begin : oscillate
        real period;
        out = 1'b0;
        wait (en === 1'b1);
        follow_input();
        #(1.0e9 * startup / rate());
        forever begin
            out = 1'b1;
            period = next_period();
            #(period / 2.0);
            out = 1'b0;
            #(period / 2.0);
            follow_input();
        end
    end

    // stop at once when EN falls
    // EN low holds the latch's state low through its NOR, so a high OUT is cut short.
    always @(negedge en) disable oscillate;

endmodule
