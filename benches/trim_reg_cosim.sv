// Trim register co-simulation top

`timescale 1ns / 1ps

module trim_reg_cosim (
    input  logic       clk,
    input  logic       por_n,
    input  logic       retained,
    input  logic       working,
    input  logic [5:0] code,
    output logic [5:0] trim,
    output logic       request,
    output logic       load
);

    localparam logic [3:0] TRIM_ADDRESS   = 4'd0;
    localparam logic [3:0] ACCESS_PERIODS = 4'd2;

    logic       otp_strobe;
    logic [3:0] otp_address;
    logic [7:0] otp_data;
    logic       otp_ready;
    logic [7:0] trim_word;
    logic       trim_error;

    // Program the deck's code with odd parity
    assign trim_word = {~^{1'b1, code}, 1'b1, code};

    // Tie off the controller's load
    // Only the OTP read path can then bring the code back, so that a read that
    // fails shows in the deck as a register left at 32.
    trim_reg_supply register (
        .clk         (clk),
        .por_n       (por_n),
        .retained    (retained),
        .working     (working),
        .load        (1'b0),
        .code_in     (6'd0),
        .otp_strobe  (otp_strobe),
        .otp_address (otp_address),
        .otp_data    (otp_data),
        .otp_ready   (otp_ready),
        .trim        (trim),
        .request     (request),
        .trim_error  (trim_error)
    );

    // Answer at the longest access time
    otp_model #(
        .TRIM_ADDRESS (TRIM_ADDRESS)
    ) otp (
        .clk            (clk),
        .strobe         (otp_strobe),
        .address        (otp_address),
        .trim_word      (trim_word),
        .access_periods (ACCESS_PERIODS),
        .ready          (otp_ready),
        .data           (otp_data)
    );

    // Show the register's load to the deck
    assign load = register.top.register_load;

endmodule
