// Clocked stage controller of the harvester.

module stage_fsm (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,      // high is power-down
    input  logic       CS,      // comparator, high when VMON is above the selected threshold
    output logic       EN6,
    output logic       EN4,
    output logic       EN3,
    output logic       THSEL,   // high selects VTH_HI
    output logic [1:0] STAGES
);

    // STATE ENCODING
    // Bit 1 is THSEL and bit 0 is the four-stage enable, so the frequent
    // S4H/S4L alternation toggles one flop only.
    typedef enum logic [1:0] {
        S6  = 2'b00,
        S4L = 2'b01,
        S3  = 2'b10,
        S4H = 2'b11
    } state_t;

    state_t state, state_next;
    logic   gclk;
    logic   rst_n_int;
    logic   cs_sample;      // falling-edge synchroniser
    logic   fresh;          // sample taken at the last falling edge may be used
    logic   awake;          // one rising edge seen since reset

    // CLOCK GATE AND RESET
    // PD stops the clock and holds every flop in reset, so nothing toggles in
    // power-down and the outputs stay at S6.
    sg13g2_lgcp_1 clock_gate (
        .CLK  (CLK),
        .GATE (~PD),
        .GCLK (gclk)
    );

    assign rst_n_int = RST_N & ~PD;

    // CS SAMPLE
    always_ff @(negedge gclk or negedge rst_n_int)
        if (!rst_n_int) cs_sample <= 1'b0;
        else            cs_sample <= CS;

    // NEXT STATE
    always_comb begin
        state_next = state;
        if (fresh)
            unique case (state)
                S6:  state_next = cs_sample ? S4H : S6;
                S4H: state_next = cs_sample ? S3  : S4L;
                S3:  state_next = cs_sample ? S3  : S4L;
                S4L: state_next = cs_sample ? S4H : S6;
            endcase
    end

    // STATE AND STALE-SAMPLE FLAGS
    // After a change the next falling-edge sample is stale, so the rising edge
    // that follows it makes no decision. After reset the first two rising edges
    // make none, which covers the comparator's wake-up.
    always_ff @(posedge gclk or negedge rst_n_int)
        if (!rst_n_int) begin
            state <= S6;
            awake <= 1'b0;
            fresh <= 1'b0;
        end else begin
            state <= state_next;
            awake <= 1'b1;
            fresh <= awake && (state_next == state);
        end

    // OUTPUTS
    assign THSEL  = state[1];
    assign EN4    = state[0];
    assign EN6    = (state == S6);
    assign EN3    = (state == S3);
    assign STAGES = {EN3, EN4};

endmodule
