// Trim register supply model

`timescale 1ns / 1ps

module trim_reg_supply (
    input  logic       clk,
    input  logic       por_n,
    input  logic       retained,
    input  logic       working,
    input  logic       load,
    input  logic [5:0] code_in,
    output logic       otp_strobe,
    output logic [3:0] otp_address,
    input  logic [7:0] otp_data,
    input  logic       otp_ready,
    output logic [5:0] trim,
    output logic       request,
    output logic       trim_error
);

    logic clock_enable;
    logic gated_clk;
    logic gated_por_n;

    // Gate the clock below the working voltage
    // The enable is latched while clk is low, so that working rising during a
    // high clk phase makes no edge of its own.
    always_latch begin
        if (!clk) clock_enable = working;
    end

    assign gated_clk   = clk & clock_enable;
    assign gated_por_n = por_n | !working;

    trim_top top (
        .clk         (gated_clk),
        .por_n       (gated_por_n),
        .load        (load),
        .code_in     (code_in),
        .otp_strobe  (otp_strobe),
        .otp_address (otp_address),
        .otp_data    (otp_data),
        .otp_ready   (otp_ready),
        .trim        (trim),
        .request     (request),
        .trim_error  (trim_error)
    );

    // Scramble the state below retention
    // The bitwise inverse is neither the loaded code nor 32, except when the
    // code is 31, whose inverse is 32: that one becomes 33.
    function automatic logic [5:0] scrambled(input logic [5:0] code);
        logic [5:0] inverse;
        inverse = ~code;
        return (inverse == 6'd32) ? 6'd33 : inverse;
    endfunction

    // The release stages come up out of reset and the read path comes up done
    // with trim_error set, the worst case, so that only the POR can bring the
    // code back and clear the flag.
    always @(negedge retained) begin
        top.register.trim         = scrambled(top.register.trim);
        top.register.request      = 1'b0;
        top.register.release_sync = 2'b11;
        top.reader.done           = 1'b1;
        top.reader.trim_error     = 1'b1;
    end

endmodule
