// wake_ctrl behind one input and one output vector, for ngspice's d_cosim
`timescale 1ns / 1ps

module wake_ctrl_cosim (
    input  logic [7:0] pins,
    output logic [5:0] drive
);

    // pins = {supply_good, trim[3:0], en, rst_n, clk}, drive = {ready, filter_trim[3:0], filter_en}
    wake_ctrl core (
        .clk(pins[0]),
        .rst_n(pins[1]),
        .supply_good(pins[7]),
        .en(pins[2]),
        .trim(pins[6:3]),
        .filter_en(drive[0]),
        .filter_trim(drive[4:1]),
        .ready(drive[5])
    );

endmodule
