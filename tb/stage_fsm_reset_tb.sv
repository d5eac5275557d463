`timescale 1ns / 1ps

module stage_fsm_reset_tb;

    localparam real PERIOD_NS = 1.0e9 / 32768.0;

    logic       clk = 1'b0;
    logic       cs = 1'b0;
    logic [1:0] rst_n = 2'b11;
    logic [1:0] pd = 2'b00;
    logic [1:0] cleared = 2'b00;     // reset or PD has been applied since power-up
    logic [7:0] outputs[2];
    logic [15:0] lfsr = 16'hace1;

    always #(PERIOD_NS / 2.0) clk = !clk;

    // DESIGNS
    // Instance 0 is cleared by RST_N and instance 1 by PD, with the clock running from power-up.
    for (genvar i = 0; i < 2; i++) begin : unit
        wire       en6, en4, en3, es, eg, thsel;
        wire [1:0] stages;

        stage_fsm dut (
            .CLK    (clk),
            .RST_N  (rst_n[i]),
            .PD     (pd[i]),
            .CS     (cs),
            .EN6    (en6),
            .EN4    (en4),
            .EN3    (en3),
            .ES     (es),
            .EG     (eg),
            .THSEL  (thsel),
            .STAGES (stages)
        );

        assign outputs[i] = {en6, en4, en3, es, eg, thsel, stages};
    end

    int failures = 0;
    int checks = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0.3f us: %s", $realtime / 1.0e3, what);
    endtask

    // COMPARATOR STAND-IN
    // A fixed-seed LFSR bit at every rising edge moves the design through its states.
    always @(posedge clk) begin
        #(PERIOD_NS / 8.0);
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        cs   = lfsr[0];
    end

    // KNOWN OUTPUTS
    task automatic check_known(input string when);
        for (int i = 0; i < 2; i++)
            if (cleared[i]) begin
                checks++;
                if ($isunknown(outputs[i]))
                    fail($sformatf("unit %0d %s: outputs EN6 EN4 EN3 ES EG THSEL STAGES = %b", i, when, outputs[i]));
            end
    endtask

    task automatic check_six(input int i, input string when);
        checks++;
        if (outputs[i] !== 8'b10000000)
            fail($sformatf("unit %0d %s: outputs %b, not the six-stage drive", i, when, outputs[i]));
    endtask

    always begin
        #(PERIOD_NS / 16.0);
        check_known("running");
    end

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    initial begin
        // POWER-UP
        // Every flop starts unknown, so the outputs must show X before anything clears them;
        // otherwise the test would not show that reset and PD do.
        clocks(2);
        #(PERIOD_NS / 4.0);
        for (int i = 0; i < 2; i++)
            if (!$isunknown(outputs[i]))
                fail($sformatf("unit %0d outputs %b known before reset or PD, so the clear is not shown", i, outputs[i]));
            else
                $display("unit %0d at power-up: EN6 EN4 EN3 ES EG THSEL STAGES = %b", i, outputs[i]);

        // FIRST CLEAR
        rst_n[0] = 1'b0;
        pd[1]    = 1'b1;
        #10;
        cleared = 2'b11;
        check_six(0, "in reset");
        check_six(1, "in power-down");
        clocks(2);
        #(PERIOD_NS * 0.6);
        check_six(0, "in reset");
        check_six(1, "in power-down");
        rst_n[0] = 1'b1;
        pd[1]    = 1'b0;
        $display("after the first clear: unit 0 %b, unit 1 %b", outputs[0], outputs[1]);

        // RUNNING, THEN EACH CONTROL ON THE OTHER UNIT
        clocks(40);
        #(PERIOD_NS * 0.3);
        pd[0]    = 1'b1;
        rst_n[1] = 1'b0;
        #10;
        check_six(0, "in power-down");
        check_six(1, "in reset");
        clocks(3);
        #(PERIOD_NS * 0.8);
        pd[0]    = 1'b0;
        rst_n[1] = 1'b1;
        clocks(40);

        // BOTH CONTROLS AT ONCE
        #(PERIOD_NS * 0.55);
        rst_n = 2'b00;
        pd    = 2'b11;
        #10;
        check_six(0, "in reset and power-down");
        check_six(1, "in reset and power-down");
        clocks(2);
        rst_n = 2'b11;
        clocks(2);
        pd = 2'b00;
        clocks(20);

        if (checks == 0) begin
            $display("no check was made");
            failures++;
        end
        $display("checks %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(400.0 * PERIOD_NS);
        $display("stage_fsm_reset_tb: time limit reached");
        $fatal(1);
    end

endmodule
