`timescale 1ns/1ps

module reset_tb;

    localparam int RESET_PCLK = 6;
    localparam int SETTLE_LOOP = 12;
    localparam int CHECK_LOOP = 10;

    logic        clk_loop = 1'b0;
    logic        pclk = 1'b0;
    logic        presetn;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [4:2]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic        pd_late = 1'b1;
    logic        h90 = 1'b0;
    logic        h270 = 1'b1;
    logic        t90 = 1'b1;
    logic        t270 = 1'b0;

    wire  [8:0]  code;
    wire  [3:0]  vernier;
    wire         pd_en;
    wire         line_en;
    wire  [31:0] prdata;
    wire         pready;
    wire         lock;
    wire         fail;

    // code, vernier, pd_en, line_en, prdata, pready, lock, fail
    bit [7:0]    unknown = '0;
    int          samples = 0;
    int          held_samples = 0;
    int          reset_samples = 0;
    int          run_samples = 0;
    int          reads = 0;

    drover_ctrl dut (
        .clk_loop(clk_loop), .pd_late(pd_late), .h90(h90), .h270(h270), .t90(t90), .t270(t270),
        .code(code), .vernier(vernier), .pd_en(pd_en), .line_en(line_en),
        .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
        .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready),
        .lock(lock), .fail(fail)
    );

    // A declaration initialiser raises no event, so the asynchronous resets
    // would not see the pin fall. The nonblocking assignment makes the fall
    // an edge at time 0, after every process has started waiting.
    initial presetn <= 1'b0;

    // loop clock of a 500 MHz reference, pclk unrelated
    always #8.0 clk_loop = ~clk_loop;
    always #5.3 pclk = ~pclk;

    // code and vernier may be unknown only while the line is held
    task automatic sample_pins();
        if (line_en !== 1'b0) begin
            if ($isunknown(code)) unknown[0] = 1'b1;
            if ($isunknown(vernier)) unknown[1] = 1'b1;
        end else held_samples++;
        if ($isunknown(pd_en)) unknown[2] = 1'b1;
        if ($isunknown(line_en)) unknown[3] = 1'b1;
        if ($isunknown(pready)) unknown[5] = 1'b1;
        if ($isunknown(lock)) unknown[6] = 1'b1;
        if ($isunknown(fail)) unknown[7] = 1'b1;
        if (presetn !== 1'b1) reset_samples++;
        else run_samples++;
        samples++;
    endtask

    // every nanosecond from 0.25 ns, which falls on no clock or input edge
    bit checking = 1'b1;

    initial begin
        #0.25;
        while (checking) begin
            sample_pins();
            #1.0;
        end
    end

    // prdata is judged only in the access phase of a read
    task automatic apb_read(input logic [4:2] address);
        @(posedge pclk);
        #1;
        psel = 1'b1;
        pwrite = 1'b0;
        paddr = address;
        @(posedge pclk);
        #1;
        penable = 1'b1;
        @(negedge pclk);
        if ($isunknown(prdata)) unknown[4] = 1'b1;
        if (pready !== 1'b1) unknown[5] = 1'b1;
        reads++;
        @(posedge pclk);
        #1;
        psel = 1'b0;
        penable = 1'b0;
    endtask

    initial begin
        int count;

        // reset with both clocks running
        repeat (RESET_PCLK) @(posedge pclk);
        #2.1;
        presetn = 1'b1;

        // The code keeps its old value through reset and is loaded on the
        // second loop edge after the loop reset has been released, and CODE
        // follows one readback round trip later.
        repeat (SETTLE_LOOP) @(posedge clk_loop);
        fork
            repeat (CHECK_LOOP) @(posedge clk_loop);
            begin
                for (int address = 0; address < 8; address++) apb_read(3'(address));
            end
        join
        checking = 1'b0;

        count = 0;
        for (int k = 0; k < 8; k++) count += int'(unknown[k]);
        $display("reset_tb: %0d pin samples from 0.25 ns, %0d in reset, %0d with the line held, %0d reads",
                 samples, reset_samples, held_samples, reads);
        $display("unknown: code %0b vernier %0b pd_en %0b line_en %0b prdata %0b pready %0b lock %0b fail %0b",
                 unknown[0], unknown[1], unknown[2], unknown[3], unknown[4], unknown[5], unknown[6], unknown[7]);
        if (reset_samples == 0 || run_samples == 0 || reads != 8)
            $fatal(1, "reset_tb sampled nothing in reset or after it");
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
