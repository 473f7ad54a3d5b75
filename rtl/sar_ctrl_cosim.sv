// Co-simulation wrapper of sar_ctrl

`timescale 1ns / 1ps

// Keep each port at 32 bits or fewer, because ngspice's Icarus bridge hangs on a wider one.
module sar_ctrl_cosim (
    input  logic [2:0]  din,
    output logic [23:0] controls,
    output logic [10:0] result
);

    logic       sample, bias_en, en, ln, rst, cmp_en, valid;
    logic [8:0] up, dn;
    logic [9:0] code;

    sar_ctrl control (
        .clk(din[2]), .pd(din[1]), .dec(din[0]),
        .sample, .bias_en, .en, .ln, .rst, .cmp_en, .up, .dn, .code, .valid
    );

    assign controls = {sample, bias_en, en, ln, rst, cmp_en, up, dn};
    assign result   = {code, valid};

endmodule
