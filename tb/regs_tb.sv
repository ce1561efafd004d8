`timescale 1ns/1ps

module regs_tb;

    localparam int COMMANDS = 200;
    localparam int POLL_LIMIT = 2000;
    localparam int HISTORY = 64;
    localparam int WATCHDOG_CYCLES = 2_000_000;

    localparam logic [4:0] CTRL = 5'h00;
    localparam logic [4:0] PRELOAD = 5'h04;
    localparam logic [4:0] CODE = 5'h08;
    localparam logic [4:0] AVERAGE = 5'h0C;
    localparam logic [4:0] STATUS = 5'h10;

    localparam logic [31:0] ACTIVATE = 32'h1;
    localparam logic [31:0] CLOSED = 32'h2;
    localparam logic [31:0] AVG128 = 32'h4;
    localparam logic [31:0] PRELOAD_EN = 32'h8;

    localparam int LOCK_BIT = 0;
    localparam int FAIL_BIT = 1;
    localparam int FROZEN_BIT = 2;
    localparam int LOST_BIT = 3;
    localparam int ACK_BIT = 4;

    // pclk 100 MHz, clk_loop from 37.5 to 75 MHz
    localparam realtime PCLK_HALF = 5.0;
    localparam int LOOP_HALF_MIN_PS = 6667;
    localparam int LOOP_HALF_SPAN_PS = 6666;

    // a readback may lag the loop by one snapshot round trip
    localparam realtime READBACK_WINDOW = 6 * 26.7 + 10 * 10.0;

    logic        clk_loop = 1'b0;
    logic        pclk = 1'b0;
    logic        presetn = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [4:2]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pd_late;
    logic        h90 = 1'b0;
    logic        h270 = 1'b1;
    logic        t90 = 1'b1;
    logic        t270 = 1'b0;
    logic [8:0]  code;
    logic [3:0]  vernier;
    logic        pd_en;
    logic        line_en;
    logic        lock;
    logic        fail;

    int          failures = 0;
    int          groups_passed = 0;
    int          groups_failed = 0;
    int          group_start = 0;
    string       group_name;
    int unsigned seed = 32'h6d2b79f5;
    realtime     loop_half = 10.0;
    logic [8:0]  target = 9'd200;
    logic        never_late = 1'b0;

    int          starts = 0;
    int          activations = 0;
    logic        expect_closed = 1'b0;
    logic        expect_avg128 = 1'b0;
    logic        expect_preload_en = 1'b0;
    logic [8:0]  expect_preload = '0;

    // {vernier_count, code_bin, avg_vernier, avg_code, state} at each loop edge
    logic [27:0] history [HISTORY];
    realtime history_time [HISTORY];
    int      history_count = 0;

    drover_ctrl dut (.*);

    // detector stand-in, a line of 28 fine units a coarse step, so that
    // neighbouring bands overlap by four codes
    assign pd_late = !never_late && 10'(dut.code_bin[8:5]) * 10'd28 + 10'(dut.code_bin[4:0]) > 10'(target);

    // clocks
    always #(PCLK_HALF) pclk = ~pclk;
    /* verilator lint_off ZERODLY */
    always #(loop_half) clk_loop = ~clk_loop;
    /* verilator lint_on ZERODLY */

    function automatic int unsigned random_next();
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return seed;
    endfunction

    function automatic int unsigned random_below(int unsigned limit);
        return random_next() % limit;
    endfunction

    // checks
    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s (t = %0t)", group_name, what, $realtime);
        end
    endtask

    task automatic group_begin(input string name);
        group_name = name;
        group_start = failures;
    endtask

    task automatic group_end();
        if (failures == group_start) begin
            groups_passed++;
            $display("PASS %s", group_name);
        end else begin
            groups_failed++;
            $display("FAIL %s (%0d failures)", group_name, failures - group_start);
        end
    endtask

    // APB master, sampling the slave at the falling edge
    task automatic apb_write(input logic [4:0] address, input logic [31:0] data);
        int waits = 0;
        @(posedge pclk);
        #1 psel = 1'b1; pwrite = 1'b1; paddr = address[4:2]; pwdata = data;
        @(posedge pclk);
        #1 penable = 1'b1;
        @(negedge pclk);
        while (!pready && waits < 16) begin
            @(negedge pclk);
            waits++;
        end
        check(pready && waits == 0, $sformatf("write to 0x%02h took %0d wait states", address, waits));
        @(posedge pclk);
        #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
        if (address == CTRL && data[0]) activations++;
    endtask

    task automatic apb_read(input logic [4:0] address, output logic [31:0] data, output realtime stamp);
        int waits = 0;
        @(posedge pclk);
        #1 psel = 1'b1; pwrite = 1'b0; paddr = address[4:2];
        @(posedge pclk);
        #1 penable = 1'b1;
        @(negedge pclk);
        while (!pready && waits < 16) begin
            @(negedge pclk);
            waits++;
        end
        check(pready && waits == 0, $sformatf("read of 0x%02h took %0d wait states", address, waits));
        data = prdata;
        stamp = $realtime;
        @(posedge pclk);
        #1 psel = 1'b0; penable = 1'b0;
    endtask

    task automatic read_expect(input logic [4:0] address, input logic [31:0] mask, input logic [31:0] value);
        logic [31:0] data;
        realtime stamp;
        apb_read(address, data, stamp);
        check((data & mask) == value, $sformatf("0x%02h read 0x%08h, expected 0x%08h under mask 0x%08h",
                                                address, data, value, mask));
    endtask

    task automatic poll_status(input int bit_index, input logic value, input string what);
        logic [31:0] data;
        realtime stamp;
        int count = 0;
        do begin
            apb_read(STATUS, data, stamp);
            count++;
        end while (data[bit_index] != value && count < POLL_LIMIT);
        check(data[bit_index] == value, $sformatf("%s not seen within %0d reads, STATUS 0x%08h", what, POLL_LIMIT, data));
    endtask

    // loop history for readback checks
    always @(posedge clk_loop) begin
        #0.1;
        history_time[history_count % HISTORY] = $realtime;
        history[history_count % HISTORY] = {dut.vernier_count, dut.code_bin, dut.avg_vernier, dut.avg_code, dut.state};
        history_count++;
    end

    // field 0 code, 1 average, 2 state
    function automatic bit in_history(input int field, input logic [11:0] value, input realtime stamp);
        int          first;
        int          slot;
        realtime     valid_from;
        realtime     valid_until;
        logic [11:0] stored;
        first = history_count > HISTORY ? history_count - HISTORY : 0;
        for (int k = first; k < history_count; k++) begin
            slot = k % HISTORY;
            valid_from = history_time[slot];
            valid_until = k + 1 < history_count ? history_time[(k + 1) % HISTORY] : stamp;
            case (field)
                0: stored = history[slot][27:16];
                1: stored = history[slot][15:4];
                default: stored = {8'd0, history[slot][3:0]};
            endcase
            if (stored == value && valid_from <= stamp && valid_until >= stamp - READBACK_WINDOW) return 1'b1;
        end
        return 1'b0;
    endfunction

    task automatic check_readbacks();
        logic [31:0] data;
        realtime stamp;
        apb_read(CODE, data, stamp);
        check(data[31:12] == '0, "CODE upper bits set");
        check(in_history(0, data[11:0], stamp), $sformatf("CODE 0x%03h not in the loop history", data[11:0]));
        apb_read(AVERAGE, data, stamp);
        check(data[31:12] == '0, "AVERAGE upper bits set");
        check(in_history(1, data[11:0], stamp), $sformatf("AVERAGE 0x%03h not in the loop history", data[11:0]));
        apb_read(STATUS, data, stamp);
        check(data[31:12] == '0 && data[7:5] == '0, "STATUS reserved bits set");
        check(in_history(2, {8'd0, data[11:8]}, stamp), $sformatf("STATE %0d not in the loop history", data[11:8]));
    endtask

    // cold walk seen since the flag was cleared
    logic walked = 1'b0;

    always @(posedge clk_loop) if (dut.state == 4'd2) walked = 1'b1;

    // command monitor, on the sequencer's inputs {closed, avg128, preload_en, preload}
    always @(negedge clk_loop) begin
        if (dut.start) begin
            starts++;
            check(starts <= activations, "start without an activation");
            check(dut.command[11] == expect_closed, "CLOSED differs from the activating write");
            check(dut.command[10] == expect_avg128, "AVG128 differs from the activating write");
            check(dut.command[9] == expect_preload_en, "PRELOAD_EN differs from the activating write");
            check(dut.command[8:0] == expect_preload, "PRELOAD differs from the activating write");
        end
    end

    task automatic activate(input logic closed, avg128, preload_en, input logic [8:0] preload);
        logic [31:0] data;
        realtime stamp;
        int starts_before = starts;
        expect_closed = closed;
        expect_avg128 = avg128;
        expect_preload_en = preload_en;
        expect_preload = preload;
        apb_write(PRELOAD, {23'd0, preload});
        apb_write(CTRL, ACTIVATE | (closed ? CLOSED : 0) | (avg128 ? AVG128 : 0) | (preload_en ? PRELOAD_EN : 0));
        apb_read(STATUS, data, stamp);
        check(!data[ACK_BIT], "ACK still 1 right after ACTIVATE");
        check(!data[LOCK_BIT] && !data[FROZEN_BIT], "LOCK or FROZEN still 1 right after ACTIVATE");
        poll_status(ACK_BIT, 1'b1, "ACK");
        check(starts == starts_before + 1, $sformatf("%0d starts for one activation", starts - starts_before));
    endtask

    task automatic set_loop_clock();
        loop_half = (LOOP_HALF_MIN_PS + random_below(LOOP_HALF_SPAN_PS + 1)) / 1000.0;
    endtask

    initial begin : watchdog
        repeat (WATCHDOG_CYCLES) @(posedge pclk);
        $display("FAIL watchdog after %0d pclk cycles", WATCHDOG_CYCLES);
        failures++;
        $display("failures = %0d", failures);
        $fatal(1, "regs_tb did not finish");
    end

    initial begin : main
        logic [31:0] data;
        realtime stamp;

        // reset
        group_begin("reset values");
        // The code has no reset, and is loaded only once the loop reset is
        // released. Icarus 13 reads $isunknown of a concatenation as 1, so the
        // reduction XOR stands in for it.
        repeat (5) @(posedge pclk);
        check((^{pd_en, line_en, lock, fail, prdata, pready}) !== 1'bx,
              $sformatf("unknown output in reset: pd_en %b line_en %b lock %b fail %b prdata %h pready %b",
                        pd_en, line_en, lock, fail, prdata, pready));
        #1 presetn = 1'b1;
        repeat (20) @(posedge clk_loop);
        check((^{code, vernier, pd_en, line_en, lock, fail, prdata, pready}) !== 1'bx,
              $sformatf("unknown output after reset: code %b vernier %b pd_en %b line_en %b lock %b fail %b prdata %h pready %b",
                        code, vernier, pd_en, line_en, lock, fail, prdata, pready));
        read_expect(CTRL, 32'hffff_ffff, 32'h0);
        read_expect(PRELOAD, 32'hffff_ffff, 32'h0);
        read_expect(STATUS, 32'h1f, 32'h10);
        check_readbacks();
        check(starts == 0, "start after reset");
        group_end();

        // read and write
        group_begin("register access");
        apb_write(CTRL, CLOSED | AVG128 | PRELOAD_EN);
        read_expect(CTRL, 32'hffff_ffff, CLOSED | AVG128 | PRELOAD_EN);
        apb_write(CTRL, AVG128);
        read_expect(CTRL, 32'hffff_ffff, AVG128);
        apb_write(CTRL, 32'hffff_fff0);
        read_expect(CTRL, 32'hffff_ffff, 32'h0);
        apb_write(PRELOAD, 32'hffff_ffff);
        read_expect(PRELOAD, 32'hffff_ffff, 32'h1ff);
        apb_write(PRELOAD, 32'h0000_00a5);
        read_expect(PRELOAD, 32'hffff_ffff, 32'h0a5);
        apb_write(CODE, 32'hffff_ffff);
        apb_write(AVERAGE, 32'hffff_ffff);
        apb_write(STATUS, 32'hffff_ffff);
        for (int address = 32'h14; address <= 32'h1c; address += 4) begin
            apb_write(address[4:0], 32'hffff_ffff);
            read_expect(address[4:0], 32'hffff_ffff, 32'h0);
        end
        read_expect(CTRL, 32'hffff_ffff, 32'h0);
        read_expect(PRELOAD, 32'hffff_ffff, 32'h0a5);
        read_expect(STATUS, 32'h1f, 32'h10);
        check_readbacks();
        repeat (20) @(posedge clk_loop);
        check(starts == 0, "start without ACTIVATE");
        group_end();

        // activation, lock and freeze
        group_begin("activation");
        activate(1'b0, 1'b0, 1'b1, 9'h123);
        read_expect(CTRL, 32'hffff_ffff, PRELOAD_EN);
        read_expect(STATUS, (1 << LOCK_BIT) | (1 << FROZEN_BIT) | (1 << LOST_BIT), 32'h0);
        check_readbacks();
        poll_status(LOCK_BIT, 1'b1, "LOCK");
        check_readbacks();
        poll_status(FROZEN_BIT, 1'b1, "FROZEN");
        apb_read(AVERAGE, data, stamp);
        check(data[11:0] == {dut.avg_vernier, dut.avg_code},
              $sformatf("AVERAGE 0x%03h after FROZEN, loop holds 0x%03h", data[11:0], {dut.avg_vernier, dut.avg_code}));
        check(lock && !fail, "lock and fail pins when frozen");
        group_end();

        group_begin("command clears LOCK and FROZEN");
        activate(1'b0, 1'b1, 1'b0, 9'h000);
        read_expect(STATUS, (1 << LOCK_BIT) | (1 << FROZEN_BIT), 32'h0);
        poll_status(FROZEN_BIT, 1'b1, "FROZEN");
        apb_read(AVERAGE, data, stamp);
        check(data[11:0] == {dut.avg_vernier, dut.avg_code}, "AVERAGE after the second FROZEN");
        group_end();

        // a harmonic pattern on h90 and h270 drops lock in closed loop
        group_begin("sticky LOST");
        activate(1'b1, 1'b0, 1'b0, 9'h000);
        poll_status(LOCK_BIT, 1'b1, "LOCK");
        h90 = 1'b1;
        h270 = 1'b0;
        repeat (4) @(posedge clk_loop);
        h90 = 1'b0;
        h270 = 1'b1;
        poll_status(LOST_BIT, 1'b1, "LOST");
        repeat (40) @(posedge clk_loop);
        read_expect(STATUS, 1 << LOST_BIT, 1 << LOST_BIT);
        activate(1'b1, 1'b0, 1'b1, 9'h040);
        read_expect(STATUS, 1 << LOST_BIT, 32'h0);
        group_end();

        // a line that is never too long runs the counter into code 511
        group_begin("FAIL");
        never_late = 1'b1;
        activate(1'b0, 1'b0, 1'b1, 9'h1ff);
        poll_status(FAIL_BIT, 1'b1, "FAIL");
        check(fail, "fail pin");
        never_late = 1'b0;
        group_end();

        // a repeat while pending is ignored
        group_begin("ACTIVATE while pending");
        begin
            int starts_before;
            starts_before = starts;
            expect_preload = 9'h055;
            expect_preload_en = 1'b1;
            expect_closed = 1'b0;
            expect_avg128 = 1'b0;
            apb_write(PRELOAD, 32'h055);
            apb_write(CTRL, ACTIVATE | PRELOAD_EN);
            apb_write(CTRL, ACTIVATE | PRELOAD_EN);
            activations--;
            poll_status(ACK_BIT, 1'b1, "ACK");
            repeat (20) @(posedge clk_loop);
            check(starts == starts_before + 1, $sformatf("%0d starts for a repeated ACTIVATE", starts - starts_before));
        end
        group_end();

        // writes at random phases against a slow loop clock
        group_begin("random phase commands");
        for (int i = 0; i < COMMANDS; i++) begin
            set_loop_clock();
            repeat (random_below(41)) @(posedge pclk);
            target = 9'(32 + random_below(400));
            activate(i % 4 != 1 && random_below(2) == 1, random_below(2) == 1, random_below(2) == 1,
                     9'(random_below(512)));
            if (i % 8 == 0) check_readbacks();

            // AVERAGE must be final as soon as FROZEN reads 1
            if (i % 4 == 1) begin
                poll_status(FROZEN_BIT, 1'b1, "FROZEN");
                apb_read(AVERAGE, data, stamp);
                check(data[11:0] == {dut.avg_vernier, dut.avg_code},
                      $sformatf("AVERAGE 0x%03h after FROZEN, loop holds 0x%03h", data[11:0], {dut.avg_vernier, dut.avg_code}));
            end
        end
        check(starts == activations, $sformatf("%0d starts for %0d activations", starts, activations));
        group_end();

        // A CTRL write right behind ACTIVATE must not turn a relock into a cold walk. The lock at
        // target 200 is code 228 (band 7, fine 4), and a preload searches only its own band, so
        // the preloads are binary codes within 2 of 228.
        group_begin("back-to-back CTRL writes");
        begin
            int starts_before;
            set_loop_clock();
            target = 9'd200;
            activate(1'b0, 1'b0, 1'b0, 9'h000);
            poll_status(FROZEN_BIT, 1'b1, "FROZEN");
            starts_before = starts;
            expect_closed = 1'b0;
            expect_avg128 = 1'b0;
            expect_preload_en = 1'b1;
            expect_preload = 9'd226;
            walked = 1'b0;
            apb_write(PRELOAD, 32'd226);
            apb_write(CTRL, ACTIVATE | PRELOAD_EN);
            apb_write(CTRL, 32'h0);
            apb_write(CTRL, AVG128 | CLOSED);
            apb_write(CTRL, 32'h0);
            poll_status(ACK_BIT, 1'b1, "ACK");
            poll_status(FROZEN_BIT, 1'b1, "FROZEN");
            check(starts == starts_before + 1, $sformatf("%0d starts for one activation", starts - starts_before));
            check(!walked, "cold walk after ACTIVATE with PRELOAD_EN");
        end
        group_end();

        group_begin("PRELOAD written right after ACTIVATE");
        begin
            int starts_before;
            starts_before = starts;
            expect_preload_en = 1'b1;
            expect_preload = 9'd230;
            walked = 1'b0;
            apb_write(PRELOAD, 32'd230);
            apb_write(CTRL, ACTIVATE | PRELOAD_EN);
            apb_write(PRELOAD, 32'd17);
            poll_status(ACK_BIT, 1'b1, "ACK");
            poll_status(FROZEN_BIT, 1'b1, "FROZEN");
            check(starts == starts_before + 1, $sformatf("%0d starts for one activation", starts - starts_before));
            check(!walked, "cold walk after ACTIVATE with PRELOAD_EN");
            read_expect(PRELOAD, 32'hffff_ffff, 32'd17);
        end
        group_end();

        // AVERAGE holds one setting: after the freeze it equals CODE
        group_begin("AVERAGE as one setting");
        for (int i = 0; i < 6; i++) begin
            logic [31:0] live;
            set_loop_clock();
            target = 9'(40 + random_below(400));
            activate(1'b0, 1'b0, i % 2 == 1, 9'(int'(target) - 2));
            poll_status(FROZEN_BIT, 1'b1, "FROZEN");
            apb_read(AVERAGE, data, stamp);
            apb_read(CODE, live, stamp);
            check(data[11:0] == live[11:0],
                  $sformatf("AVERAGE 0x%03h differs from the frozen CODE 0x%03h", data[11:0], live[11:0]));
            check(data[11:0] == {dut.avg_vernier, dut.avg_code} && dut.avg_code == dut.code_bin
                  && dut.avg_vernier == dut.vernier_count,
                  $sformatf("AVERAGE 0x%03h is not the loop's frozen setting", data[11:0]));
        end
        group_end();

        group_begin("readbacks while running");
        set_loop_clock();
        activate(1'b1, 1'b0, 1'b0, 9'h000);
        for (int i = 0; i < 100; i++) begin
            repeat (random_below(7)) @(posedge pclk);
            check_readbacks();
        end
        group_end();

        $display("regs_tb: %0d passed, %0d failed", groups_passed, groups_failed);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "regs_tb failed");
        $finish;
    end

endmodule
