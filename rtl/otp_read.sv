// OTP trim word reader

module otp_read #(
    parameter int                      ADDRESS_BITS = 4,
    parameter logic [ADDRESS_BITS-1:0] TRIM_ADDRESS = '0
) (
    input  logic                    clk,
    input  logic                    por_n,
    input  logic                    request,
    output logic                    otp_strobe,
    output logic [ADDRESS_BITS-1:0] otp_address,
    input  logic [7:0]              otp_data,
    input  logic                    otp_ready,
    output logic                    load,
    output logic [5:0]              code_in,
    output logic                    trim_error
);

    // Longest OTP access in clk periods
    // Ready at this bound puts the load three periods after request, 91.6 us
    // at 32.768 kHz. A fourth period would pass the controller's 122 us.
    localparam logic [1:0] ACCESS_PERIODS = 2'd2;

    logic       done;
    logic [1:0] waited;
    logic       reading;
    logic       word_good;
    logic       timed_out;

    // Strobe straight from request
    // Neither the strobe nor load is registered, because a registered strobe
    // and a registered load put the answer four clk periods after request,
    // past the controller's 122 us at 32.768 kHz.
    assign reading     = request && !done;
    assign otp_strobe  = reading;
    assign otp_address = TRIM_ADDRESS;

    // Check the flag and odd parity
    // Odd parity fails a word that reads all ones as well as a blank one.
    assign word_good = otp_data[6] && (^otp_data);
    assign load      = reading && otp_ready && word_good;
    assign code_in   = otp_data[5:0];

    assign timed_out = waited == ACCESS_PERIODS;

    // Read once per reset
    // A blank or corrupt word never loads, so request stays high and only done
    // stops the read from repeating. Only por_n clears it. The flops here take
    // por_n without release stages because each one holds its value until
    // request rises, two clk edges after the release.
    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            done       <= 1'b0;
            waited     <= 2'd0;
            trim_error <= 1'b0;
        end else if (reading) begin
            if (otp_ready) begin
                done       <= 1'b1;
                trim_error <= !word_good;
            end else if (timed_out) begin
                done       <= 1'b1;
                trim_error <= 1'b1;
            end else begin
                waited <= waited + 2'd1;
            end
        end
    end

endmodule
