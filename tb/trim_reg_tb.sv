// Trim register self-checking bench

`timescale 1ns / 1ps

module trim_reg_tb;

    localparam real CLOCK_PERIOD_NS = 1.0e9 / 32768.0;
    localparam real CLOCK_HALF_NS   = CLOCK_PERIOD_NS / 2.0;
    localparam real RETAIN_V        = 0.5;
    localparam real WORKING_V       = 1.0;
    localparam real VDD_NOMINAL     = 1.8;
    localparam real VDD_DIP         = 0.3;
    localparam real VDD_BROWNOUT    = 1.1;
    localparam real VREF_MID        = 0.600;
    localparam real TRIM_STEP       = 0.0016;
    localparam real VREF_TOLERANCE  = 1.0e-6;
    localparam logic [5:0] MID_CODE        = 6'd32;
    localparam logic [5:0] TEST_CODE       = 6'd45;
    localparam logic [5:0] CONTROLLER_CODE = 6'd19;
    localparam logic [3:0] TRIM_ADDRESS    = 4'd0;
    localparam logic [7:0] BLANK_WORD      = 8'h00;

    // The controller's longest wait from request to load
    localparam real MAX_ANSWER_NS = 122.0e3;

    // Longest run, well past the 7.5 ms of every case
    localparam real BENCH_LIMIT_NS = 20.0e6;

    logic       clk = 1'b0;
    real        vdd = 0.0;
    logic       retained;
    logic       working;
    logic       por_n;
    logic       load = 1'b0;
    logic [5:0] code_in = 6'd0;
    logic       otp_strobe;
    logic [3:0] otp_address;
    logic [7:0] otp_data;
    logic       otp_ready;
    logic [7:0] trim_word = BLANK_WORD;
    logic [3:0] access_periods = 4'd1;
    logic [5:0] trim;
    logic       request;
    logic       trim_error;
    real        vref;

    int failures = 0;
    int reset_unknowns = 0;

    int  strobes = 0;
    int  readies = 0;
    real request_rose = 0.0;
    real answer_ns = 0.0;
    bit  answered = 1'b0;

    // Controller clock, 32.768 kHz
    always #(CLOCK_HALF_NS) clk = ~clk;

    // Supply levels of the flip-flops
    assign retained = vdd > RETAIN_V;
    assign working  = vdd > WORKING_V;

    bandgap_model #(
        .VREF_MID  (VREF_MID),
        .TRIM_STEP (TRIM_STEP)
    ) macro (
        .VDD   (vdd),
        .VSS   (0.0),
        .VSUB  (0.0),
        .TRIM  (trim),
        .VREF  (vref),
        .POR_N (por_n)
    );

    trim_reg_supply register (
        .clk         (clk),
        .por_n       (por_n),
        .retained    (retained),
        .working     (working),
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

    otp_model #(
        .TRIM_ADDRESS (TRIM_ADDRESS)
    ) otp (
        .clk            (clk),
        .strobe         (otp_strobe),
        .address        (otp_address),
        .trim_word      (trim_word),
        .access_periods (access_periods),
        .ready          (otp_ready),
        .data           (otp_data)
    );

    // Count strobes and ready pulses
    always @(posedge otp_strobe) strobes++;
    always @(posedge otp_ready) readies++;

    // Time request to its answer
    // A reset also drops request, so only a fall with por_n high counts.
    always @(posedge request) begin
        request_rose = $realtime;
        answered     = 1'b0;
    end

    always @(negedge request or posedge trim_error) begin
        if (por_n === 1'b1 && !answered) begin
            answer_ns = $realtime - request_rose;
            answered  = 1'b1;
        end
    end

    task automatic check(input string name, input logic passed);
        if (passed !== 1'b1) begin
            failures++;
            $display("FAIL %s at %t: trim = %b, request = %b, trim_error = %b, strobes = %0d, vref = %.6f",
                     name, $time, trim, request, trim_error, strobes, vref);
        end else begin
            $display("pass %s", name);
        end
    endtask

    task automatic ramp(input real target, input real duration_ns);
        real start;
        start = vdd;
        for (int step = 1; step <= 100; step++) begin
            #(duration_ns / 100.0);
            vdd = start + (target - start) * step / 100.0;
        end
    endtask

    task automatic wait_vdd_above(input real level);
        while (vdd <= level) #(1000.0);
    endtask

    // Sample just after the edge, once the register has moved
    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #(1.0);
    endtask

    task automatic count_unknowns(input string name);
        int unknown_bits;
        unknown_bits = 0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if ($isunknown(trim[bit_index])) unknown_bits++;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if ($isunknown(otp_address[bit_index])) unknown_bits++;
        if ($isunknown(request)) unknown_bits++;
        if ($isunknown(trim_error)) unknown_bits++;
        if ($isunknown(otp_strobe)) unknown_bits++;
        reset_unknowns += unknown_bits;
        check({name, " outputs known"}, unknown_bits == 0);
    endtask

    // Load a code as the controller does
    task automatic load_code(input logic [5:0] code);
        @(negedge clk);
        code_in = code;
        load    = 1'b1;
        @(negedge clk);
        load    = 1'b0;
        code_in = 6'd0;
    endtask

    // Encode a programmed word with odd parity
    function automatic logic [7:0] programmed(input logic [5:0] code);
        return {~^{1'b1, code}, 1'b1, code};
    endfunction

    function automatic real expected_vref(input logic [5:0] code);
        return VREF_MID + (int'(code) - int'(MID_CODE)) * TRIM_STEP;
    endfunction

    task automatic check_vref(input string name, input logic [5:0] code);
        real error;
        error = vref - expected_vref(code);
        check(name, error < VREF_TOLERANCE && error > -VREF_TOLERANCE);
    endtask

    // Program the OTP model before a power-up
    task automatic set_otp(input logic [7:0] word, input int access);
        trim_word      = word;
        access_periods = access[3:0];
        strobes        = 0;
        readies        = 0;
    endtask

    task automatic power_down;
        ramp(0.0, 50.0e3);
        #(100.0e3);
    endtask

    task automatic check_reset(input string name);
        check({name, ": reset held"}, por_n === 1'b0);
        check({name, ": code 32 during reset"}, trim === MID_CODE);
        check({name, ": no request during reset"}, request === 1'b0);
        check({name, ": no strobe during reset"}, otp_strobe === 1'b0);
    endtask

    task automatic check_release(input string name);
        count_unknowns({name, ": after reset"});
        check({name, ": code 32 after reset"}, trim === MID_CODE);
        check({name, ": request after reset"}, request === 1'b1);
        check({name, ": strobe with request"}, otp_strobe === 1'b1 && otp_address === TRIM_ADDRESS);
        check({name, ": no trim_error after reset"}, trim_error === 1'b0);
        check_vref({name, ": vref at mid code"}, MID_CODE);
    endtask

    // Check the time from request to load or trim_error
    // It must be within the controller's 122 us, and exactly the given number
    // of clk periods.
    task automatic check_answer(input string name, input string what, input int periods);
        if (answered)
            $display("%s: request to %s %.2f us", name, what, answer_ns / 1000.0);
        check({name, ": answered within 122 us"}, answered && answer_ns <= MAX_ANSWER_NS);
        check({name, ": answered in the expected clk periods"},
              answered && answer_ns <= periods * CLOCK_PERIOD_NS + 1.0
                       && answer_ns >= periods * CLOCK_PERIOD_NS - 1.0);
    endtask

    task automatic check_strobes(input string name, input int expected);
        $display("%s: %0d strobes", name, strobes);
        check({name, ": one strobe per reset"}, strobes == expected);
    endtask

    // Power up and load a good word
    task automatic power_up_loaded(input string name, input logic [5:0] code, input int periods);
        wait_vdd_above(1.1);
        #(1000.0);
        check_reset(name);

        wait (por_n === 1'b1);
        clocks(3);
        check_release(name);

        clocks(20);
        check_answer(name, "load", periods);
        check({name, ": OTP code loaded"}, trim === code);
        check({name, ": load clears request"}, request === 1'b0 && otp_strobe === 1'b0);
        check({name, ": no trim_error"}, trim_error === 1'b0);
        check_vref({name, ": vref at the loaded code"}, code);
        check_strobes(name, 1);

        clocks(10);
        check({name, ": code held"}, trim === code && request === 1'b0);
    endtask

    // Power up on a word that must not load
    task automatic power_up_refused(input string name, input int periods);
        wait_vdd_above(1.1);
        #(1000.0);
        check_reset(name);

        wait (por_n === 1'b1);
        clocks(3);
        check_release(name);

        clocks(20);
        check_answer(name, "trim_error", periods);
        check({name, ": trim_error raised"}, trim_error === 1'b1);
        check({name, ": mid code kept"}, trim === MID_CODE);
        check({name, ": request held for the controller"}, request === 1'b1);
        check({name, ": strobe dropped"}, otp_strobe === 1'b0);
        check_vref({name, ": vref at mid code"}, MID_CODE);
        check_strobes(name, 1);
    endtask

    // Cut a read short with a brown-out
    // The supply falls below the POR trip but stays above the flip-flops'
    // working voltage, so that the reset arrives between the strobe and ready.
    task automatic reset_during_read(input string name, input logic [5:0] code, input int periods);
        wait (otp_strobe === 1'b1);
        clocks(1);
        check({name, ": read under way"}, otp_strobe === 1'b1 && otp_ready === 1'b0);

        ramp(VDD_BROWNOUT, 1000.0);
        #(10.0e3);
        check({name, ": reset held"}, por_n === 1'b0);
        check({name, ": no load from the cut read"}, trim === MID_CODE && request === 1'b0);
        check({name, ": strobe dropped by the reset"}, otp_strobe === 1'b0);

        ramp(VDD_NOMINAL, 1000.0);
        wait (por_n === 1'b1);
        clocks(3);
        check_release(name);

        clocks(20);
        check_answer(name, "load", periods);
        check({name, ": OTP code loaded"}, trim === code);
        check({name, ": no trim_error"}, trim_error === 1'b0);
        check_strobes(name, 2);
    endtask

    task automatic report;
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    endtask

    // Stop a bench that waits forever
    // A strobe or reset release that never comes would otherwise hang the run,
    // so the bench counts it as a failure and ends.
    initial begin
        #(BENCH_LIMIT_NS);
        check("bench ends within 20 ms", 1'b0);
        report;
    end

    initial begin
        $timeformat(-6, 1, " us", 0);

        $display("trim_reg_tb: programmed word, one-period OTP, ramp to %.2f V", VDD_NOMINAL);
        set_otp(programmed(TEST_CODE), 1);
        fork
            ramp(VDD_NOMINAL, 100.0e3);
            power_up_loaded("programmed", TEST_CODE, 2);
        join

        $display("trim_reg_tb: dip to %.2f V", VDD_DIP);
        ramp(VDD_DIP, 50.0e3);
        #(100.0e3);
        check("dip: code erased", trim !== TEST_CODE && trim !== MID_CODE);
        check("dip: request cleared", request === 1'b0);
        set_otp(programmed(TEST_CODE), 1);
        fork
            ramp(VDD_NOMINAL, 50.0e3);
            power_up_loaded("reload", TEST_CODE, 2);
        join

        $display("trim_reg_tb: blank word, then the controller's own load");
        power_down;
        set_otp(BLANK_WORD, 1);
        fork
            ramp(VDD_NOMINAL, 100.0e3);
            power_up_refused("blank", 2);
        join
        load_code(CONTROLLER_CODE);
        check("blank: controller load takes the code", trim === CONTROLLER_CODE);
        check("blank: controller load clears request", request === 1'b0);
        check("blank: trim_error kept until reset", trim_error === 1'b1);
        check_vref("blank: vref at the controller's code", CONTROLLER_CODE);
        clocks(10);
        check_strobes("blank after the controller load", 1);

        $display("trim_reg_tb: parity error");
        power_down;
        set_otp(programmed(TEST_CODE) ^ 8'h80, 1);
        fork
            ramp(VDD_NOMINAL, 100.0e3);
            power_up_refused("parity error", 2);
        join

        $display("trim_reg_tb: ready at the longest access, two periods");
        power_down;
        set_otp(programmed(TEST_CODE), 2);
        fork
            ramp(VDD_NOMINAL, 100.0e3);
            power_up_loaded("ready at its bound", TEST_CODE, 3);
        join

        $display("trim_reg_tb: ready one period late");
        power_down;
        set_otp(programmed(TEST_CODE), 3);
        fork
            ramp(VDD_NOMINAL, 100.0e3);
            power_up_refused("ready past its bound", 3);
        join
        check("ready past its bound: late ready ignored", readies == 1 && trim === MID_CODE);

        $display("trim_reg_tb: reset during the read");
        power_down;
        set_otp(programmed(CONTROLLER_CODE), 2);
        ramp(VDD_NOMINAL, 10.0e3);
        reset_during_read("reset during read", CONTROLLER_CODE, 3);

        report;
    end

endmodule
