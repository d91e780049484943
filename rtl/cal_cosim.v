// Calibration logic for d_cosim

`timescale 1ns / 1ps

// Keep one vector each way, because vlnggen reorders scalar ports
module cal_cosim (
    input  wire [4:0]  din,
    output wire [14:0] dout
);

    wire [5:0] trima, trimb;
    wire       cal, sel, done;

    cal_sar logic_core (
        .lclk   (din[4]),
        .en     (din[3]),
        .biasok (din[2]),
        .pp     (din[1]),
        .comp   (din[0]),
        .trima  (trima),
        .trimb  (trimb),
        .cal    (cal),
        .sel    (sel),
        .done   (done)
    );

    assign dout = {trima, trimb, cal, sel, done};

endmodule
