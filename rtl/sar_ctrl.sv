// SAR conversion control

`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       pd,
    input  logic       dec,
    output logic       sample,
    output logic       bias_en,
    output logic       en,
    output logic       ln,
    output logic       rst,
    output logic       cmp_en,
    output logic [8:0] up,
    output logic [8:0] dn,
    output logic [9:0] code,
    output logic       valid
);

    localparam logic [3:0] LAST = 4'd13;

    logic [1:0] sync;
    logic [3:0] phase;
    logic [3:0] next;
    logic       ready;

    // Bias follows pd through gates alone so that it starts at the release
    assign bias_en = ~pd;

    // Synchronise the release
    always_ff @(posedge clk or posedge pd)
        if (pd) sync <= 2'b00;
        else    sync <= {sync[0], 1'b1};

    assign ready = sync[1];
    assign next  = (phase == LAST) ? 4'd0 : phase + 4'd1;

    // Step through c0 to c13
    always_ff @(posedge clk or posedge pd)
        if (pd)         phase <= 4'd0;
        else if (ready) phase <= next;

    // Register the analog controls of the clock being entered
    // The sampler holds in power-down so that its bootstrap capacitors stay charged, and the
    // first conversion after a release tracks in c1 alone.
    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            sample <= 1'b0;
            en     <= 1'b0;
            ln     <= 1'b0;
            rst    <= 1'b0;
            cmp_en <= 1'b0;
            valid  <= 1'b0;
        end else if (ready) begin
            sample <= (next <= 4'd1);
            en     <= next >= 4'd1 && next <= 4'd12;
            ln     <= next >= 4'd8 && next <= 4'd12;
            rst    <= next == 4'd1 || next == 4'd8;
            cmp_en <= (next >= 4'd2 && next <= 4'd7) || (next >= 4'd9 && next <= 4'd12);
            valid  <= next == LAST;
        end

    // Move the array by the decision taken in the clock just left
    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            up <= '0;
            dn <= '0;
        end else if (ready) begin
            if (phase == LAST) begin
                up <= '0;
                dn <= '0;
            end else if (phase >= 4'd2 && phase <= 4'd7) begin
                up[4'd10 - phase] <= ~dec;
                dn[4'd10 - phase] <= dec;
            end else if (phase >= 4'd9 && phase <= 4'd11) begin
                up[4'd11 - phase] <= ~dec;
                dn[4'd11 - phase] <= dec;
            end
        end

    // Load the result; dn holds D1 to D9 and dec is D10
    always_ff @(posedge clk or posedge pd)
        if (pd)                          code <= '0;
        else if (ready && phase == 4'd12) code <= {dn, dec};

endmodule
