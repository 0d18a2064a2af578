// wake_ctrl: wake controller between the filter pins and its drivers
//
// The controller brings the asynchronous en pin onto the 32 MHz system clock through two flops and
// then moves filter_en, the drivers' one enable, on a single clock edge. The trim pins pass into
// filter_trim through latches that are open only while filter_en is low, so a trim change made
// while the filter runs waits for the next sleep. ready rises WAKE_CYCLES clock periods after
// filter_en and falls with it. supply_good from the chip's supply supervisor acts as a second
// reset, so a supply below the filter's range puts the filter to sleep and restarts the wake once
// the supply is back. When the filter sleeps and en is low, an OR gate holds the clock of every
// flop high, and en releases it again without needing a clock edge. The gate also stays shut in
// reset, because every flop but the count is then held by its reset.

module wake_ctrl #(
    parameter int WAKE_CYCLES = 24
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       supply_good,
    input  logic       en,
    input  logic [3:0] trim,
    output logic       filter_en,
    output logic [3:0] filter_trim,
    output logic       ready
);

    localparam int COUNT_BITS = $clog2(WAKE_CYCLES);

    logic                  reset_n;
    logic                  gate_closed;
    logic                  gated_clk;
    logic [1:0]            reset_sync;
    logic                  core_rst_n;
    logic [1:0]            en_sync;
    logic [COUNT_BITS-1:0] count;
    logic                  active;
    logic                  releasing;

    // clock gate
    // We gate with an OR in front of the tree rather than the kit's latch gate, because that
    // latch toggles with clk and drew 0.56 uA from dvdd at fast, 125 C with the gate shut. The
    // state bits move only just after a rising edge, while clk is high and holds the OR's output,
    // so they cannot cut a pulse. en acts at any time. Its rise releases the clock as a falling
    // edge. A fall of en with every state bit low can make one early rising edge, at which every
    // flop but the first synchroniser already has D equal to Q.
    // A release of reset opens the gate for the reset synchroniser, again as a falling edge. Reset
    // shuts it only through core_rst_n, so the edge that shutting can make reaches flops
    // that are already held by their reset, and the count, which is cleared before it is used.
    assign active      = core_rst_n & (en | en_sync[0] | en_sync[1] | filter_en);
    assign releasing   = reset_n & ~core_rst_n;
    assign gate_closed = ~(active | releasing);

    sg13g2_or2_1 clock_gate (.A(clk), .B(gate_closed), .X(gated_clk));

    // reset release
    // A low supply_good of any length resets the controller like rst_n. The trim latches keep
    // rst_n alone, because filter_en is low in either reset and holds them open.
    assign reset_n = rst_n & supply_good;

    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign core_rst_n = reset_sync[1];

    // enable and ready
    always_ff @(posedge gated_clk or negedge core_rst_n)
        if (!core_rst_n) begin
            en_sync   <= 2'b00;
            filter_en <= 1'b0;
            ready     <= 1'b0;
        end else begin
            en_sync   <= {en_sync[0], en};
            filter_en <= en_sync[1];
            ready     <= filter_en & en_sync[1] & (count == COUNT_BITS'(WAKE_CYCLES - 1));
        end

    // The count has no reset of its own, which keeps the reset net within one cell's fanout. It
    // clears on every edge until filter_en and en_sync[1] are both high, and that takes two edges
    // after reset at least.
    always_ff @(posedge gated_clk)
        if (!(filter_en & en_sync[1]))
            count <= '0;
        else if (count != COUNT_BITS'(WAKE_CYCLES - 1))
            count <= count + 1'b1;

    // trim latches
    // Latches in place of enabled flops save four multiplexers and the clock edge after the sleep
    // that took the code. They close as filter_en rises, which is a clock edge plus the flop's delay,
    // while the trim pins move no earlier than their input delay after the edge.
    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : trim_latch
        sg13g2_dllrq_1 latch (
            .D(trim[bit_index]), .GATE_N(filter_en), .RESET_B(rst_n), .Q(filter_trim[bit_index])
        );
    end

endmodule
