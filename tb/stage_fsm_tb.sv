`timescale 1ns / 1ps

module stage_fsm_tb;

    // CLOCK
    localparam real PERIOD_NS = 1.0e9 / 32768.0;

    // ANALOG MODEL
    // VSTORE 2.0 V and 5 nA, from the threshold table of make thresholds. VMON in four stages
    // crosses VTH_LO at the low crossover, six stages read JUMP_LOW lower and three stages
    // JUMP_HIGH higher at equal power.
    localparam real VTH_LO = 1.730;
    localparam real VTH_HI = 1.914;
    localparam real LOW_CROSSOVER_DBM = -11.57;
    localparam real SLOPE_V_PER_DB = 0.090;
    localparam real JUMP_LOW = 0.0086;
    localparam real JUMP_HIGH = 0.1634;
    localparam real HYSTERESIS_V = 0.005;
    localparam real WAKE_NS = 30.0e3;            // comparator answers high until it has woken
    localparam real UNBLED_V = 0.3;              // VMON excess with the bleed off in power-down
    localparam real FALL_V_PER_NS = 10.0e-6;     // bleed over hold cap, 10 mV/us
    localparam real STEP_NS = 200.0;

    // WHOLE-CIRCUIT POWERS
    // MID_DBM lies in the model's four-stage band, which runs from -11.45 to -9.50 dBm.
    localparam real LOW_DBM = -14.0;
    localparam real MID_DBM = -10.5;
    localparam real HIGH_DBM = -6.0;

    // DRIVE CLASSES
    localparam int D6 = 0, D4 = 1, D_IN = 2, D3 = 3, D_OUT = 4, D_BAD = 5;
    string class_names[6] = '{"6", "4", "step into three", "3", "step out of three", "illegal"};

    // STATES AS SEEN ON STAGES AND THSEL
    localparam int S6 = 0, S4H = 1, S3 = 2, S4L = 3, S_BAD = 4;

    // TARGETS FOR THE PD AND RESET CASES
    localparam int AT_S6 = 0, AT_S4H = 1, AT_S3 = 2, AT_S4L = 3, AT_IN = 4, AT_OUT = 5;
    string target_names[6] = '{"S6", "S4H", "S3", "S4L", "step_into_three", "step_out_of_three"};
    string control_names[2] = '{"reset", "pd"};

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic pd = 1'b0;
    logic cs;

    always #(PERIOD_NS / 2.0) clk = !clk;

    // DESIGN AND REFERENCE
    wire       en6, en4, en3, es, eg, thsel;
    wire [1:0] stages;
    wire       ref_en6, ref_en4, ref_en3, ref_es, ref_eg, ref_thsel;
    wire [1:0] ref_stages;

    stage_fsm dut (
        .CLK    (clk),
        .RST_N  (rst_n),
        .PD     (pd),
        .CS     (cs),
        .EN6    (en6),
        .EN4    (en4),
        .EN3    (en3),
        .ES     (es),
        .EG     (eg),
        .THSEL  (thsel),
        .STAGES (stages)
    );

    stage_reference reference (
        .CLK    (clk),
        .RST_N  (rst_n),
        .PD     (pd),
        .CS     (cs),
        .EN6    (ref_en6),
        .EN4    (ref_en4),
        .EN3    (ref_en3),
        .ES     (ref_es),
        .EG     (ref_eg),
        .THSEL  (ref_thsel),
        .STAGES (ref_stages)
    );

    // BOOKKEEPING
    int    failures = 0;
    int    case_failures = 0;
    int    checks = 0;
    int    decisions = 0;
    int    cases = 0;
    string case_name = "start";
    logic  running = 1'b0;

    task automatic fail(input string what);
        failures++;
        case_failures++;
        if (case_failures <= 6)
            $display("FAIL %s at %0.3f us: %s", case_name, $realtime / 1.0e3, what);
    endtask

    // COMPARATOR AND MONITOR
    real     power_dbm = LOW_DBM;
    real     delay_ns = 10.0e3;
    real     vmon;
    real     threshold;
    realtime pd_fall = 0.0;
    logic    was_down = 1'b0;
    logic    awake = 1'b1;
    logic    force_high = 1'b0;       // a comparator stuck high, for the power-down cases
    logic    decision = 1'b0;
    logic    delayed = 1'b0;

    function automatic real vmon_of(input real power, input int setting);
        real four;
        four = VTH_LO + SLOPE_V_PER_DB * (power - LOW_CROSSOVER_DBM);
        if (setting == 6) return four - JUMP_LOW;
        if (setting == 3) return four + JUMP_HIGH;
        return four;
    endfunction

    function automatic int setting_now();
        if (en6 === 1'b1) return 6;
        if (en4 === 1'b1) return 4;
        return 3;
    endfunction

    always @(negedge pd) begin
        pd_fall  = $realtime;
        was_down = 1'b1;
    end

    always begin
        real excess;
        #(STEP_NS);
        excess = 0.0;
        if (pd) excess = UNBLED_V;
        else if (was_down) excess = UNBLED_V - FALL_V_PER_NS * ($realtime - pd_fall);
        if (excess < 0.0) excess = 0.0;
        vmon      = vmon_of(power_dbm, setting_now()) + excess;
        threshold = (thsel === 1'b1) ? VTH_HI : VTH_LO;
        if (vmon > threshold + HYSTERESIS_V / 2.0) decision = 1'b1;
        else if (vmon < threshold - HYSTERESIS_V / 2.0) decision = 1'b0;
        awake = !pd && (!was_down || $realtime - pd_fall >= WAKE_NS);
    end

    always @(decision) delayed <= #(delay_ns) decision;

    assign cs = force_high ? 1'b1 : pd ? 1'b0 : awake ? delayed : 1'b1;

    // STATE AND DRIVE DECODE
    function automatic int state_now();
        case ({stages, thsel})
            3'b000:  return S6;
            3'b011:  return S4H;
            3'b101:  return S3;
            3'b010:  return S4L;
            default: return S_BAD;
        endcase
    endfunction

    function automatic int class_now();
        case ({en6, en4, en3, es, eg})
            5'b10000: return D6;
            5'b01000: return D4;
            5'b00110: return D_IN;
            5'b00111: return D3;
            5'b00100: return D_OUT;
            default:  return D_BAD;
        endcase
    endfunction

    // Legal drive changes at one rising edge. Four to three goes through D_IN (T3 and T6 taps on,
    // split open, ground switch still open) for exactly one clock, and three to four through
    // D_OUT (T3 and T6 taps on, split closed, ground switch open) for exactly one clock.
    function automatic bit legal_step(input int from, input int to);
        case (from)
            D6:      return to == D6 || to == D4;
            D4:      return to == D4 || to == D6 || to == D_IN;
            D_IN:    return to == D3;
            D3:      return to == D3 || to == D_OUT;
            D_OUT:   return to == D4;
            default: return 1'b0;
        endcase
    endfunction

    function automatic string drive_text(input logic [7:0] bits);
        return $sformatf("EN6 %b EN4 %b EN3 %b ES %b EG %b THSEL %b STAGES %b",
                         bits[7], bits[6], bits[5], bits[4], bits[3], bits[2], bits[1:0]);
    endfunction

    // REFERENCE COMPARISON
    // The reference sees the comparator that the design drives, so after their first mismatch in
    // a case its outputs mean nothing and it is compared again only after the next reset.
    logic diverged = 1'b0;

    task automatic compare();
        logic [7:0] seen, wanted;
        seen   = {en6, en4, en3, es, eg, thsel, stages};
        wanted = {ref_en6, ref_en4, ref_en3, ref_es, ref_eg, ref_thsel, ref_stages};
        checks++;
        if (seen !== wanted && !diverged) begin
            fail($sformatf("outputs %s, reference %s", drive_text(seen), drive_text(wanted)));
            diverged = 1'b1;
        end
        if (class_now() == D_BAD)
            fail($sformatf("switch drive %s is no legal setting", drive_text(seen)));
        if ((!rst_n || pd) && class_now() != D6)
            fail("six-stage drive not held in reset or power-down");
    endtask

    always @(clk) begin
        #(PERIOD_NS / 8.0);
        if (running) compare();
    end

    always @(rst_n or pd) begin
        #10;
        if (running) compare();
    end

    // SWITCH ORDER AND STALE SAMPLES
    realtime drive_change = 0.0;
    realtime last_rise = -1.0;
    realtime sample_age = 0.0;
    logic    sample_trusted = 1'b0;
    int      last_class = D6;

    always @(en6 or en4 or en3 or es or eg or thsel) begin
        drive_change = $realtime;
        if (running && rst_n && !pd && $realtime != last_rise)
            fail("outputs changed away from a rising edge of the gated clock");
    end

    always @(negedge dut.gclk) begin
        sample_age     = $realtime - drive_change;
        sample_trusted = sample_age >= delay_ns && (!was_down || $realtime - pd_fall >= WAKE_NS);
    end

    // Changes seen, by class and by state, so that a run which never exercised one fails.
    int class_changes[6][6];
    int state_changes[5][5];

    always @(posedge dut.gclk) begin
        logic [2:0] previous;
        int         previous_state;
        int         now;

        last_rise      = $realtime;
        previous       = {stages, thsel};
        previous_state = state_now();
        if (running && pd) fail("gated clock rose with PD high");
        #1;
        if (running && rst_n && !pd) begin
            now = class_now();
            if (!legal_step(last_class, now))
                fail($sformatf("drive %s followed %s at a rising edge", class_names[now], class_names[last_class]));
            class_changes[last_class][now]++;
            if ({stages, thsel} !== previous) begin
                decisions++;
                state_changes[previous_state][state_now()]++;
                if (!sample_trusted)
                    fail($sformatf("decision used a sample taken %0.1f us after a change, inside the comparator's %0.1f us",
                                   sample_age / 1.0e3, delay_ns / 1.0e3));
            end
            last_class = now;
        end
    end

    always @(negedge rst_n or posedge pd) last_class = D6;

    // SEQUENCING
    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic strobe();
        @(posedge clk);
        #(PERIOD_NS / 8.0);
    endtask

    task automatic reset_at(input real power);
        @(posedge clk);
        #(PERIOD_NS / 4.0);
        rst_n     = 1'b0;
        power_dbm = power;
        #(2.0 * PERIOD_NS);
        rst_n = 1'b1;
    endtask

    task automatic begin_case(input string name, input real delay);
        case_name     = name;
        case_failures = 0;
        delay_ns      = delay;
        force_high    = 1'b0;
        cases++;
        reset_at(LOW_DBM);
        diverged = 1'b0;
    endtask

    task automatic end_case();
        $display("case %-28s %0d failures", case_name, case_failures);
    endtask

    function automatic bit at(input int target);
        case (target)
            AT_S6:   return class_now() == D6;
            AT_S4H:  return class_now() == D4 && thsel === 1'b1;
            AT_S4L:  return class_now() == D4 && thsel === 1'b0;
            AT_S3:   return class_now() == D3;
            AT_IN:   return class_now() == D_IN;
            default: return class_now() == D_OUT;
        endcase
    endfunction

    task automatic reach(input int target, input int limit);
        for (int i = 0; i < limit; i++) begin
            if (at(target)) return;
            strobe();
        end
        if (!at(target)) fail($sformatf("%s not reached within %0d clocks", target_names[target], limit));
    endtask

    // A stage count that never changes, or S4H and S4L taking turns.
    task automatic watch_hold(input int count);
        logic [1:0] first;
        int         changes;
        first   = stages;
        changes = 0;
        repeat (count) begin
            strobe();
            if (stages !== first) changes++;
        end
        if (changes > 0)
            fail($sformatf("stage count left %b %0d times at %0.2f dBm", first, changes, power_dbm));
    endtask

    task automatic whole_circuit(input int window);
        real        levels[4];
        logic [1:0] expected[4];
        levels   = '{LOW_DBM, MID_DBM, HIGH_DBM, LOW_DBM};
        expected = '{2'b00, 2'b01, 2'b10, 2'b00};
        strobe();
        for (int w = 0; w < 4; w++) begin
            power_dbm = levels[w];
            repeat (window) strobe();
            if (stages !== expected[w])
                fail($sformatf("window %0d at %0.1f dBm ends with STAGES %b, not %b",
                               w + 1, levels[w], stages, expected[w]));
        end
    endtask

    // Brings the design to a target from the reset state at LOW_DBM.
    task automatic go_to(input int target);
        case (target)
            AT_S6: begin
                clocks(3);
                strobe();
            end
            AT_S4H, AT_S4L: begin
                power_dbm = MID_DBM;
                reach(target, 16);
            end
            AT_S3: begin
                power_dbm = HIGH_DBM;
                reach(AT_S3, 16);
            end
            AT_IN: begin
                power_dbm = HIGH_DBM;
                reach(AT_IN, 16);
            end
            default: begin
                power_dbm = HIGH_DBM;
                reach(AT_S3, 16);
                power_dbm = LOW_DBM;
                reach(AT_OUT, 16);
            end
        endcase
    endtask

    // Power-down or reset at a phase after the last strobe, held for three clocks with the
    // comparator stuck high, then released at another phase.
    task automatic interrupt(input bit by_pd, input real assert_phase, input real release_phase);
        #(PERIOD_NS * assert_phase);
        if (by_pd) pd = 1'b1;
        else rst_n = 1'b0;
        force_high = 1'b1;
        clocks(3);
        #(PERIOD_NS * release_phase);
        force_high = 1'b0;
        if (by_pd) pd = 1'b0;
        else rst_n = 1'b1;
    endtask

    // Counts gated rising edges after release with the comparator answering high: two edges in
    // six stages, then S4H at the third.
    task automatic check_blanking(input string control);
        for (int edge_count = 1; edge_count <= 3; edge_count++) begin
            strobe();
            if (edge_count < 3 && state_now() != S6)
                fail($sformatf("left S6 at rising edge %0d after %s", edge_count, control));
            if (edge_count == 3 && state_now() != S4H)
                fail($sformatf("not in S4H at rising edge 3 after %s", control));
        end
    endtask

    // CASES
    string state_names[5] = '{"S6", "S4H", "S3", "S4L", "illegal"};
    int    table_changes[6][2] = '{'{S6, S4H}, '{S4H, S3}, '{S4H, S4L}, '{S3, S4L}, '{S4L, S4H}, '{S4L, S6}};
    real near_powers[8] = '{-11.62, -11.58, -11.50, -11.43, -11.40, -11.35, -9.52, -9.47};
    real late_delays[2] = '{25.0e3, 40.0e3};
    real phases[4]      = '{0.125, 0.4, 0.6, 0.85};

    initial begin
        #(3.0 * PERIOD_NS);
        running = 1'b1;

        begin_case("whole_circuit", 10.0e3);
        whole_circuit(6);
        end_case();

        foreach (near_powers[i]) begin
            begin_case($sformatf("hold_from_six %0.2f dBm", near_powers[i]), 10.0e3);
            power_dbm = near_powers[i];
            clocks(12);
            watch_hold(24);
            end_case();

            begin_case($sformatf("hold_from_three %0.2f dBm", near_powers[i]), 10.0e3);
            power_dbm = HIGH_DBM;
            reach(AT_S3, 16);
            power_dbm = near_powers[i];
            clocks(12);
            watch_hold(24);
            end_case();
        end

        foreach (late_delays[i]) begin
            begin_case($sformatf("late_comparator %0.0f us", late_delays[i] / 1.0e3), late_delays[i]);
            whole_circuit(10);
            power_dbm = MID_DBM;
            clocks(8);
            watch_hold(24);
            power_dbm = -11.40;
            clocks(8);
            watch_hold(24);
            end_case();
        end

        for (int control = 0; control < 2; control++)
            for (int target = AT_S6; target <= AT_OUT; target++) begin
                begin_case($sformatf("%s_in %s", control_names[control], target_names[target]), 10.0e3);
                go_to(target);
                interrupt(control, phases[target % 4] - 0.125, phases[(target + 1) % 4]);
                power_dbm = HIGH_DBM;
                check_blanking(control_names[control]);
                end_case();
            end

        for (int control = 0; control < 2; control++)
            foreach (phases[i]) begin
                begin_case($sformatf("blanking_%s at phase %0.3f", control_names[control], phases[i]), 10.0e3);
                clocks(3);
                strobe();
                power_dbm = HIGH_DBM;
                interrupt(control, 0.125, phases[i]);
                check_blanking(control_names[control]);
                end_case();
            end

        // COVERAGE
        running = 1'b0;
        case_name     = "coverage";
        case_failures = 0;
        if (checks == 0 || decisions == 0 || cases == 0) fail("no comparison was made");
        for (int from = D6; from <= D_OUT; from++)
            for (int to = D6; to <= D_OUT; to++)
                if (from != to && legal_step(from, to) && class_changes[from][to] == 0)
                    fail($sformatf("drive change from %s to %s never seen", class_names[from], class_names[to]));
        foreach (table_changes[i])
            if (state_changes[table_changes[i][0]][table_changes[i][1]] == 0)
                fail($sformatf("state change from %s to %s never seen", state_names[table_changes[i][0]], state_names[table_changes[i][1]]));
        $display("cases %0d, comparisons %0d, decisions %0d", cases, checks, decisions);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(4000.0 * PERIOD_NS);
        $display("stage_fsm_tb: time limit reached");
        $fatal(1);
    end

endmodule
