module drover_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       closed,
    input  logic       avg128,
    input  logic       preload_en,
    input  logic [8:0] preload,
    input  logic       pd_late,
    input  logic       h90,
    input  logic       h270,
    output logic [8:0] code,
    output logic [3:0] vernier,
    output logic       pd_en,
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
        RAMP    = 4'd1,
        WALK    = 4'd2,
        BACK    = 4'd3,
        SAR     = 4'd4,
        TRACK   = 4'd5,
        AVERAGE = 4'd6,
        VERNIER = 4'd7,
        FROZEN  = 4'd8,
        FAILED  = 4'd9
    } state_t;

    state_t      state_q;
    logic [3:0]  gray_q;
    logic [4:0]  fine_q;
    logic [3:0]  vernier_q;
    logic        pd_en_q;
    logic        lock_q, fail_q, frozen_q, lost_q;
    logic        closed_q, avg128_q, preload_mode_q;
    logic [3:0]  target_q;
    logic        seen_short_q;
    logic [4:0]  trial_q;
    logic [2:0]  position_q;
    logic [4:0]  base_fine_q;
    logic        direction_valid_q, direction_up_q;
    logic [3:0]  run_q;
    logic [2:0]  reversals_q;
    logic [15:0] sum_q;
    logic [6:0]  count_q;
    logic [8:0]  avg_code_q;
    logic [1:0]  avg_vernier_q;

    function automatic logic [3:0] bin2gray(input logic [3:0] b);
        return b ^ (b >> 1);
    endfunction

    function automatic logic [3:0] gray2bin(input logic [3:0] g);
        logic [3:0] b;
        b[3] = g[3];
        for (int i = 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
        return b;
    endfunction

    function automatic logic [3:0] thermometer(input logic [1:0] n);
        return 4'((5'd1 << n) - 5'd1);
    endfunction

    logic [3:0]  coarse;
    logic        short;
    logic        harmonic_ok;

    assign coarse = gray2bin(gray_q);
    assign short = !pd_late;
    assign harmonic_ok = !h90 && h270;

    // tracking step with band skip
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
                step_fine = 5'd4;
                step_skip = 1'b1;
            end
        end else begin
            if (fine_q != 5'd0) step_fine = fine_q - 5'd1;
            else if (coarse == 4'd0) step_end = 1'b1;
            else begin
                step_coarse = coarse - 4'd1;
                step_fine = 5'd27;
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
    logic        tracking, average_done, stepping;
    logic [15:0] sum_total;
    logic [8:0]  average_code;
    logic [4:0]  average_base;

    assign tracking = (state_q == TRACK) || (state_q == AVERAGE);
    assign average_done = (state_q == AVERAGE) && (count_q == (avg128_q ? 7'd127 : 7'd15));
    assign stepping = tracking && !average_done;
    assign sum_total = sum_q + {7'd0, code_bin};
    assign average_code = avg128_q ? sum_total[15:7] + {8'd0, sum_total[6]}
                                   : sum_total[12:4] + {8'd0, sum_total[3]};
    assign average_base = (average_code[4:0] == 5'd0) ? 5'd0 : average_code[4:0] - 5'd1;

    // A wrong harmonic before lock restarts the walk after a preload, but ends
    // in FAIL after a cold walk, which would only find the same code again.
    logic lost_event, harmonic_fail;

    assign lost_event = tracking && (lock_q || preload_mode_q)
                      && (!harmonic_ok || (lock_q && stepping && run_next == 4'd8));
    assign harmonic_fail = (state_q == TRACK) && !lock_q && !preload_mode_q && !harmonic_ok;

    // ramp toward zero or the preload
    logic       restart;
    logic       restart_preload;
    logic [3:0] ramp_target;
    logic [3:0] ramp_coarse;
    logic       ramp_done;

    assign restart = start || lost_event;
    assign restart_preload = start && preload_en;
    assign ramp_target = restart_preload ? preload[8:5]
                       : (!restart && state_q == RAMP) ? target_q : 4'd0;
    assign ramp_coarse = (coarse > ramp_target) ? coarse - 4'd1
                       : (coarse < ramp_target) ? coarse + 4'd1 : coarse;
    assign ramp_done = ramp_coarse == ramp_target;

    // vernier trial
    logic [2:0] position_kept, position_next;

    assign position_kept = short ? position_q : position_q & ~trial_q[2:0];
    assign position_next = position_kept | (trial_q[2:0] >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state_q <= IDLE;
            gray_q <= '0;
            fine_q <= '0;
            vernier_q <= '0;
            pd_en_q <= 1'b0;
            lock_q <= 1'b0;
            fail_q <= 1'b0;
            frozen_q <= 1'b0;
            lost_q <= 1'b0;
            closed_q <= 1'b0;
            avg128_q <= 1'b0;
            preload_mode_q <= 1'b0;
            target_q <= '0;
            seen_short_q <= 1'b0;
            trial_q <= '0;
            position_q <= '0;
            base_fine_q <= '0;
            direction_valid_q <= 1'b0;
            direction_up_q <= 1'b0;
            run_q <= '0;
            reversals_q <= '0;
            sum_q <= '0;
            count_q <= '0;
            avg_code_q <= '0;
            avg_vernier_q <= '0;
        end else if (restart) begin
            // the first ramp step is taken on the command edge itself
            if (start) begin
                closed_q <= closed;
                avg128_q <= avg128;
                preload_mode_q <= preload_en;
                fail_q <= 1'b0;
                lost_q <= 1'b0;
            end else begin
                preload_mode_q <= 1'b0;
                lost_q <= 1'b1;
            end
            lock_q <= 1'b0;
            frozen_q <= 1'b0;
            target_q <= ramp_target;
            gray_q <= bin2gray(ramp_coarse);
            fine_q <= restart_preload ? preload[4:0] : 5'd0;
            vernier_q <= '0;
            seen_short_q <= 1'b0;
            direction_valid_q <= 1'b0;
            run_q <= '0;
            reversals_q <= '0;
            pd_en_q <= ramp_done;
            if (!ramp_done) state_q <= RAMP;
            else if (restart_preload) state_q <= TRACK;
            else state_q <= WALK;
        end else begin
            case (state_q)
                RAMP: begin
                    gray_q <= bin2gray(ramp_coarse);
                    if (ramp_done) begin
                        pd_en_q <= 1'b1;
                        if (preload_mode_q) state_q <= TRACK;
                        else state_q <= WALK;
                    end
                end

                // A 'too long' counts only after a 'too short', because the
                // detector also reads 'too long' below the 360 degree low time.
                WALK: begin
                    if (!short && seen_short_q) begin
                        gray_q <= bin2gray(coarse - 4'd1);
                        fine_q <= 5'b10000;
                        trial_q <= 5'b10000;
                        state_q <= BACK;
                    end else if (coarse == 4'd15) begin
                        // With no band above to end the walk, a 'too short' at
                        // coarse 15 is searched in band 15 itself.
                        if (short) begin
                            fine_q <= 5'b10000;
                            trial_q <= 5'b10000;
                            state_q <= SAR;
                        end else begin
                            fail_q <= 1'b1;
                            pd_en_q <= 1'b0;
                            state_q <= FAILED;
                        end
                    end else begin
                        seen_short_q <= seen_short_q || short;
                        gray_q <= bin2gray(coarse + 4'd1);
                    end
                end

                BACK, SAR: begin
                    if (trial_q[0]) begin
                        fine_q <= short ? fine_q : fine_q & ~trial_q;
                        state_q <= TRACK;
                    end else begin
                        fine_q <= (short ? fine_q : fine_q & ~trial_q) | (trial_q >> 1);
                        trial_q <= trial_q >> 1;
                        state_q <= SAR;
                    end
                end

                TRACK, AVERAGE: begin
                    if (harmonic_fail || (stepping && step_end)) begin
                        fail_q <= 1'b1;
                        lock_q <= 1'b0;
                        pd_en_q <= 1'b0;
                        state_q <= FAILED;
                    end else if (average_done) begin
                        avg_code_q <= average_code;
                        base_fine_q <= average_base;
                        fine_q <= average_base + 5'd1;
                        vernier_q <= '0;
                        position_q <= 3'b100;
                        trial_q <= 5'b00100;
                        state_q <= VERNIER;
                    end else begin
                        gray_q <= bin2gray(step_coarse);
                        fine_q <= step_fine;
                        direction_valid_q <= 1'b1;
                        direction_up_q <= short;
                        run_q <= run_next;
                        if (state_q == TRACK) begin
                            reversals_q <= reversals_next;
                            if (reversals_next == 3'd4) begin
                                lock_q <= 1'b1;
                                sum_q <= '0;
                                count_q <= '0;
                                state_q <= AVERAGE;
                            end
                        end else if (step_skip) begin
                            sum_q <= '0;
                            count_q <= '0;
                        end else begin
                            sum_q <= sum_total;
                            count_q <= count_q + 7'd1;
                        end
                    end
                end

                // quarter positions p = 0..7 over base and base + 1, p[2] on
                // the code and p[1:0] on the vernier
                VERNIER: begin
                    if (trial_q[0]) begin
                        fine_q <= base_fine_q + {4'd0, position_kept[2]};
                        vernier_q <= thermometer(position_kept[1:0]);
                        avg_vernier_q <= position_kept[1:0];
                        direction_valid_q <= 1'b0;
                        run_q <= '0;
                        if (closed_q) begin
                            sum_q <= '0;
                            count_q <= '0;
                            state_q <= AVERAGE;
                        end else begin
                            frozen_q <= 1'b1;
                            pd_en_q <= 1'b0;
                            state_q <= FROZEN;
                        end
                    end else begin
                        position_q <= position_next;
                        fine_q <= base_fine_q + {4'd0, position_next[2]};
                        vernier_q <= thermometer(position_next[1:0]);
                        trial_q <= trial_q >> 1;
                    end
                end

                default: ;
            endcase
        end
    end

    assign code = {gray_q, fine_q};
    assign vernier = vernier_q;
    assign pd_en = pd_en_q;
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
