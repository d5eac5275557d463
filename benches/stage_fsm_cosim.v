// Scalar-port wrapper of the synthesised stage FSM for ngspice's d_cosim (Icarus).

`timescale 1ns/1ps

module stage_fsm_cosim (CLK, RST_N, PD, CS, EN6, EN4, EN3, ES, EG, THSEL, STAGES_1, STAGES_0);
    input  wire CLK, RST_N, PD, CS;
    output wire EN6, EN4, EN3, ES, EG, THSEL, STAGES_1, STAGES_0;

    stage_fsm core (
        .CLK    (CLK),
        .RST_N  (RST_N),
        .PD     (PD),
        .CS     (CS),
        .EN6    (EN6),
        .EN4    (EN4),
        .EN3    (EN3),
        .ES     (ES),
        .EG     (EG),
        .THSEL  (THSEL),
        .STAGES ({STAGES_1, STAGES_0})
    );
endmodule

// CLOCK GATE
// Yosys cannot read the statetable of the kit's integrated clock gate from Liberty, so its
// function is written here: a latch open while CLK is low, ANDed with CLK.
module sg13g2_lgcp_1 (GCLK, CLK, GATE);
    output wire GCLK;
    input  wire CLK, GATE;
    reg enable;

    always @(CLK or GATE)
        if (!CLK) enable <= GATE;

    assign GCLK = CLK & enable;
endmodule
