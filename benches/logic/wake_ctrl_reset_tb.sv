// Reset test of wake_ctrl: no output may be unknown once reset is asserted
`timescale 1ns / 1ps

module wake_ctrl_reset_tb;

    localparam real PERIOD = 31.25;

    logic       clk = 1'b0;
    logic       clock_running = 1'b0;
    logic       rst_n;
    logic       supply_good;
    logic       en;
    logic [3:0] trim;
    logic       filter_en;
    logic [3:0] filter_trim;
    logic       ready;
    logic       in_reset_window = 1'b0;

    wake_ctrl dut (
        .clk(clk), .rst_n(rst_n), .supply_good(supply_good), .en(en), .trim(trim),
        .filter_en(filter_en), .filter_trim(filter_trim), .ready(ready)
    );

    always begin
        #(PERIOD / 2);
        if (clock_running) clk = ~clk;
    end

    // every output bit that was ever unknown from reset on
    logic [5:0] unknown_bits = 6'b0;
    int         samples = 0;

    logic [5:0] outputs;

    assign outputs = {ready, filter_trim, filter_en};

    always #1 if (in_reset_window) begin
        samples++;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                unknown_bits[bit_index] = 1'b1;
    end

    initial begin
        // power-up with unknown inputs and no clock, then reset alone
        rst_n = 1'bx;
        supply_good = 1'bx;
        en = 1'bx;
        trim = 4'bx;
        #5 rst_n = 1'b0;
        #2 in_reset_window = 1'b1;
        #100;

        // inputs settle, the clock starts, reset is released before the supply is good
        supply_good = 1'b0;
        en = 1'b0;
        trim = 4'd10;
        clock_running = 1'b1;
        #(4 * PERIOD) rst_n = 1'b1;
        #(4 * PERIOD) supply_good = 1'b1;
        #(10 * PERIOD);

        // one wake and one sleep
        en = 1'b1;
        #(30 * PERIOD);
        en = 1'b0;
        #(10 * PERIOD);

        // supply dip in mid-wake, and one with the clock stopped
        en = 1'b1;
        #(8 * PERIOD) supply_good = 1'b0;
        #(5 * PERIOD) supply_good = 1'b1;
        #(30 * PERIOD);
        clock_running = 1'b0;
        #7 supply_good = 1'b0;
        #100 supply_good = 1'b1;
        #100 clock_running = 1'b1;
        #(30 * PERIOD);
        en = 1'b0;
        #(10 * PERIOD);

        // reset in mid-wake with unknown pins and the clock stopped
        en = 1'b1;
        #(8 * PERIOD);
        clock_running = 1'b0;
        en = 1'bx;
        trim = 4'bx;
        #3 rst_n = 1'b0;
        #100;

        $display("reset samples: %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown_bits));
        $finish;
    end

endmodule
