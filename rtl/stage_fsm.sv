// Clocked stage controller of the harvester.

module stage_fsm #(
    parameter int BLANK_EDGES = 2    // rising edges after reset or PD that make no decision
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,      // high is power-down
    input  logic       CS,      // comparator, high when VMON is above the selected threshold
    output logic       EN6,
    output logic       EN4,
    output logic       EN3,     // T3 and T6 taps, three stages and the clock on either side
    output logic       ES,      // split open
    output logic       EG,      // ground switch of the upper half
    output logic       THSEL,   // high selects VTH_HI
    output logic [1:0] STAGES
);

    // STATE ENCODING
    // Bit 1 is THSEL and bit 0 is the four-stage setting, so the frequent
    // S4H/S4L alternation toggles one flop only.
    typedef enum logic [1:0] {
        S6  = 2'b00,
        S4L = 2'b01,
        S3  = 2'b10,
        S4H = 2'b11
    } state_t;

    typedef struct packed {
        logic en6, en4, en3, es, eg, thsel;
    } drive_t;

    state_t state, state_next;
    logic   gclk;
    logic   rst_n_int;
    logic   cs_sample;      // falling-edge synchroniser
    logic   fresh;          // sample taken at the last falling edge may be used
    logic   was_three;      // state was S3 before the last rising edge
    localparam int BLANK_BITS = (BLANK_EDGES > 2) ? $clog2(BLANK_EDGES) : 1;
    logic [BLANK_BITS - 1:0] blank;   // rising edges still blanked, less one
    drive_t drive, drive_next;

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
                S6:  if (cs_sample)  state_next = S4H;
                S4H: if (cs_sample)  state_next = S3;  else state_next = S4L;
                S3:  if (!cs_sample) state_next = S4L;
                S4L: if (cs_sample)  state_next = S4H; else state_next = S6;
            endcase
    end

    // SWITCH DRIVE
    // A change between four and three stages passes through one clock with the T3 and T6 taps on
    // and the T4 tap off. On the way in, the split is open and the ground switch still open, so
    // B3 follows the upper half down instead of being pulled to VSS under a charged stage 4. On the
    // way out, the ground switch opens and the split closes onto T3 at VSTORE, so the upper half
    // is lifted before the T4 tap closes. split_drive lets the split close only once the ground
    // switch is off.
    function automatic drive_t drive_of(state_t now, logic before_three);
        drive_t found;
        found.en6   = (now == S6);
        found.en3   = (now == S3) || before_three;
        found.en4   = now[0] && !before_three;
        found.es    = (now == S3);
        found.eg    = (now == S3) && before_three;
        found.thsel = now[1];
        return found;
    endfunction

    assign drive      = drive_of(state, was_three);
    assign drive_next = drive_of(state_next, state == S3);

    // STATE AND STALE-SAMPLE FLAGS
    // A sample taken after any change of the switch drive or THSEL is stale, so the rising edge
    // that follows it makes no decision. After reset or PD the first BLANK_EDGES rising edges make
    // none, which covers the comparator's wake-up and VMON's fall from its unbled level.
    always_ff @(posedge gclk or negedge rst_n_int)
        if (!rst_n_int) begin
            state     <= S6;
            was_three <= 1'b0;
            blank     <= BLANK_BITS'(BLANK_EDGES - 1);
            fresh     <= 1'b0;
        end else begin
            state     <= state_next;
            was_three <= (state == S3);
            blank     <= (blank != 0) ? blank - 1'b1 : blank;
            fresh     <= (blank == 0) && (drive_next == drive);
        end

    // OUTPUTS
    assign EN6    = drive.en6;
    assign EN4    = drive.en4;
    assign EN3    = drive.en3;
    assign ES     = drive.es;
    assign EG     = drive.eg;
    assign THSEL  = drive.thsel;
    assign STAGES = {state == S3, state[0]};

endmodule
