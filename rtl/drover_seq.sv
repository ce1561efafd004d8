module drover_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       closed,
    input  logic       closed_live,
    input  logic       avg128,
    input  logic       preload_en,
    // a preload's fine bits go unused, because the fine search starts at fine 16
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [8:0] preload,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic       pd_late,
    input  logic       h90,
    input  logic       h270,
    input  logic       t90,
    input  logic       t270,
    output logic [8:0] code,
    output logic [3:0] vernier,
    output logic       pd_en,
    output logic       line_en,
    output logic [8:0] code_bin,
    output logic [2:0] vernier_count,
    output logic [8:0] avg_code,
    output logic [2:0] avg_vernier,
    output logic       lock,
    output logic       fail,
    output logic       frozen,
    output logic       lost,
    output logic [3:0] state
);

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

    function automatic logic [3:0] bin2gray(input logic [3:0] b);
        return b ^ (b >> 1);
    endfunction

    function automatic logic [3:0] gray2bin(input logic [3:0] g);
        logic [3:0] b;
        b[3] = g[3];
        for (int i = 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
        return b;
    endfunction

    // fine code after a skip up from band lower, from sizing/landing.py; a skip down to band
    // lower lands on 31 minus it, so either skip moves the line by about one code
    function automatic logic [4:0] landing(input logic [3:0] lower);
        case (lower)
            4'd0: return 5'd12;
            4'd1: return 5'd14;
            4'd2: return 5'd14;
            4'd3: return 5'd14;
            4'd4: return 5'd14;
            4'd5: return 5'd14;
            4'd6: return 5'd14;
            4'd7: return 5'd14;
            4'd8: return 5'd14;
            4'd9: return 5'd14;
            4'd10: return 5'd14;
            4'd11: return 5'd14;
            4'd12: return 5'd14;
            4'd13: return 5'd14;
            4'd14: return 5'd14;
            default: return 5'd0;
        endcase
    endfunction

    function automatic logic [3:0] thermometer(input logic [1:0] n);
        return 4'((5'd1 << n) - 5'd1);
    endfunction

    // line code, kept out of the reset
    logic [3:0]  gray_q, gray_d;
    logic [4:0]  fine_q, fine_d;
    logic [3:0]  vernier_q, vernier_d;

    // control
    logic        running_q;
    state_t      state_q, state_d;
    state_t      after_q, after_d;
    logic [8:0]  target_q, target_d;
    logic        line_en_q, line_en_d;
    logic        pd_en_q, pd_en_d;
    logic        lock_q, lock_d;
    logic        fail_q, fail_d;
    logic        frozen_q, frozen_d;
    logic        lost_q, lost_d;
    logic        closed_q, closed_d;
    logic        avg128_q, avg128_d;
    logic        preload_mode_q, preload_mode_d;
    logic        seen_short_q, seen_short_d;
    logic [4:0]  trial_q, trial_d;
    logic [2:0]  position_q, position_d;
    logic [4:0]  base_fine_q, base_fine_d;
    logic [2:0]  votes_q, votes_d;
    logic [3:0]  shorts_q, shorts_d;
    logic        direction_valid_q, direction_valid_d;
    logic        direction_up_q, direction_up_d;
    logic [3:0]  run_q, run_d;
    logic [2:0]  reversals_q, reversals_d;
    logic [15:0] sum_q, sum_d;
    logic [6:0]  count_q, count_d;
    logic [8:0]  mean_q, mean_d;
    logic [8:0]  avg_code_q, avg_code_d;
    logic [1:0]  avg_vernier_q, avg_vernier_d;

    logic [3:0]  coarse;
    logic        short;
    logic        harmonic_ok;

    assign coarse = gray2bin(gray_q);
    assign short = !pd_late;
    assign harmonic_ok = !h90 && h270 && t90 && !t270;

    // tracking step, skipping to the code of about equal delay in the next band
    logic [3:0] step_coarse;
    logic [4:0] step_fine;
    logic       step_skip, step_end;

    always_comb begin
        step_coarse = coarse;
        step_fine = fine_q;
        step_skip = 1'b0;
        step_end = 1'b0;
        if (short) begin
            if (fine_q != 5'd31) step_fine = fine_q + 5'd1;
            else if (coarse == 4'd15) step_end = 1'b1;
            else begin
                step_coarse = coarse + 4'd1;
                step_fine = landing(coarse);
                step_skip = 1'b1;
            end
        end else begin
            if (fine_q != 5'd0) step_fine = fine_q - 5'd1;
            else if (coarse == 4'd0) step_end = 1'b1;
            else begin
                step_coarse = coarse - 4'd1;
                step_fine = 5'd31 - landing(coarse - 4'd1);
                step_skip = 1'b1;
            end
        end
    end

    // direction bookkeeping
    logic       same_direction, reversal;
    logic [3:0] run_next;
    logic [2:0] reversals_next;

    assign same_direction = direction_valid_q && (direction_up_q == short);
    assign reversal = direction_valid_q && !same_direction;
    assign run_next = step_skip ? 4'd0
                    : !same_direction ? 4'd1
                    : (run_q == 4'd8) ? 4'd8 : run_q + 4'd1;
    assign reversals_next = reversals_q + {2'b00, reversal};

    // average
    logic        tracking, average_done, keep_closed, searching, stepping;
    logic [15:0] sum_total;
    logic [8:0]  average_code;
    logic [4:0]  average_base;

    assign tracking = (state_q == TRACK) || (state_q == AVERAGE);
    assign average_done = (state_q == AVERAGE) && (count_q == (avg128_q ? 7'd127 : 7'd15));
    // with CLOSED held the loop only tracks, and each average is kept for readback alone, because
    // a search holds the code for 24 updates and a drifting period then trips LOST
    assign keep_closed = closed_q && closed_live;
    assign searching = average_done && !keep_closed;
    assign stepping = tracking && !searching;
    assign sum_total = sum_q + {7'd0, code_bin};
    assign average_code = avg128_q ? sum_total[15:7] + {8'd0, sum_total[6]}
                                   : sum_total[12:4] + {8'd0, sum_total[3]};
    assign average_base = (average_code[4:0] == 5'd0) ? 5'd0 : average_code[4:0] - 5'd1;

    // search ends
    logic [4:0] search_fine;
    logic       search_end;

    assign search_fine = short ? fine_q : fine_q & ~trial_q;
    assign search_end = {coarse, search_fine} == 9'd0 || {coarse, search_fine} == 9'd511;

    // vernier vote, 8 readings a trial
    logic       vote_done, vote_short;
    logic [3:0] shorts_total;
    logic [2:0] position_kept, position_next;

    assign vote_done = votes_q == 3'd7;
    assign shorts_total = shorts_q + {3'd0, short};
    assign vote_short = shorts_total >= 4'd5;
    assign position_kept = vote_short ? position_q : position_q & ~trial_q[2:0];
    assign position_next = position_kept | (trial_q[2:0] >> 1);

    // A wrong harmonic before lock restarts a preload with a cold walk, but
    // ends a cold walk in FAIL, because a new walk would find the same code.
    // Eight steps in one direction restart the walk before lock as after it.
    logic checked, lost_event, harmonic_fail;

    assign checked = tracking || (state_q == VERNIER);
    assign lost_event = checked && (((lock_q || preload_mode_q) && !harmonic_ok)
                                    || (stepping && run_next == 4'd8));
    assign harmonic_fail = (state_q == TRACK) && !lock_q && !preload_mode_q && !harmonic_ok;

    // No lock of the operating range lies at coarse 12 or above, and a line of five periods reads
    // as a true lock to every sampler, so such a preload walks cold. Any other preload lands on
    // fine 16 of its band for a fine search, because a binary code within 2 of the lock can lie
    // across a band edge, many codes away in delay, and the preload's band always holds the lock.
    logic preload_ok;

    assign preload_ok = preload_en && (preload[8:5] < 4'd12);

    always_comb begin
        gray_d = gray_q;
        fine_d = fine_q;
        vernier_d = vernier_q;
        state_d = state_q;
        after_d = after_q;
        target_d = target_q;
        line_en_d = line_en_q;
        pd_en_d = pd_en_q;
        lock_d = lock_q;
        fail_d = fail_q;
        frozen_d = frozen_q;
        lost_d = lost_q;
        closed_d = closed_q;
        avg128_d = avg128_q;
        preload_mode_d = preload_mode_q;
        seen_short_d = seen_short_q;
        trial_d = trial_q;
        position_d = position_q;
        base_fine_d = base_fine_q;
        votes_d = votes_q;
        shorts_d = shorts_q;
        direction_valid_d = direction_valid_q;
        direction_up_d = direction_up_q;
        run_d = run_q;
        reversals_d = reversals_q;
        sum_d = sum_q;
        count_d = count_q;
        mean_d = mean_q;
        avg_code_d = avg_code_q;
        avg_vernier_d = avg_vernier_q;

        if (start || lost_event) begin
            // hold the line, then jump
            if (start) begin
                closed_d = closed;
                avg128_d = avg128;
                preload_mode_d = preload_ok;
                target_d = preload_ok ? {preload[8:5], 5'b10000} : 9'd0;
                trial_d = 5'b10000;
                if (preload_ok) after_d = SAR;
                else after_d = WALK;
                fail_d = 1'b0;
                lost_d = 1'b0;
            end else begin
                preload_mode_d = 1'b0;
                target_d = 9'd0;
                after_d = WALK;
                lost_d = 1'b1;
            end
            lock_d = 1'b0;
            frozen_d = 1'b0;
            line_en_d = 1'b0;
            pd_en_d = 1'b1;
            seen_short_d = 1'b0;
            direction_valid_d = 1'b0;
            run_d = '0;
            reversals_d = '0;
            state_d = HOLD;
        end else begin
            case (state_q)
                // Clock edges in reset also pass through HOLD, but must leave
                // the code alone while the line may still be running.
                HOLD: begin
                    if (running_q) begin
                        gray_d = bin2gray(target_q[8:5]);
                        fine_d = target_q[4:0];
                        vernier_d = '0;
                        state_d = LOAD;
                    end
                end

                // The samplers still hold a reading from before the jump, so
                // the release edge leaves the code and the readings alone.
                LOAD: begin
                    line_en_d = 1'b1;
                    state_d = after_q;
                end

                // 'too long' also shows below the 360 degree low time, so it
                // ends the walk only after a 'too short'
                WALK: begin
                    if (!short && seen_short_q) begin
                        gray_d = bin2gray(coarse - 4'd1);
                        fine_d = 5'b10000;
                        trial_d = 5'b10000;
                        state_d = BACK;
                    end else if (coarse == 4'd15) begin
                        if (short) begin
                            fine_d = 5'b10000;
                            trial_d = 5'b10000;
                            state_d = SAR;
                        end else begin
                            fail_d = 1'b1;
                            pd_en_d = 1'b0;
                            state_d = FAILED;
                        end
                    end else begin
                        seen_short_d = seen_short_q || short;
                        gray_d = bin2gray(coarse + 4'd1);
                    end
                end

                BACK, SAR: begin
                    if (!trial_q[0]) begin
                        fine_d = search_fine | (trial_q >> 1);
                        trial_d = trial_q >> 1;
                        state_d = SAR;
                    end else if (search_end) begin
                        fine_d = search_fine;
                        fail_d = 1'b1;
                        pd_en_d = 1'b0;
                        state_d = FAILED;
                    end else begin
                        fine_d = search_fine;
                        state_d = TRACK;
                    end
                end

                TRACK, AVERAGE: begin
                    if (harmonic_fail || (stepping && step_end)) begin
                        fail_d = 1'b1;
                        lock_d = 1'b0;
                        pd_en_d = 1'b0;
                        state_d = FAILED;
                    end else if (searching) begin
                        mean_d = average_code;
                        base_fine_d = average_base;
                        fine_d = average_base + 5'd1;
                        vernier_d = '0;
                        position_d = 3'b100;
                        trial_d = 5'b00100;
                        votes_d = '0;
                        shorts_d = '0;
                        state_d = VERNIER;
                    end else begin
                        gray_d = bin2gray(step_coarse);
                        fine_d = step_fine;
                        direction_valid_d = 1'b1;
                        direction_up_d = short;
                        run_d = run_next;
                        if (state_q == TRACK) begin
                            reversals_d = reversals_next;
                            if (reversals_next == 3'd4) begin
                                lock_d = 1'b1;
                                sum_d = '0;
                                count_d = '0;
                                state_d = AVERAGE;
                            end
                        end else if (step_skip) begin
                            sum_d = '0;
                            count_d = '0;
                        end else if (average_done) begin
                            avg_code_d = average_code;
                            avg_vernier_d = '0;
                            sum_d = '0;
                            count_d = '0;
                        end else begin
                            sum_d = sum_total;
                            count_d = count_q + 7'd1;
                        end
                    end
                end

                // quarter positions 0 to 7 over base and base + 1, the top
                // bit on the code and the low two on the vernier
                VERNIER: begin
                    votes_d = votes_q + 3'd1;
                    shorts_d = shorts_total;
                    if (vote_done) begin
                        shorts_d = '0;
                        if (trial_q[0]) begin
                            fine_d = base_fine_q + {4'd0, position_kept[2]};
                            vernier_d = thermometer(position_kept[1:0]);
                            avg_code_d = {coarse, base_fine_q + {4'd0, position_kept[2]}};
                            avg_vernier_d = position_kept[1:0];
                            frozen_d = 1'b1;
                            pd_en_d = 1'b0;
                            state_d = FROZEN;
                        end else begin
                            position_d = position_next;
                            fine_d = base_fine_q + {4'd0, position_next[2]};
                            vernier_d = thermometer(position_next[1:0]);
                            trial_d = trial_q >> 1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    // A reset must not move the code while the line still runs, so the code
    // has no reset and changes only in the update after the hold has begun.
    always_ff @(posedge clk) begin
        gray_q <= gray_d;
        fine_q <= fine_d;
        vernier_q <= vernier_d;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running_q <= 1'b0;
            state_q <= HOLD;
            after_q <= IDLE;
            target_q <= '0;
            line_en_q <= 1'b0;
            pd_en_q <= 1'b0;
            lock_q <= 1'b0;
            fail_q <= 1'b0;
            frozen_q <= 1'b0;
            lost_q <= 1'b0;
            closed_q <= 1'b0;
            avg128_q <= 1'b0;
            preload_mode_q <= 1'b0;
            seen_short_q <= 1'b0;
            trial_q <= '0;
            position_q <= '0;
            base_fine_q <= '0;
            votes_q <= '0;
            shorts_q <= '0;
            direction_valid_q <= 1'b0;
            direction_up_q <= 1'b0;
            run_q <= '0;
            reversals_q <= '0;
            sum_q <= '0;
            count_q <= '0;
            mean_q <= '0;
            avg_code_q <= '0;
            avg_vernier_q <= '0;
        end else begin
            running_q <= 1'b1;
            state_q <= state_d;
            after_q <= after_d;
            target_q <= target_d;
            line_en_q <= line_en_d;
            pd_en_q <= pd_en_d;
            lock_q <= lock_d;
            fail_q <= fail_d;
            frozen_q <= frozen_d;
            lost_q <= lost_d;
            closed_q <= closed_d;
            avg128_q <= avg128_d;
            preload_mode_q <= preload_mode_d;
            seen_short_q <= seen_short_d;
            trial_q <= trial_d;
            position_q <= position_d;
            base_fine_q <= base_fine_d;
            votes_q <= votes_d;
            shorts_q <= shorts_d;
            direction_valid_q <= direction_valid_d;
            direction_up_q <= direction_up_d;
            run_q <= run_d;
            reversals_q <= reversals_d;
            sum_q <= sum_d;
            count_q <= count_d;
            mean_q <= mean_d;
            avg_code_q <= avg_code_d;
            avg_vernier_q <= avg_vernier_d;
        end
    end

    assign code = {gray_q, fine_q};
    assign vernier = vernier_q;
    assign pd_en = pd_en_q;
    assign line_en = line_en_q;
    assign code_bin = {coarse, fine_q};
    assign vernier_count = {2'b00, vernier_q[0]} + {2'b00, vernier_q[1]} + {2'b00, vernier_q[2]};
    assign avg_code = avg_code_q;
    assign avg_vernier = {1'b0, avg_vernier_q};
    assign lock = lock_q;
    assign fail = fail_q;
    assign frozen = frozen_q;
    assign lost = lost_q;
    assign state = state_q;

endmodule
