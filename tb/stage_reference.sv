// Cycle model of the stage controller from its state table.

module stage_reference #(
    parameter int BLANK_EDGES = 2
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    input  logic       CS,
    output logic       EN6,
    output logic       EN4,
    output logic       EN3,
    output logic       ES,
    output logic       EG,
    output logic       THSEL,
    output logic [1:0] STAGES
);

    typedef enum int {SIX, FOUR_HIGH, THREE, FOUR_LOW} state_t;

    state_t state = SIX;
    logic   step = 1'b0;         // first clock after a change between four and three
    int     edges = 0;           // rising edges since reset or PD was released
    logic   settled = 1'b0;      // no output changed at the last rising edge
    logic   sample = 1'b0;
    logic   gate_open = 1'b0;    // this clock pulse passes the clock gate

    // STATE TABLE
    function automatic state_t after(state_t now, logic above);
        case ({now, above})
            {SIX, 1'b1}, {FOUR_LOW, 1'b1}: return FOUR_HIGH;
            {FOUR_HIGH, 1'b1}, {THREE, 1'b1}: return THREE;
            {FOUR_HIGH, 1'b0}, {THREE, 1'b0}: return FOUR_LOW;
            default: return SIX;
        endcase
    endfunction

    // SWITCH DRIVE
    // Order is EN6, EN4, EN3, ES, EG, THSEL. The step into three stages opens the split with the
    // ground switch still open, and the step out of three keeps the T3 and T6 taps on with split
    // and ground switch back in their four-stage positions, before the T4 tap closes.
    function automatic logic [5:0] drive_for(state_t now, logic in_step);
        logic high;
        high = (now == FOUR_HIGH);
        case (now)
            SIX:     return 6'b100000;
            THREE:   return in_step ? 6'b001101 : 6'b001111;
            default: return in_step ? {5'b00100, high} : {5'b01000, high};
        endcase
    endfunction

    logic [5:0] drive;
    assign drive = drive_for(state, step);
    assign {EN6, EN4, EN3, ES, EG, THSEL} = drive;
    assign STAGES = (state == THREE) ? 2'b10 : (state == SIX) ? 2'b00 : 2'b01;

    // RESET AND POWER-DOWN
    always @(RST_N or PD)
        if (!RST_N || PD) begin
            state   = SIX;
            step    = 1'b0;
            edges   = 0;
            settled = 1'b0;
            sample  = 1'b0;
        end

    // CLOCK
    // The clock gate's latch is open while CLK is low, so a pulse passes when PD is low at its
    // rising edge, and its falling edge passes with it.
    always @(posedge CLK) begin
        logic [5:0] previous;
        state_t     next;
        logic       decide;

        gate_open = !PD;
        if (gate_open && RST_N) begin
            if (edges < BLANK_EDGES + 1) edges = edges + 1;
            decide  = (edges > BLANK_EDGES) && settled;
            next    = state;
            if (decide) next = after(state, sample);
            previous  = drive_for(state, step);
            step    = (next == THREE) != (state == THREE);
            state   = next;
            settled = drive_for(state, step) == previous;
        end
    end

    always @(negedge CLK)
        if (gate_open && RST_N && !PD) sample = CS;

endmodule
