module drover_tb;

    import line_pkg::*;

    typedef enum logic [3:0] {
        IDLE    = 4'd0,
        HOLD    = 4'd1,
        WALK    = 4'd2,
        BACK    = 4'd3,
        SAR     = 4'd4,
        TRACK   = 4'd5,
        AVERAGE = 4'd6,
        VERNIER = 4'd7,
        FROZEN  = 4'd8,
        FAILED  = 4'd9,
        LOAD    = 4'd10
    } state_t;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       closed = 1'b0;
    logic       closed_live = 1'b0;
    logic       avg128 = 1'b0;
    logic       preload_en = 1'b0;
    logic [8:0] preload = '0;
    logic       pd_late, h90, h270, t90, t270;
    logic [8:0] code, code_bin, avg_code;
    logic [3:0] vernier, state;
    logic [2:0] vernier_count, avg_vernier;
    logic       pd_en, line_en, lock, fail, frozen, lost;

    drover_seq dut (.*);

    line_model line (
        .clk(clk), .code(code), .vernier(vernier), .pd_en(pd_en), .line_en(line_en),
        .pd_late(pd_late), .h90(h90), .h270(h270), .t90(t90), .t270(t270)
    );

    jump_check jumps (.clk(clk), .code(code), .line_en(line_en));

    always #5 clk = ~clk;

    int failures = 0;
    int checks = 0;

    function automatic void report(input bit ok, input string text);
        checks++;
        if (!ok) failures++;
        $display("%s %s", ok ? "PASS" : "FAIL", text);
    endfunction

    // fixed-seed generator, identical in every simulator
    int unsigned seed = 32'h2545f491;

    function automatic int unsigned random_below(input int unsigned n);
        seed = seed * 32'd1664525 + 32'd1013904223;
        return (seed >> 8) % n;
    endfunction

    // states since the last clear
    logic [15:0] visited = '0;

    always @(posedge clk) begin
        #1;
        visited[state] = 1'b1;
    end

    // Every completed average must come from the codes of the updates just
    // before it, all in one band, rounded half up. In closed loop it goes to
    // the AVERAGE register with vernier 0, otherwise to the vernier search,
    // whose setting the cases check against the line.
    int         average_length = 16;
    logic [8:0] history_code [128];
    logic [3:0] history_state [128];
    int         history_next = 0;
    int         average_checks = 0;
    int         average_errors = 0;
    int         average_errors_total = 0;
    bit         average_new = 1'b0;
    logic [8:0] average_result;

    always @(posedge clk) begin
        bit completed;
        completed = rst_n && dut.average_done && (dut.searching || !dut.step_skip);
        #1;
        if (completed && (state == VERNIER || state == AVERAGE)) begin
            int sum, i;
            bit one_band, register_ok;
            average_result = (state == VERNIER) ? dut.mean_q : avg_code;
            register_ok = (state == VERNIER) || avg_vernier == 3'd0;
            sum = 0;
            one_band = 1'b1;
            for (int k = 1; k <= average_length; k++) begin
                i = (history_next - k + 128) % 128;
                sum += int'(history_code[i]);
                if (history_state[i] != AVERAGE || history_code[i][8:5] != average_result[8:5])
                    one_band = 1'b0;
            end
            average_checks++;
            average_new = 1'b1;
            if (!one_band || !register_ok
                || int'(average_result) != (sum + average_length / 2) / average_length) begin
                average_errors++;
                average_errors_total++;
                if (average_errors <= 4)
                    $display("  average: %0d v%0d from %0d codes summing to %0d, one band %0b, in state %0d at %0t",
                             average_result, avg_vernier, average_length, sum, one_band, state, $time);
            end
        end
        history_code[history_next] = code_bin;
        history_state[history_next] = state;
        history_next = (history_next + 1) % 128;
    end

    // Readings in one direction in TRACK and AVERAGE, counted from the start
    // of TRACK or from the last band crossing, as the sequencer must count
    // them. The count, state and lock of the edge that first sets LOST are
    // kept for the cases.
    int         run_length = 0;
    logic       run_up = 1'b0;
    int         run_at_lost = -1;
    logic [3:0] state_at_lost = '0;
    logic       lock_at_lost = 1'b0;

    always @(posedge clk) begin
        logic [3:0] state_before, coarse_before;
        logic       up, lost_before, lock_before;
        state_before = state;
        coarse_before = code_bin[8:5];
        up = !pd_late;
        lost_before = lost;
        lock_before = lock;
        #1;
        if (state_before == TRACK || state_before == AVERAGE) begin
            run_length = (run_length > 0 && up == run_up) ? run_length + 1 : 1;
            run_up = up;
            if (rst_n && !lost_before && lost && run_at_lost < 0) begin
                run_at_lost = run_length;
                state_at_lost = state_before;
                lock_at_lost = lock_before;
            end
            if (code_bin[8:5] != coarse_before) run_length = 0;
        end else run_length = 0;
    end

    // bench helpers

    task automatic tick(input int n = 1);
        repeat (n) @(posedge clk);
        #2;
    endtask

    task automatic reset_seq();
        @(negedge clk);
        rst_n = 1'b0;
        tick(2);
        @(negedge clk);
        rst_n = 1'b1;
        tick(1);
    endtask

    // start edge, outputs read after it
    task automatic command(input logic closed_in, input logic avg128_in,
                           input logic preload_en_in, input logic [8:0] preload_in);
        @(negedge clk);
        start = 1'b1;
        closed = closed_in;
        closed_live = closed_in;
        avg128 = avg128_in;
        preload_en = preload_en_in;
        preload = preload_in;
        visited = '0;
        run_at_lost = -1;
        average_length = avg128_in ? 128 : 16;
        tick(1);
        start = 1'b0;
        closed = 1'b0;
        avg128 = 1'b0;
        preload_en = 1'b0;
        preload = '0;
    endtask

    // updates after the start edge until lock, -1 if none
    task automatic wait_lock(input int limit, output int updates);
        updates = -1;
        for (int k = 1; k <= limit; k++) begin
            tick(1);
            if (lock) begin
                updates = k;
                break;
            end
            if (fail) break;
        end
    endtask

    task automatic wait_state(input state_t target, input int limit, output int updates);
        updates = -1;
        for (int k = 1; k <= limit; k++) begin
            tick(1);
            if (state == target) begin
                updates = k;
                break;
            end
        end
    endtask

    // pulses widen by this much of a period in each stage
    real widening = 0.01;

    task automatic set_line(input string corner, input real period_ps, input real duty,
                            input real offset_ps);
        line.table_now = corner_table(corner);
        line.period_ps = period_ps;
        for (int k = 0; k < 4; k++) line.tap_duty[k] = duty + widening * real'(k + 1);
        line.detector_offset_ps = offset_ps;
        line.invert_after = -1;
    endtask

    function automatic real lsb_now();
        return lsb_ps(line.table_now);
    endfunction

    function automatic real code_length(input logic [8:0] code_in, input int count);
        return length_ps(line.table_now, code_in, count);
    endfunction

    `include "landing.svh"

    // one tracking step as the sequencer takes it, across a band by its landing
    function automatic logic [8:0] track_step(input logic [8:0] code_in, input bit up);
        logic [3:0] band = code_in[8:5];
        logic [4:0] fine = code_in[4:0];
        if (up) begin
            if (fine != 5'd31) return code_in + 9'd1;
            if (band == 4'd15) return code_in;
            return {band + 4'd1, landing_fine(band)};
        end
        if (fine != 5'd0) return code_in - 9'd1;
        if (band == 4'd0) return code_in;
        return {band - 4'd1, 5'd31 - landing_fine(band - 4'd1)};
    endfunction

    function automatic logic [8:0] track_steps(input logic [8:0] code_in, input int count);
        logic [8:0] result = code_in;
        for (int k = 0; k < (count < 0 ? -count : count); k++) result = track_step(result, count > 0);
        return result;
    endfunction

    // code that the walk and fine search settle on: the highest band that
    // starts below the period, then the longest code in it below the period
    function automatic logic [8:0] ideal_code(input real period_ps);
        logic [3:0] band = 4'd0;
        logic [4:0] fine = 5'd0;
        for (int k = 0; k < 16; k++)
            if (code_length({4'(k), 5'd0}, 0) < period_ps) band = 4'(k);
        for (int f = 0; f < 32; f++)
            if (code_length({band, 5'(f)}, 0) < period_ps) fine = 5'(f);
        return {band, fine};
    endfunction

    // period near the given frequency whose lock code lies inside its band
    function automatic real inner_period(input real mhz);
        real period_ps = 1.0e6 / mhz;
        for (int k = 0; k < 6; k++) begin
            logic [8:0] c = ideal_code(period_ps);
            if (c[4:0] >= 5'd4 && c[4:0] <= 5'd27) break;
            period_ps = period_ps + 6.0 * lsb_now();
        end
        return period_ps;
    endfunction

    function automatic string average_text(input bit long_average);
        return long_average ? " avg128" : "";
    endfunction

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic real line_error();
        return line.length_now_ps - line.period_ps;
    endfunction

    function automatic string dr4_text();
        return jumps.text();
    endfunction

    task automatic clear_dr4();
        jumps.clear();
        average_checks = 0;
        average_errors = 0;
    endtask

    // nothing may move in FROZEN or FAILED, so the flow can gate those clocks
    task automatic check_hold(input string name, input int updates);
        logic [57:0] held, settled;
        held = {code, vernier, pd_en, line_en, avg_code, avg_vernier, lock, fail, frozen, lost, state,
                  dut.sum_q, dut.count_q};
        tick(updates);
        settled = {code, vernier, pd_en, line_en, avg_code, avg_vernier, lock, fail, frozen, lost, state,
                 dut.sum_q, dut.count_q};
        report(held == settled && !pd_en,
               $sformatf("%s hold: no register moves in %0d updates, pd_en %0b", name, updates, pd_en));
    endtask

    // put the line at coarse 15 by a walk that fails at 50 MHz
    task automatic park_at_top(input string corner);
        int updates;
        set_line(corner, 20000.0, 0.5, 0.0);
        reset_seq();
        command(1'b0, 1'b0, 1'b0, 9'd0);
        wait_state(FAILED, 64, updates);
    endtask

    // cold lock and freeze

    task automatic cold_case(input string corner, input int mhz, input real duty, input bit from_top,
                             input bit long_average);
        int   updates, frozen_updates;
        real  offset_ps, error_ps, tolerance_ps;
        int   budget;
        logic [8:0] start_code;
        string name;

        offset_ps = (duty < 0.45) ? 10.0 : (duty > 0.55) ? -10.0 : 0.0;
        if (from_top) park_at_top(corner);
        else begin
            set_line(corner, 1.0e6 / real'(mhz), duty, offset_ps);
            reset_seq();
        end
        set_line(corner, 1.0e6 / real'(mhz), duty, offset_ps);
        start_code = code_bin;
        clear_dr4();
        command(1'b0, long_average, 1'b0, 9'd0);
        wait_lock(80, updates);
        budget = 255;
        wait_state(FROZEN, long_average ? 200 : 40, frozen_updates);
        error_ps = line_error();
        tolerance_ps = 0.25 * lsb_now() + magnitude(offset_ps) + 0.01;
        name = $sformatf("cold %s %0d MHz duty %0.1f%s from code %0d", corner, mhz, duty,
                         average_text(long_average), start_code);
        report(updates > 0 && 8 * (updates + 2) <= budget && frozen_updates > 0 && !fail
               && magnitude(error_ps) <= tolerance_ps && jumps.errors == 0,
               $sformatf("%s: lock %0d updates (%0d cycles with handshake, budget %0d), frozen code %0d v%0d error %0.1f ps (limit %0.1f), %s",
                         name, updates, 8 * (updates + 2), budget, code_bin, vernier_count,
                         error_ps, tolerance_ps, dr4_text()));
    endtask

    task automatic cold_cases();
        string corners[3] = '{"tt", "ss", "ff"};
        int    rates[3] = '{300, 450, 600};
        real   duties[3] = '{0.4, 0.5, 0.6};
        foreach (corners[i])
            foreach (rates[j]) begin
                foreach (duties[k]) cold_case(corners[i], rates[j], duties[k], 1'b0, 1'b0);
                cold_case(corners[i], rates[j], 0.5, 1'b1, 1'b0);
            end
        cold_case("tt", 450, 0.5, 1'b0, 1'b1);
        check_hold("frozen tt 450 MHz", 24);
    endtask

    // vernier at fractions of a code

    task automatic dr2_case(input string corner, input logic [8:0] base, input real fraction,
                            input bit long_average);
        int  updates, frozen_updates;
        real error_ps, average_error_ps;
        set_line(corner, 2000.0, 0.5, 0.0);
        line.period_ps = code_length(base, 0) + fraction * lsb_now();
        reset_seq();
        clear_dr4();
        command(1'b0, long_average, 1'b0, 9'd0);
        wait_lock(80, updates);
        wait_state(FROZEN, long_average ? 200 : 40, frozen_updates);
        error_ps = line.period_ps - line.length_now_ps;
        average_error_ps = line.period_ps - code_length(avg_code, 0);
        report(frozen_updates > 0 && error_ps >= -0.01 && error_ps <= 0.25 * lsb_now() + 0.01
               && jumps.errors == 0,
               $sformatf("dr2 %s code %0d + %0.1f LSB%s: frozen code %0d v%0d, period - line %0.2f ps (%0.2f LSB, limit 0.25), rounded average alone %0.2f LSB, %s",
                         corner, base, fraction, average_text(long_average), code_bin,
                         vernier_count, error_ps, error_ps / lsb_now(),
                         average_error_ps / lsb_now(), dr4_text()));
    endtask

    task automatic dr2_cases();
        real fractions[3] = '{0.1, 0.5, 0.9};
        foreach (fractions[i]) begin
            dr2_case("tt", {4'd5, 5'd12}, fractions[i], 1'b0);
            dr2_case("ss", {4'd1, 5'd12}, fractions[i], 1'b0);
            dr2_case("ff", {4'd7, 5'd12}, fractions[i], 1'b0);
        end
        dr2_case("tt", {4'd5, 5'd12}, 0.5, 1'b1);
    endtask

    // slow drift across a band edge in closed loop, then a freeze at a steady period

    task automatic dr3_case(input string corner, input logic [3:0] band, input real rate_lsb,
                            input bit long_average);
        int   updates, averages, bad_averages, crossings, frozen_updates;
        real  low_ps, high_ps, error, worst_track, worst_average, frozen_error;
        logic [3:0] coarse_seen;
        bit   kept = 1'b1;
        bit   searched;

        set_line(corner, 2000.0, 0.5, 0.0);

        // from below the upper band's start to above this band's top, so that the code must cross
        low_ps = code_length({band + 4'd1, 5'd0}, 0) - 3.0 * lsb_now();
        high_ps = code_length({band, 5'd31}, 0) + 3.0 * lsb_now();
        line.period_ps = low_ps;
        reset_seq();
        clear_dr4();
        command(1'b1, long_average, 1'b0, 9'd0);
        wait_lock(80, updates);
        averages = 0;
        bad_averages = 0;
        crossings = 0;
        worst_track = 0.0;
        worst_average = 0.0;
        coarse_seen = code_bin[8:5];
        average_new = 1'b0;
        for (int pass = 0; pass < 2; pass++) begin
            int steps = int'((high_ps - low_ps) / (rate_lsb * lsb_now())) + 40;
            for (int k = 0; k < steps; k++) begin
                real next_ps = line.period_ps + (pass == 0 ? 1.0 : -1.0) * rate_lsb * lsb_now();
                line.period_ps = (next_ps > high_ps) ? high_ps : (next_ps < low_ps) ? low_ps : next_ps;
                tick(1);
                if (lost || fail || !lock || state != AVERAGE) kept = 1'b0;
                if (code_bin[8:5] != coarse_seen) crossings++;
                coarse_seen = code_bin[8:5];
                error = line_error() / lsb_now();
                if (magnitude(error) > magnitude(worst_track)) worst_track = error;
                if (average_new) begin
                    average_new = 1'b0;
                    averages++;
                    error = (code_length(average_result, 0) - line.period_ps) / lsb_now();
                    if (magnitude(error) > magnitude(worst_average)) worst_average = error;
                    if (error < -1.5 || error > 1.5) bad_averages++;
                end
            end
        end
        searched = visited[VERNIER];

        // CLOSED cleared at the last period, which is held from here on
        closed_live = 1'b0;
        wait_state(FROZEN, average_length + 24 + 8, frozen_updates);
        frozen_error = line_error() / lsb_now();
        report(updates > 0 && kept && !searched && crossings >= 2 && averages >= 4
               && bad_averages == 0 && average_checks == averages + 1 && average_errors == 0
               && frozen_updates > 0 && frozen_error >= -0.5 && frozen_error <= 0.25
               && jumps.errors == 0,
               $sformatf("dr3 %s band %0d/%0d edge, %0.3f LSB an update%s: lost %0b fail %0b, %0d band changes, worst line - period while tracking %0.2f LSB, %0d averages to AVERAGE (%0d not from one band or misrounded), worst average - period %0.2f LSB (%0d off, limits -1.5, 1.5), vernier search in closed loop %0b, CLOSED cleared: frozen %0d updates later, code %0d v%0d, line - period %0.2f LSB (limits -0.5, 0.25), %s",
                         corner, band, band + 4'd1, rate_lsb, average_text(long_average),
                         lost, fail, crossings, worst_track, averages, average_errors, worst_average,
                         bad_averages, searched, frozen_updates, code_bin, vernier_count,
                         frozen_error, dr4_text()));
    endtask

    task automatic dr3_cases();
        dr3_case("ff", 4'd7, 0.02, 1'b0);
        dr3_case("tt", 4'd4, 0.02, 1'b0);
        dr3_case("ss", 4'd1, 0.02, 1'b0);
        dr3_case("ff", 4'd7, 0.004, 1'b1);
    endtask

    // frequency steps in closed loop

    // samplers' reading of the first update after a step, {h90, h270, t90, t270}
    logic [3:0] step_reading;

    task automatic step_case(input string label, input string corner, input real from_mhz,
                             input real to_mhz, input real duty, output int lost_at,
                             output int fail_at, output int relock_at, output real error_lsb);
        int updates;
        step_reading = 'x;
        set_line(corner, 1.0e6 / from_mhz, duty, 0.0);
        reset_seq();
        clear_dr4();
        command(1'b1, 1'b0, 1'b0, 9'd0);
        wait_lock(80, updates);
        tick(40);
        lost_at = -1;
        fail_at = -1;
        relock_at = -1;
        if (updates < 0 || lost) return;
        line.period_ps = 1.0e6 / to_mhz;
        for (int k = 1; k <= 120; k++) begin
            tick(1);
            if (k == 1) step_reading = {h90, h270, t90, t270};
            if (lost && lost_at < 0) lost_at = k;
            if (fail && fail_at < 0) fail_at = k;
            if (lost_at > 0 && lock && relock_at < 0) relock_at = k;
            if (relock_at > 0 && k >= relock_at + 24) break;
        end
        error_lsb = line_error() / lsb_now();
        if (label != "")
            $display("  %s %s %0.0f -> %0.0f MHz duty %0.1f: lock %0d updates, lost at %0d, fail at %0d, relock at %0d, line - period %0.2f LSB",
                     label, corner, from_mhz, to_mhz, duty, updates, lost_at, fail_at, relock_at, error_lsb);
    endtask

    task automatic dr6_cases();
        string corners[3] = '{"tt", "ss", "ff"};
        real   duties[4] = '{0.4, 0.5, 0.54, 0.6};
        int    lost_at, fail_at, relock_at;
        real   error_lsb;
        int    blind = 0;
        foreach (corners[i])
            foreach (duties[j]) begin
                step_case("", corners[i], 300.0, 600.0, duties[j], lost_at, fail_at, relock_at, error_lsb);
                if (step_reading[3:2] == 2'b01) blind++;
                report(lost_at > 0 && lost_at <= 2 && fail_at < 0 && relock_at > 0
                       && error_lsb > -1.5 && error_lsb < 1.5 && h270 && !h90 && t90 && !t270
                       && jumps.errors == 0,
                       $sformatf("dr6 %s 300 -> 600 MHz duty %0.2f: reading at 2T h90 %0b h270 %0b t90 %0b t270 %0b, lost after %0d updates, relock after %0d, line - period %0.2f LSB, fail %0b, %s",
                                 corners[i], duties[j], step_reading[3], step_reading[2], step_reading[1],
                                 step_reading[0], lost_at, relock_at, error_lsb, fail, dr4_text()));
                step_case("", corners[i], 600.0, 300.0, duties[j], lost_at, fail_at, relock_at, error_lsb);
                report(lost_at > 0 && lost_at <= 2 && fail_at < 0 && relock_at > 0
                       && error_lsb > -1.5 && error_lsb < 1.5 && h270 && !h90 && t90 && !t270
                       && jumps.errors == 0,
                       $sformatf("dr6 %s 600 -> 300 MHz duty %0.2f: reading at T/2 h90 %0b h270 %0b t90 %0b t270 %0b, lost after %0d updates, relock after %0d, line - period %0.2f LSB, fail %0b, %s",
                                 corners[i], duties[j], step_reading[3], step_reading[2], step_reading[1],
                                 step_reading[0], lost_at, relock_at, error_lsb, fail, dr4_text()));
            end

        // the line must show the case that h90 and h270 alone miss
        report(blind > 0, $sformatf("dr18 %0d of the 300 -> 600 MHz steps read the true-lock pattern on h90 and h270 at 2T, caught by t90 and t270 alone",
                                    blind));
    endtask

    // steps that keep the harmonic: a long run sets LOST, a short one is tracked

    task automatic run_cases();
        string corners[3] = '{"tt", "ss", "ff"};
        int    lost_at, fail_at, relock_at;
        real   error_lsb;
        foreach (corners[i]) begin
            real base_mhz, codes;
            set_line(corners[i], 2000.0, 0.5, 0.0);
            base_mhz = 450.0;
            codes = 16.0 * lsb_now();
            step_case("", corners[i], base_mhz, 1.0e6 / (1.0e6 / base_mhz - codes), 0.5,
                      lost_at, fail_at, relock_at, error_lsb);
            report(lost_at >= 7 && lost_at <= 16 && fail_at < 0 && relock_at > 0
                   && error_lsb > -1.5 && error_lsb < 1.5 && jumps.errors == 0,
                   $sformatf("run %s 16 codes down: lost after %0d updates (expected 7 to 16), relock after %0d, line - period %0.2f LSB, %s",
                             corners[i], lost_at, relock_at, error_lsb, dr4_text()));
            step_case("", corners[i], base_mhz, 1.0e6 / (1.0e6 / base_mhz + codes), 0.5,
                      lost_at, fail_at, relock_at, error_lsb);
            report(lost_at >= 7 && lost_at <= 16 && fail_at < 0 && relock_at > 0
                   && error_lsb > -1.5 && error_lsb < 1.5 && jumps.errors == 0,
                   $sformatf("run %s 16 codes up: lost after %0d updates (expected 7 to 16), relock after %0d, line - period %0.2f LSB, %s",
                             corners[i], lost_at, relock_at, error_lsb, dr4_text()));
            codes = 4.0 * lsb_now();
            step_case("", corners[i], base_mhz, 1.0e6 / (1.0e6 / base_mhz + codes), 0.5,
                      lost_at, fail_at, relock_at, error_lsb);
            report(lost_at < 0 && fail_at < 0 && lock && error_lsb > -1.5 && error_lsb < 1.5
                   && jumps.errors == 0,
                   $sformatf("run %s 4 codes up: lost %0b lock %0b, line - period %0.2f LSB, %s",
                             corners[i], lost, lock, error_lsb, dr4_text()));
        end
    endtask

    // lock near code 0 at ss, then half the frequency

    task automatic dr11_cases();
        real duties[3] = '{0.4, 0.5, 0.6};
        int  lost_at, fail_at, relock_at;
        real error_lsb;
        foreach (duties[j]) begin
            step_case("", "ss", 600.0, 300.0, duties[j], lost_at, fail_at, relock_at, error_lsb);
            report(lost_at > 0 && fail_at < 0 && relock_at > 0 && error_lsb > -1.5 && error_lsb < 1.5,
                   $sformatf("dr11 ss 600 -> 300 MHz duty %0.1f: lost after %0d updates, fail after %0d (none: -1), relock after %0d, line - period %0.2f LSB",
                             duties[j], lost_at, fail_at, relock_at, error_lsb));
        end
    endtask

    // a period beyond the line sets FAIL

    task automatic fail_cases();
        string corners[3] = '{"tt", "ss", "ff"};
        int    updates;
        foreach (corners[i]) begin
            set_line(corners[i], 20000.0, 0.5, 0.0);
            reset_seq();
            clear_dr4();
            command(1'b0, 1'b0, 1'b0, 9'd0);
            wait_state(FAILED, 64, updates);
            report(updates > 0 && fail && !lock && !pd_en && code_bin[8:5] == 4'd15 && jumps.errors == 0,
                   $sformatf("fail %s 50 MHz: FAILED after %0d updates, fail %0b lock %0b pd_en %0b code %0d, %s",
                             corners[i], updates, fail, lock, pd_en, code_bin, dr4_text()));
            if (i == 0) check_hold("failed tt 50 MHz", 24);
        end
    endtask

    // preload relocks

    task automatic freeze_at(input string corner, input real period_ps);
        int updates;
        set_line(corner, period_ps, 0.5, 0.0);
        reset_seq();
        command(1'b0, 1'b0, 1'b0, 9'd0);
        wait_state(FROZEN, 120, updates);
    endtask

    task automatic preload_case(input string corner, input real from_ps, input real to_ps,
                                input logic [8:0] target, input int limit, input string label);
        int         updates, frozen_updates;
        real        error_ps;
        freeze_at(corner, from_ps);
        line.period_ps = to_ps;
        clear_dr4();
        command(1'b0, 1'b0, 1'b1, target);
        wait_lock(80, updates);
        wait_state(FROZEN, 40, frozen_updates);
        error_ps = line_error();
        report(updates > 0 && updates <= limit && !visited[WALK] && !lost && frozen_updates > 0
               && magnitude(error_ps) <= 0.25 * lsb_now() + 0.01
               && jumps.errors == 0,
               $sformatf("%s %s preload %0d (lock code %0d): lock %0d updates (%0d cycles with handshake, limit %0d updates, 160 cycles), walk %0b, lost %0b, frozen code %0d v%0d, error %0.1f ps, %s",
                         label, corner, target, ideal_code(to_ps), updates, 8 * (updates + 2), limit,
                         visited[WALK], lost, code_bin, vernier_count, error_ps, dr4_text()));
    endtask

    task automatic preload_cases();
        string corners[3] = '{"tt", "ss", "ff"};
        int    rates[3] = '{300, 450, 600};
        int    deltas[5] = '{-2, -1, 0, 1, 2};
        real   period_ps;
        foreach (corners[i]) begin
            set_line(corners[i], 2000.0, 0.5, 0.0);
            foreach (rates[j]) begin
                period_ps = inner_period(real'(rates[j]));
                foreach (deltas[k])
                    preload_case(corners[i], period_ps, period_ps, track_steps(ideal_code(period_ps), deltas[k]),
                                 18, $sformatf("%0d tracking steps off,", deltas[k]));
            end
        end

        // software relock between operating points, coarse ramp included
        foreach (corners[i]) begin
            real slow_ps, fast_ps;
            set_line(corners[i], 2000.0, 0.5, 0.0);
            slow_ps = inner_period(300.0);
            fast_ps = inner_period(600.0);
            preload_case(corners[i], fast_ps, slow_ps, track_steps(ideal_code(slow_ps), 2), 18,
                         "relock 600 -> 300 MHz,");
            preload_case(corners[i], slow_ps, fast_ps, track_steps(ideal_code(fast_ps), -2), 18,
                         "relock 300 -> 600 MHz,");
        end
    endtask

    // Binary preloads within 2 of a lock at fine 0 lie on both sides of the
    // band edge, and the two below it are many codes long in delay. The fine
    // search in the preload's band must find the lock there.
    task automatic edge_preload_cases();
        string      corners[3] = '{"tt", "ss", "ff"};
        logic [3:0] bands[3] = '{4'd2, 4'd1, 4'd10};
        real        period_ps;
        logic [8:0] lock_code;
        foreach (corners[i]) begin
            set_line(corners[i], 2000.0, 0.5, 0.0);
            period_ps = code_length({bands[i], 5'd0}, 0) + 0.5 * lsb_now();
            lock_code = ideal_code(period_ps);
            for (int delta = -2; delta <= 2; delta++)
                preload_case(corners[i], period_ps, period_ps, 9'(int'(lock_code) + delta), 18,
                             $sformatf("band edge at %0.0f MHz,", 1.0e6 / period_ps));
        end
    endtask

    // a preload at coarse 12 or above walks cold

    task automatic high_preload_case(input string corner, input real mhz, input logic [8:0] target);
        int  updates, frozen_updates;
        real error_ps;
        freeze_at(corner, 1.0e6 / mhz);
        clear_dr4();
        command(1'b0, 1'b0, 1'b1, target);
        wait_lock(80, updates);
        wait_state(FROZEN, 40, frozen_updates);
        error_ps = line_error();
        report(updates > 0 && 8 * (updates + 2) <= 255 && visited[WALK] && !lost && !fail
               && frozen_updates > 0 && magnitude(error_ps) <= 0.25 * lsb_now() + 0.01
               && jumps.errors == 0,
               $sformatf("high preload %s %0.0f MHz preload %0d (coarse %0d): walk %0b, lost %0b, lock %0d updates (%0d cycles with handshake, budget 255), frozen code %0d v%0d, line - period %0.1f ps, %s",
                         corner, mhz, target, target[8:5], visited[WALK], lost, updates, 8 * (updates + 2),
                         code_bin, vernier_count, error_ps, dr4_text()));
    endtask

    task automatic high_preload_cases();
        high_preload_case("ss", 600.0, 9'd511);
        high_preload_case("ss", 600.0, 9'd384);
        high_preload_case("tt", 300.0, 9'd400);
        high_preload_case("ff", 300.0, 9'd384);
    endtask

    // eight readings one way in TRACK before lock set LOST and restart the walk

    task automatic early_run_case(input string label, input bit preload_en_in, input logic [8:0] target,
                                  input real step_codes);
        int  updates, frozen_updates;
        real period_ps, error_ps;
        set_line("tt", 2000.0, 0.5, 0.0);
        period_ps = inner_period(450.0);
        freeze_at("tt", period_ps);
        clear_dr4();
        command(1'b0, 1'b0, preload_en_in, target);
        if (step_codes != 0.0) begin
            wait_state(TRACK, 40, updates);
            line.period_ps = period_ps + step_codes * lsb_now();
        end
        wait_state(WALK, 40, updates);
        wait_lock(80, updates);
        wait_state(FROZEN, 40, frozen_updates);
        error_ps = line_error();
        report(run_at_lost == 8 && state_at_lost == TRACK && !lock_at_lost && lost && !fail
               && updates > 0 && frozen_updates > 0 && magnitude(error_ps) <= 0.25 * lsb_now() + 0.01
               && jumps.errors == 0,
               $sformatf("early run %s: LOST after %0d readings one way (expected 8) in state %0d with lock %0b, relock %0d updates after the walk began, frozen code %0d v%0d, line - period %0.1f ps, %s",
                         label, run_at_lost, state_at_lost, lock_at_lost, updates, code_bin, vernier_count,
                         error_ps, dr4_text()));
    endtask

    task automatic early_run_cases();
        early_run_case("tt 450 MHz, preload 48 two bands below the lock", 1'b1, 9'd48, 0.0);
        early_run_case("tt 450 MHz, preload 176 two bands above the lock", 1'b1, 9'd176, 0.0);
        early_run_case("tt 450 MHz, cold, period 16 codes longer as TRACK begins", 1'b0, 9'd0, 16.0);
        early_run_case("tt 450 MHz, cold, period 16 codes shorter as TRACK begins", 1'b0, 9'd0, -16.0);
    endtask

    // a preload at the wrong harmonic is caught in TRACK before lock

    task automatic harmonic_case(input string corner, input real run_mhz, input real preload_mhz);
        int         updates, frozen_updates;
        logic [8:0] target;
        real        error_ps;
        set_line(corner, 1.0e6 / preload_mhz, 0.5, 0.0);
        target = ideal_code(1.0e6 / preload_mhz);
        freeze_at(corner, 1.0e6 / run_mhz);
        clear_dr4();
        command(1'b0, 1'b0, 1'b1, target);
        wait_lock(120, updates);
        wait_state(FROZEN, 40, frozen_updates);
        error_ps = line_error();
        report(updates > 0 && lost && visited[WALK] && frozen_updates > 0 && !fail
               && magnitude(error_ps) <= 0.25 * lsb_now() + 0.01
               && jumps.errors == 0,
               $sformatf("harmonic %s preload %0d (%0.0f MHz code) at %0.0f MHz: lost %0b, cold walk %0b, lock %0d updates, frozen error %0.1f ps, %s",
                         corner, target, preload_mhz, run_mhz, lost, visited[WALK], updates,
                         error_ps, dr4_text()));
    endtask

    task automatic harmonic_cases();
        harmonic_case("tt", 600.0, 300.0);
        harmonic_case("ff", 600.0, 300.0);
        harmonic_case("tt", 300.0, 600.0);
        harmonic_case("ss", 300.0, 600.0);
    endtask

    // the held jump, edge by edge

    task automatic jump_case(input string label, input bit preload_en_in, input logic [8:0] preload_in,
                             input logic [8:0] target, input state_t after);
        logic [8:0] old_code, jumped;
        logic [4:0] line_seen;
        bit         ok;
        old_code = code;
        clear_dr4();
        @(negedge clk);
        start = 1'b1;
        closed = 1'b0;
        closed_live = 1'b0;
        preload_en = preload_en_in;
        preload = preload_in;
        visited = '0;
        run_at_lost = -1;
        average_length = 16;
        tick(1);
        start = 1'b0;
        preload_en = 1'b0;
        preload = '0;
        ok = !line_en && code == old_code && state == HOLD;
        line_seen = {line_en, 4'd0};
        tick(1);
        jumped = code_bin;
        ok &= !line_en && code_bin == target && state == LOAD;
        line_seen[3] = line_en;
        tick(1);
        ok &= line_en && code_bin == target && state == after;
        line_seen[2] = line_en;
        tick(1);
        line_seen[1] = line_en;
        report(ok && jumps.errors == 0 && jumps.jumps <= 1,
               $sformatf("jump %s from code %0d to %0d (expected %0d, then state %0d): line_en after the command edge and the two next %b, code %0d, state %0d, %s",
                         label, {gray2bin(old_code[8:5]), old_code[4:0]}, jumped, target, after,
                         line_seen[4:2], code_bin, state, dr4_text()));
    endtask

    task automatic jump_cases();
        int updates;
        park_at_top("tt");
        set_line("tt", 1.0e6 / 450.0, 0.5, 0.0);
        jump_case("cold, from the top after FAIL", 1'b0, 9'd0, 9'd0, WALK);
        wait_state(FROZEN, 80, updates);
        jump_case("to preload 300 while frozen, fine 16 of band 9", 1'b1, 9'd300, 9'd304, SAR);
        wait_state(TRACK, 12, updates);
        jump_case("cold while tracking", 1'b0, 9'd0, 9'd0, WALK);
        tick(2);
        jump_case("to preload 383 during the walk, fine 16 of band 11", 1'b1, 9'd383, 9'd368, SAR);
        tick(2);
        jump_case("to preload 384 during the search, coarse 12 walks cold", 1'b1, 9'd384, 9'd0, WALK);
        tick(2);
        jump_case("to preload 480 during the walk, coarse 15 walks cold", 1'b1, 9'd480, 9'd0, WALK);
        wait_lock(40, updates);
    endtask

    // the release edge must not act on the reading left from before the jump

    task automatic dr31_case(input logic stale);
        int    updates, frozen_updates;
        real   error_ps;
        string reading;
        reading = stale ? "too long" : "too short";
        freeze_at("ss", 1.0e6 / 300.0);
        set_line("ss", 1.0e6 / 600.0, 0.5, 0.0);
        line.pd_late = stale;
        clear_dr4();
        command(1'b0, 1'b0, 1'b0, 9'd0);
        wait_lock(80, updates);
        wait_state(FROZEN, 40, frozen_updates);
        error_ps = line_error();
        report(updates > 0 && frozen_updates > 0 && !fail && magnitude(error_ps) <= 0.25 * lsb_now() + 0.01
               && jumps.errors == 0,
               $sformatf("dr31 ss 600 MHz, only coarse 0 in the first 'too short' window, '%s' left in the latch: lock %0d updates, frozen code %0d v%0d, line - period %0.1f ps, fail %0b, %s",
                         reading, updates, code_bin, vernier_count, error_ps, fail,
                         dr4_text()));
    endtask

    // one inverted detector reading during the vernier search

    task automatic dr19_case(input string corner, input logic [8:0] base, input real fraction,
                             input int bit_index, input int reading);
        int  updates, frozen_updates;
        real error_ps;
        set_line(corner, 2000.0, 0.5, 0.0);
        line.period_ps = code_length(base, 0) + fraction * lsb_now();
        reset_seq();
        clear_dr4();
        command(1'b0, 1'b0, 1'b0, 9'd0);
        wait_state(VERNIER, 120, updates);

        // readings of the vernier search begin with the sample after this edge
        line.invert_after = 8 * bit_index + reading;
        wait_state(FROZEN, 40, frozen_updates);
        error_ps = line.period_ps - line.length_now_ps;
        report(updates > 0 && frozen_updates > 0 && line.invert_after < 0
               && error_ps >= -0.01 && error_ps <= 0.25 * lsb_now() + 0.01 && jumps.errors == 0,
               $sformatf("dr19 %s code %0d + %0.1f LSB, reading %0d of vernier bit %0d inverted: frozen code %0d v%0d, period - line %0.2f LSB (limits 0, 0.25), %s",
                         corner, base, fraction, reading + 1, 2 - bit_index, code_bin, vernier_count,
                         error_ps / lsb_now(), dr4_text()));
    endtask

    task automatic dr19_cases();
        real fractions[3] = '{0.1, 0.5, 0.9};
        foreach (fractions[i]) begin
            dr19_case("tt", {4'd5, 5'd12}, fractions[i], 0, 0);
            dr19_case("tt", {4'd5, 5'd12}, fractions[i], 1, 4);
            dr19_case("tt", {4'd5, 5'd12}, fractions[i], 2, 7);
        end
        dr19_case("ss", {4'd1, 5'd12}, 0.5, 0, 3);
        dr19_case("ff", {4'd7, 5'd12}, 0.5, 2, 0);
    endtask

    // reset in the middle of a run, at a phase off the clock edges

    task automatic reset_case(input state_t during);
        int         updates;
        logic [8:0] old_code;
        bit         held, kept, loaded, released, idle;
        set_line("tt", 1.0e6 / 450.0, 0.5, 0.0);
        reset_seq();
        command(1'b0, 1'b0, 1'b0, 9'd0);
        wait_state(during, 120, updates);
        tick(1);
        clear_dr4();
        old_code = code;
        @(negedge clk);
        #1.3;
        rst_n = 1'b0;
        #0.1;
        held = !line_en && !pd_en && !lock && state == HOLD;
        tick(1);
        kept = code == old_code && !line_en;
        @(negedge clk);
        rst_n = 1'b1;
        tick(1);
        kept &= code == old_code && !line_en;
        tick(1);
        loaded = code_bin == 9'd0 && vernier == 4'd0 && !line_en;
        tick(1);
        released = line_en && code_bin == 9'd0;
        tick(4);
        idle = state == IDLE && line_en && !pd_en && !lock && !fail && !frozen && code_bin == 9'd0;
        report(updates > 0 && held && kept && loaded && released && idle && jumps.errors == 0,
               $sformatf("reset in state %0d from code %0d: line held at once %0b, code kept in reset and one edge after %0b, code 0 loaded held on the second edge %0b, released on the third %0b, idle after %0b, %s",
                         during, old_code, held, kept, loaded, released, idle, dr4_text()));
    endtask

    task automatic reset_cases();
        reset_case(WALK);
        reset_case(SAR);
        reset_case(AVERAGE);
        reset_case(VERNIER);
    endtask

`ifndef NO_CTRL
    `include "drover_tb_apb.svh"
`endif

    // The whole bench takes about 0.4 ms of simulated time. A wait that never
    // ends stops the run without its failure count, which fails the target.
    initial begin
        #2ms;
        $fatal(1, "logic bench still running after 2 ms of simulated time");
    end

    initial begin
        $display("drover_seq logic bench");
        cold_cases();
        dr2_cases();
        dr3_cases();
        dr6_cases();
        run_cases();
        dr11_cases();
        fail_cases();
        preload_cases();
        edge_preload_cases();
        high_preload_cases();
        early_run_cases();
        harmonic_cases();
        jump_cases();
        dr31_case(1'b1);
        dr31_case(1'b0);
        dr19_cases();
        reset_cases();
`ifndef NO_CTRL
        dr7_cases();
        lock_time_cases();
        activate_during_cases();
        command_write_case("back-to-back CTRL writes, ACTIVATE with PRELOAD_EN then 0", 1'b1);
        command_write_case("writes before ACK, ACTIVATE with AVG128 then PRELOAD", 1'b0);
        closed_clear_case();
        ctrl_reset_case();
        report(ctrl_jumps.errors_total == 0,
               $sformatf("jump check over the whole run of drover_ctrl: %0d errors", ctrl_jumps.errors_total));
`else
        report(1'b0, "dr7: bench built without rtl/drover_ctrl.sv");
`endif
        report(jumps.errors_total == 0,
               $sformatf("jump check over the whole run of drover_seq: %0d errors", jumps.errors_total));
        report(average_errors_total == 0,
               $sformatf("averages over the whole run: %0d not from one band or misrounded", average_errors_total));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
