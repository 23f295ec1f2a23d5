// Trim register with its OTP read path

module trim_top (
    input  logic       clk,
    input  logic       por_n,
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

    logic       otp_load;
    logic [5:0] otp_code;
    logic       register_load;
    logic [5:0] register_code;

    otp_read #(
        .ADDRESS_BITS (4),
        .TRIM_ADDRESS (4'd0)
    ) reader (
        .clk         (clk),
        .por_n       (por_n),
        .request     (request),
        .otp_strobe  (otp_strobe),
        .otp_address (otp_address),
        .otp_data    (otp_data),
        .otp_ready   (otp_ready),
        .load        (otp_load),
        .code_in     (otp_code),
        .trim_error  (trim_error)
    );

    // Let the controller load directly, ahead of the OTP
    assign register_load = load || otp_load;
    assign register_code = load ? code_in : otp_code;

    trim_reg register (
        .clk     (clk),
        .por_n   (por_n),
        .load    (register_load),
        .code_in (register_code),
        .trim    (trim),
        .request (request)
    );

endmodule
