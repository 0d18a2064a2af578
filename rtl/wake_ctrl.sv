// wake_ctrl: wake controller between the filter pins and its drivers
//
// The controller brings the asynchronous en pin onto the 32 MHz system clock through two flops and
// then moves filter_en, the drivers' one enable, on a single clock edge. The trim pins are taken
// into filter_trim only while filter_en is low, so a trim change made while the filter runs waits
// for the next sleep. ready rises WAKE_CYCLES clock periods after filter_en and falls with it.
// When the filter sleeps and en is low, the kit's latch-based clock gate stops the clock to every
// flop, and en opens that gate again without needing a clock edge.

module wake_ctrl #(
    parameter int WAKE_CYCLES = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [3:0] trim,
    output logic       filter_en,
    output logic [3:0] filter_trim,
    output logic       ready
);

    localparam int COUNT_BITS = $clog2(WAKE_CYCLES);

    logic                  gate_open;
    logic                  gated_clk;
    logic [1:0]            reset_sync;
    logic                  core_rst_n;
    logic [1:0]            en_sync;
    logic                  trim_pending;
    logic [COUNT_BITS-1:0] count;

    // clock gate
    // The kit's gate latches its enable while clk is low, so en opens it with no flop clocked, and
    // the first gated edge is always a whole one. It stays open for one edge after filter_en falls,
    // which takes a trim code held back during the active time. We place the kit cell itself
    // because the clock tree builder sees it as a gate. A latch and an AND gate of our own became
    // two clock sinks, and the tree balanced them with buffers that kept toggling in power-down.
    assign gate_open = en | en_sync[0] | en_sync[1] | filter_en | trim_pending | ~core_rst_n;

    sg13g2_lgcp_1 clock_gate (.CLK(clk), .GATE(gate_open), .GCLK(gated_clk));

    // reset release
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign core_rst_n = reset_sync[1];

    // enable, trim and ready
    always_ff @(posedge gated_clk or negedge core_rst_n)
        if (!core_rst_n) begin
            en_sync      <= 2'b00;
            filter_en    <= 1'b0;
            trim_pending <= 1'b0;
            filter_trim  <= 4'd0;
            count        <= '0;
            ready        <= 1'b0;
        end else begin
            en_sync      <= {en_sync[0], en};
            filter_en    <= en_sync[1];
            trim_pending <= filter_en & ~en_sync[1];

            if (!filter_en)
                filter_trim <= trim;

            if (!(filter_en & en_sync[1]))
                count <= '0;
            else if (count != COUNT_BITS'(WAKE_CYCLES - 1))
                count <= count + 1'b1;

            ready <= filter_en & en_sync[1] & (count == COUNT_BITS'(WAKE_CYCLES - 1));
        end

endmodule
