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
    logic        ctrl_pd_en, ctrl_pd_late, ctrl_h90, ctrl_h270, ctrl_lock, ctrl_fail;

    // 7.4 ns against 10 ns, so that random waits reach every phase of clk_loop
    always #3.7 pclk = ~pclk;

    drover_ctrl ctrl (
        .clk_loop(clk), .pd_late(ctrl_pd_late), .h90(ctrl_h90), .h270(ctrl_h270),
        .code(ctrl_code), .vernier(ctrl_vernier), .pd_en(ctrl_pd_en),
        .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
        .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready),
        .lock(ctrl_lock), .fail(ctrl_fail)
    );

    line_model ctrl_line (
        .clk(clk), .code(ctrl_code), .vernier(ctrl_vernier), .pd_en(ctrl_pd_en),
        .pd_late(ctrl_pd_late), .h90(ctrl_h90), .h270(ctrl_h270)
    );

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
        @(posedge pclk);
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
        ctrl_line.table_now = corner_table("tt");
        ctrl_line.period_ps = period_ps;
        ctrl_line.duty = 0.5;
        ctrl_line.detector_offset_ps = 0.0;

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
