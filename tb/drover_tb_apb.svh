    // register path: drover_ctrl around its own sequencer and line
    localparam logic [4:0] CTRL_ADDRESS = 5'h00;
    localparam logic [4:0] PRELOAD_ADDRESS = 5'h04;
    localparam logic [4:0] CODE_ADDRESS = 5'h08;
    localparam logic [4:0] AVERAGE_ADDRESS = 5'h0C;
    localparam logic [4:0] STATUS_ADDRESS = 5'h10;

    localparam logic [31:0] ACTIVATE = 32'h1;
    localparam logic [31:0] PRELOAD_EN = 32'h8;

    logic        pclk = 1'b0;
    logic        presetn = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [4:2]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic [8:0]  ctrl_code;
    logic [3:0]  ctrl_vernier;
    logic        ctrl_pd_en, ctrl_line_en, ctrl_pd_late, ctrl_h90, ctrl_h270, ctrl_t90, ctrl_t270, ctrl_lock, ctrl_fail;

    // 7.4 ns against 10 ns, so that random waits reach every phase of clk_loop
    always #3.7 pclk = ~pclk;

    drover_ctrl ctrl (
        .clk_loop(clk), .pd_late(ctrl_pd_late), .h90(ctrl_h90), .h270(ctrl_h270),
        .t90(ctrl_t90), .t270(ctrl_t270),
        .code(ctrl_code), .vernier(ctrl_vernier), .pd_en(ctrl_pd_en), .line_en(ctrl_line_en),
        .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
        .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready),
        .lock(ctrl_lock), .fail(ctrl_fail)
    );

    line_model ctrl_line (
        .clk(clk), .code(ctrl_code), .vernier(ctrl_vernier), .pd_en(ctrl_pd_en), .line_en(ctrl_line_en),
        .pd_late(ctrl_pd_late), .h90(ctrl_h90), .h270(ctrl_h270), .t90(ctrl_t90), .t270(ctrl_t270)
    );

    jump_check ctrl_jumps (.clk(clk), .code(ctrl_code), .line_en(ctrl_line_en));

    // time of the edge that completed the last write, and whether ACK read 1 then
    realtime apb_write_time = 0;
    logic    apb_write_idle = 1'b1;

    task automatic apb_write(input logic [4:0] address, input logic [31:0] data);
        @(posedge pclk);
        #0.5;
        psel = 1'b1;
        pwrite = 1'b1;
        paddr = address[4:2];
        pwdata = data;
        @(posedge pclk);
        #0.5;
        penable = 1'b1;
        for (int k = 0; k < 16; k++) begin
            @(negedge pclk);
            if (pready) break;
        end
        apb_write_idle = ctrl.command_idle;
        @(posedge pclk);
        apb_write_time = $realtime;
        #0.5;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [4:0] address, output logic [31:0] data);
        @(posedge pclk);
        #0.5;
        psel = 1'b1;
        pwrite = 1'b0;
        paddr = address[4:2];
        @(posedge pclk);
        #0.5;
        penable = 1'b1;
        data = 'x;
        for (int k = 0; k < 16; k++) begin
            @(negedge pclk);
            if (pready) begin
                data = prdata;
                break;
            end
        end
        @(posedge pclk);
        #0.5;
        psel = 1'b0;
        penable = 1'b0;
    endtask

    task automatic pclk_wait(input int cycles);
        repeat (cycles) @(posedge pclk);
    endtask

    // loop-domain record of the sequencer inside drover_ctrl
    int      loop_updates = 0;
    int      ctrl_starts = 0;
    int      ctrl_start_update = 0;
    int      ctrl_lock_update = -1;
    bit      ctrl_walk = 1'b0;
    realtime ctrl_start_time = 0;
    realtime ctrl_frozen_time = 0;
    logic    ctrl_frozen_seen = 1'b0;

    always @(posedge clk) begin
        logic started;
        started = ctrl.start;
        #1;
        loop_updates++;
        if (started) begin
            ctrl_starts++;
            ctrl_start_update = loop_updates;
            ctrl_lock_update = -1;
            ctrl_start_time = $realtime;
        end
        if (ctrl.state == WALK) ctrl_walk = 1'b1;
        if (ctrl_lock && ctrl_lock_update < 0) ctrl_lock_update = loop_updates;
        if (ctrl.frozen && !ctrl_frozen_seen) ctrl_frozen_time = $realtime;
        ctrl_frozen_seen = ctrl.frozen;
    end

    // STATUS polls until FROZEN, after the acknowledgement
    task automatic wait_frozen(output bit frozen_ok, output logic [31:0] status,
                               output realtime frozen_read_time, input bit disturb);
        bit acknowledged = 1'b0;
        frozen_ok = 1'b0;
        frozen_read_time = 0;
        for (int k = 0; k < 400; k++) begin
            apb_read(STATUS_ADDRESS, status);
            if (status[4]) begin
                if (!acknowledged && disturb) begin
                    // rewrites that carry no ACTIVATE must leave the loop alone
                    pclk_wait(int'(random_below(7)));
                    apb_write(PRELOAD_ADDRESS, random_below(512));
                    apb_write(CTRL_ADDRESS, 32'h2);
                    apb_write(CTRL_ADDRESS, PRELOAD_EN);
                end
                acknowledged = 1'b1;
                if (status[2]) begin
                    frozen_ok = 1'b1;
                    frozen_read_time = $realtime;
                    break;
                end
            end
        end
    endtask

    task automatic dr7_cases();
        logic [31:0] status, average, live;
        bit          frozen_ok;
        realtime     write_time, frozen_read_time;
        real         period_ps;
        logic [8:0]  lock_code, target;
        int          relocks, walks, stale, slow, lost_seen, misses, starts_before, worst;
        int          worst_from_write, updates_at_write, worst_handshake;

        set_line("tt", 2000.0, 0.5, 0.0);
        period_ps = inner_period(450.0);
        lock_code = ideal_code(period_ps);
        set_ctrl_line("tt", period_ps, 0.5);

        pclk_wait(3);
        presetn = 1'b1;
        pclk_wait(8);

        // cold lock through the registers
        ctrl_walk = 1'b0;
        apb_write(CTRL_ADDRESS, ACTIVATE);
        wait_frozen(frozen_ok, status, frozen_read_time, 1'b0);
        apb_read(AVERAGE_ADDRESS, average);
        apb_read(CODE_ADDRESS, live);
        report(frozen_ok && status[0] && !status[1] && !status[3] && ctrl_walk
               && magnitude(ctrl_line.length_now_ps - period_ps) <= 0.25 * lsb_now() + 0.01,
               $sformatf("dr7 cold activation by APB: status %03h, average %0d v%0d, live code %0d v%0d, frozen error %0.1f ps",
                         status[11:0], average[8:0], average[11:9], live[8:0], live[11:9],
                         ctrl_line.length_now_ps - period_ps));

        // relocks from a preload written at random phases
        relocks = 0;
        walks = 0;
        stale = 0;
        slow = 0;
        lost_seen = 0;
        misses = 0;
        worst = 0;
        worst_from_write = 0;
        worst_handshake = 0;
        for (int i = 0; i < 32; i++) begin
            target = 9'(int'(lock_code) + int'(random_below(5)) - 2);
            pclk_wait(int'(random_below(11)));
            apb_write(PRELOAD_ADDRESS, {23'd0, target});
            pclk_wait(int'(random_below(11)));
            if (random_below(2) == 0) begin
                apb_write(CTRL_ADDRESS, PRELOAD_EN);
                pclk_wait(int'(random_below(11)));
            end
            starts_before = ctrl_starts;
            ctrl_walk = 1'b0;
            apb_write(CTRL_ADDRESS, PRELOAD_EN | ACTIVATE);
            write_time = $realtime;
            updates_at_write = loop_updates;
            wait_frozen(frozen_ok, status, frozen_read_time, i % 3 == 1);
            apb_read(AVERAGE_ADDRESS, average);
            relocks++;
            if (ctrl_walk) walks++;
            if (!frozen_ok || ctrl_starts != starts_before + 1 || !status[0]
                || magnitude(real'(int'(average[8:0]) - int'(lock_code))) > 2.0)
                misses++;
            if (status[3]) lost_seen++;
            if (!(ctrl_start_time > write_time && ctrl_frozen_time > ctrl_start_time
                  && frozen_read_time > ctrl_frozen_time))
                stale++;
            if (ctrl_lock_update - ctrl_start_update > 12) slow++;
            if (ctrl_lock_update - ctrl_start_update > worst) worst = ctrl_lock_update - ctrl_start_update;
            if (ctrl_start_update - updates_at_write > worst_handshake)
                worst_handshake = ctrl_start_update - updates_at_write;
            if (ctrl_lock_update - updates_at_write > worst_from_write)
                worst_from_write = ctrl_lock_update - updates_at_write;
        end
        report(relocks == 32 && walks == 0 && stale == 0 && slow == 0 && lost_seen == 0 && misses == 0
               && worst_from_write <= 20,
               $sformatf("dr7 %0d relocks by APB at random phases: %0d cold walks, %0d stale FROZEN reads, %0d missed or wrong, %0d lost, worst lock %0d updates after the start pulse (limit 12), start pulse at most %0d updates after the write, lock at most %0d updates (%0d reference cycles) after the ACTIVATE write (limit 160)",
                         relocks, walks, stale, misses, lost_seen, worst, worst_handshake, worst_from_write,
                         8 * worst_from_write));
    endtask

    task automatic set_ctrl_line(input string corner, input real period_ps, input real duty);
        ctrl_line.table_now = corner_table(corner);
        ctrl_line.period_ps = period_ps;
        for (int k = 0; k < 4; k++) ctrl_line.tap_duty[k] = duty + widening * real'(k + 1);
        ctrl_line.detector_offset_ps = 0.0;
        ctrl_line.invert_after = -1;
    endtask

    realtime ctrl_lock_time = 0;
    always @(posedge ctrl_lock) ctrl_lock_time = $realtime;

    // the loop clock of 10 ns stands for eight reference cycles
    function automatic real reference_cycles(input realtime from_time, input realtime to_time);
        return 8.0 * (to_time - from_time) / 10.0;
    endfunction

    function automatic real ctrl_error();
        return ctrl_line.length_now_ps - ctrl_line.period_ps;
    endfunction

    function automatic real ctrl_lsb();
        return lsb_ps(ctrl_line.table_now);
    endfunction

    task automatic ctrl_reset();
        @(posedge pclk);
        #1.1;
        presetn = 1'b0;
        pclk_wait(4);
        #0.9;
        presetn = 1'b1;
        repeat (6) @(posedge clk);
        #2;
    endtask

    // lock pin after the last write, in reference cycles; -1 when none
    task automatic ctrl_wait_lock(input int limit, output real cycles);
        int starts_before = ctrl_starts;
        cycles = -1.0;
        for (int k = 0; k < 4 && ctrl_starts == starts_before; k++) begin
            @(posedge clk);
            #1;
        end
        ctrl_walk = 1'b0;
        for (int k = 0; k < limit; k++) begin
            @(posedge clk);
            #1;
            if (ctrl_lock) begin
                cycles = reference_cycles(apb_write_time, ctrl_lock_time);
                break;
            end
            if (ctrl_fail) break;
        end
    endtask

    task automatic ctrl_wait_frozen(input int limit, output bit frozen_ok);
        frozen_ok = 1'b0;
        for (int k = 0; k < limit; k++) begin
            @(posedge clk);
            #1;
            if (ctrl.frozen) begin
                frozen_ok = 1'b1;
                break;
            end
        end
    endtask

    task automatic ctrl_wait_state(input state_t target, input int limit, output bit seen);
        seen = 1'b0;
        for (int k = 0; k < limit; k++) begin
            @(posedge clk);
            #1;
            if (ctrl.state == target) begin
                seen = 1'b1;
                break;
            end
        end
    endtask

    // cold lock and relock times from the ACTIVATE write

    task automatic lock_time_cases();
        string      corners[3] = '{"tt", "ss", "ff"};
        int         rates[3] = '{300, 450, 600};
        real        cycles, worst_cold, worst_relock;
        bit         frozen_ok, failed;
        logic [8:0] start_code, target;
        logic [31:0] status;
        worst_cold = 0.0;
        worst_relock = 0.0;
        foreach (corners[i])
            foreach (rates[j])
                for (int from_top = 0; from_top < 2; from_top++) begin
                    if (from_top == 1) begin
                        set_ctrl_line(corners[i], 20000.0, 0.5);
                        apb_write(CTRL_ADDRESS, ACTIVATE);
                        ctrl_wait_lock(64, cycles);
                    end else
                        ctrl_reset();
                    start_code = ctrl.code_bin;
                    set_ctrl_line(corners[i], 1.0e6 / real'(rates[j]), 0.5);
                    ctrl_jumps.clear();
                    apb_write(CTRL_ADDRESS, ACTIVATE);
                    ctrl_wait_lock(48, cycles);
                    ctrl_wait_frozen(48, frozen_ok);
                    if (cycles > worst_cold) worst_cold = cycles;
                    report(cycles > 0.0 && cycles <= 255.0 && frozen_ok && !ctrl_fail
                           && magnitude(ctrl_error()) <= 0.25 * ctrl_lsb() + 0.01 && ctrl_jumps.errors == 0,
                           $sformatf("lock time %s %0d MHz from code %0d: %0.0f reference cycles from the ACTIVATE write (limit 255), frozen code %0d v%0d, line - period %0.1f ps, %s",
                                     corners[i], rates[j], start_code, cycles, ctrl.code_bin, ctrl.vernier_count,
                                     ctrl_error(), ctrl_jumps.text()));

                    // relock from a preload two codes off
                    target = track_steps(ctrl.code_bin, from_top == 1 ? 2 : -2);
                    ctrl_jumps.clear();
                    apb_write(PRELOAD_ADDRESS, {23'd0, target});
                    apb_write(CTRL_ADDRESS, ACTIVATE | PRELOAD_EN);
                    ctrl_wait_lock(48, cycles);
                    ctrl_wait_frozen(48, frozen_ok);
                    if (cycles > worst_relock) worst_relock = cycles;
                    report(cycles > 0.0 && cycles <= 160.0 && frozen_ok && !ctrl_fail
                           && magnitude(ctrl_error()) <= 0.25 * ctrl_lsb() + 0.01 && ctrl_jumps.errors == 0,
                           $sformatf("relock time %s %0d MHz from preload %0d: %0.0f reference cycles from the ACTIVATE write (limit 160), frozen code %0d v%0d, %s",
                                     corners[i], rates[j], target, cycles, ctrl.code_bin, ctrl.vernier_count,
                                     ctrl_jumps.text()));
                end
        $display("  worst cold lock %0.0f reference cycles, worst relock %0.0f", worst_cold, worst_relock);

        // calibration fails at 50 MHz
        set_ctrl_line("tt", 20000.0, 0.5);
        ctrl_reset();
        apb_write(CTRL_ADDRESS, ACTIVATE);
        failed = 1'b0;
        for (int k = 0; k < 100 && !failed; k++) begin
            apb_read(STATUS_ADDRESS, status);
            failed = status[1];
        end
        report(failed && ctrl_fail && !ctrl_lock && !status[0] && !ctrl_pd_en,
               $sformatf("fail by APB at 50 MHz: STATUS %03h, fail pin %0b, lock pin %0b, code %0d",
                         status[11:0], ctrl_fail, ctrl_lock, ctrl.code_bin));
    endtask

    // ACTIVATE while a run is under way

    task automatic activate_during_case(input state_t during, input bit preload_mode);
        real        cycles, period_ps;
        bit         seen, frozen_ok;
        int         starts_before;
        logic [8:0] target;
        string      label;
        label = preload_mode ? "ACTIVATE with a preload" : "ACTIVATE";
        set_line("tt", 2000.0, 0.5, 0.0);
        period_ps = inner_period(450.0);
        set_ctrl_line("tt", period_ps, 0.5);
        ctrl_reset();
        apb_write(CTRL_ADDRESS, ACTIVATE);
        ctrl_wait_state(during, 200, seen);
        pclk_wait(int'(random_below(5)));
        target = 9'(int'(ideal_code(period_ps)) + 1);
        if (preload_mode) apb_write(PRELOAD_ADDRESS, {23'd0, target});
        starts_before = ctrl_starts;
        ctrl_walk = 1'b0;
        ctrl_jumps.clear();
        apb_write(CTRL_ADDRESS, ACTIVATE | (preload_mode ? PRELOAD_EN : 32'h0));
        ctrl_wait_lock(48, cycles);
        ctrl_wait_frozen(48, frozen_ok);
        report(seen && cycles > 0.0 && cycles <= (preload_mode ? 160.0 : 255.0) && frozen_ok
               && ctrl_starts == starts_before + 1 && ctrl_walk == !preload_mode
               && magnitude(ctrl_error()) <= 0.25 * ctrl_lsb() + 0.01 && ctrl_jumps.errors == 0,
               $sformatf("%s during state %0d: lock %0.0f reference cycles after the write, walk %0b, %0d starts, frozen code %0d v%0d, line - period %0.1f ps, %s",
                         label, during, cycles, ctrl_walk,
                         ctrl_starts - starts_before, ctrl.code_bin, ctrl.vernier_count, ctrl_error(),
                         ctrl_jumps.text()));
    endtask

    task automatic activate_during_cases();
        activate_during_case(WALK, 1'b0);
        activate_during_case(SAR, 1'b0);
        activate_during_case(VERNIER, 1'b0);
        activate_during_case(WALK, 1'b1);
        activate_during_case(SAR, 1'b1);
        activate_during_case(VERNIER, 1'b1);
    endtask

    // commands that must not be changed by the writes that follow them

    task automatic command_write_case(input string label, input bit back_to_back);
        real         cycles, period_ps;
        bit          frozen_ok, before_ack;
        int          starts_before;
        logic [8:0]  target;
        logic [11:0] taken;
        set_line("tt", 2000.0, 0.5, 0.0);
        period_ps = inner_period(450.0);
        set_ctrl_line("tt", period_ps, 0.5);
        ctrl_reset();
        apb_write(CTRL_ADDRESS, ACTIVATE);
        ctrl_wait_frozen(120, frozen_ok);
        target = 9'(int'(ideal_code(period_ps)) - 2);
        apb_write(PRELOAD_ADDRESS, {23'd0, target});
        starts_before = ctrl_starts;
        ctrl_walk = 1'b0;
        ctrl_jumps.clear();
        apb_write(CTRL_ADDRESS, ACTIVATE | PRELOAD_EN);
        fork
            begin
                taken = 'x;
                for (int k = 0; k < 16; k++) begin
                    @(posedge clk);
                    if (ctrl.start) begin
                        taken = {ctrl.command.closed, ctrl.command.avg128, ctrl.command.preload_en,
                                 ctrl.command.preload};
                        break;
                    end
                end
            end
            begin
                realtime write_time = apb_write_time;
                if (back_to_back) begin
                    apb_write(CTRL_ADDRESS, 32'h0);
                    before_ack = !apb_write_idle;
                end else begin
                    apb_write(CTRL_ADDRESS, ACTIVATE | 32'h4);
                    before_ack = !apb_write_idle;
                    apb_write(PRELOAD_ADDRESS, {23'd0, target ^ 9'h100});
                end
                apb_write_time = write_time;
            end
        join
        ctrl_wait_lock(48, cycles);
        ctrl_wait_frozen(48, frozen_ok);
        report(before_ack && taken == {3'b001, target} && cycles > 0.0 && cycles <= 160.0 && frozen_ok
               && ctrl_starts == starts_before + 1 && !ctrl_walk
               && magnitude(ctrl_error()) <= 0.25 * ctrl_lsb() + 0.01 && ctrl_jumps.errors == 0,
               $sformatf("%s: second write before ACK %0b, command taken {closed, avg128, preload_en, preload} %b %0d (written 001 %0d), %0d starts, walk %0b, lock %0.0f reference cycles after the ACTIVATE write, %s",
                         label, before_ack, taken[11:9], taken[8:0], target, ctrl_starts - starts_before,
                         ctrl_walk, cycles, ctrl_jumps.text()));
    endtask

    // CLOSED cleared while tracking freezes after the next completed average

    task automatic closed_clear_case();
        real         cycles, period_ps;
        bit          frozen_ok;
        int          starts_before, updates;
        logic [31:0] average, live, status;
        set_line("tt", 2000.0, 0.5, 0.0);
        period_ps = inner_period(450.0);
        set_ctrl_line("tt", period_ps, 0.5);
        ctrl_reset();
        apb_write(CTRL_ADDRESS, ACTIVATE | 32'h2);
        ctrl_wait_lock(48, cycles);
        repeat (60) @(posedge clk);
        starts_before = ctrl_starts;
        apb_write(CTRL_ADDRESS, 32'h0);
        updates = -1;
        for (int k = 1; k <= 64; k++) begin
            @(posedge clk);
            #1;
            if (ctrl.frozen) begin
                updates = k;
                break;
            end
        end
        pclk_wait(20);
        apb_read(STATUS_ADDRESS, status);
        apb_read(AVERAGE_ADDRESS, average);
        apb_read(CODE_ADDRESS, live);
        report(cycles > 0.0 && updates > 0 && updates <= 16 + 24 + 2 && status[2] && !ctrl_pd_en
               && ctrl_starts == starts_before && average[11:0] == live[11:0]
               && magnitude(ctrl_error()) <= 0.25 * ctrl_lsb() + 0.01,
               $sformatf("CLOSED cleared while tracking: frozen %0d updates later (limit 42), STATUS %03h, AVERAGE %0d v%0d, CODE %0d v%0d, line - period %0.1f ps",
                         updates, status[11:0], average[8:0], average[11:9], live[8:0], live[11:9], ctrl_error()));
    endtask

    // presetn pulse shorter than one update in the middle of a run

    task automatic ctrl_reset_case();
        real         cycles, period_ps;
        bit          held, loaded, frozen_ok;
        logic [31:0] status;
        set_line("tt", 2000.0, 0.5, 0.0);
        period_ps = inner_period(450.0);
        set_ctrl_line("tt", period_ps, 0.5);
        ctrl_reset();
        apb_write(CTRL_ADDRESS, ACTIVATE | 32'h2);
        ctrl_wait_lock(48, cycles);
        repeat (10) @(posedge clk);
        pclk_wait(int'(random_below(5)));
        #1.7;
        ctrl_jumps.clear();
        presetn = 1'b0;
        #0.1;
        held = !ctrl_line_en && !ctrl_lock && !ctrl_pd_en;
        #7.0;
        presetn = 1'b1;
        repeat (6) @(posedge clk);
        #1;
        loaded = ctrl.code_bin == 9'd0 && ctrl_line_en && !ctrl_lock && !ctrl_fail && !$isunknown(ctrl_code);
        apb_read(STATUS_ADDRESS, status);
        apb_write(CTRL_ADDRESS, ACTIVATE);
        ctrl_wait_lock(48, cycles);
        ctrl_wait_frozen(48, frozen_ok);
        report(held && loaded && status[4:0] == 5'b10000 && cycles > 0.0 && cycles <= 255.0 && frozen_ok
               && ctrl_jumps.errors == 0,
               $sformatf("presetn pulse of 7 ns while tracking: line held at once %0b, code 0 and line released 6 loop cycles later %0b, STATUS %03h, lock again %0.0f reference cycles after ACTIVATE, %s",
                         held, loaded, status[11:0], cycles, ctrl_jumps.text()));
    endtask
