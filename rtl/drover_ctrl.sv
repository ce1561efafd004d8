module drover_ctrl (
    input  logic        clk_loop,
    input  logic        pd_late,
    input  logic        h90,
    input  logic        h270,
    input  logic        t90,
    input  logic        t270,
    output logic [8:0]  code,
    output logic [3:0]  vernier,
    output logic        pd_en,
    output logic        line_en,

    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:2]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,

    output logic        lock,
    output logic        fail
);

    typedef struct packed {
        logic       closed;
        logic       avg128;
        logic       preload_en;
        logic [8:0] preload;
    } command_t;

    typedef struct packed {
        logic [8:0] code;
        logic [2:0] vernier;
        logic [8:0] average;
        logic [2:0] average_vernier;
        logic [3:0] state;
        logic       frozen;
        logic       toggle;
    } snapshot_t;

    drover_regs_pkg::drover_regs__in_t  hwif_in;
    drover_regs_pkg::drover_regs__out_t hwif_out;

    logic      loop_rst_n;
    logic      activate_write;
    logic      start;
    command_t  command_written;
    command_t  command;
    logic      command_idle;
    logic      command_toggle;
    logic      acknowledge_toggle;
    logic      closed_live;

    logic [8:0] code_bin;
    logic [2:0] vernier_count;
    logic [8:0] avg_code;
    logic [2:0] avg_vernier;
    logic       frozen;
    logic       lost;
    logic       lost_held;
    logic [3:0] state;

    snapshot_t  snapshot_loop;
    snapshot_t  snapshot_pclk;
    logic [3:0] status_pclk;
    logic       slverr_unused;

    // registers
    drover_regs u_regs (
        .clk(pclk),
        .arst_n(presetn),
        .s_apb_psel(psel),
        .s_apb_penable(penable),
        .s_apb_pwrite(pwrite),
        .s_apb_paddr({paddr, 2'b00}),
        .s_apb_pwdata(pwdata),
        .s_apb_pready(pready),
        .s_apb_prdata(prdata),
        .s_apb_pslverr(slverr_unused),
        .hwif_in(hwif_in),
        .hwif_out(hwif_out)
    );

    // loop reset
    drover_sync_reset u_loop_reset (
        .clk(clk_loop), .arst_n(presetn), .rst_n(loop_rst_n)
    );

    // activation command, captured from the accepted CTRL write itself
    assign activate_write = psel && penable && pwrite && pready && paddr == 3'd0 && pwdata[0];

    assign command_written = '{
        closed:     pwdata[1],
        avg128:     pwdata[2],
        preload_en: pwdata[3],
        preload:    hwif_out.preload.code.value
    };

    drover_sync_command #(.WIDTH($bits(command_t))) u_command (
        .src_clk(pclk),
        .src_rst_n(presetn),
        .src_take(activate_write),
        .src_data(command_written),
        .src_idle(command_idle),
        .src_toggle(command_toggle),
        .src_command(command),
        .dst_clk(clk_loop),
        .dst_rst_n(loop_rst_n),
        .dst_start(start),
        .dst_toggle(acknowledge_toggle)
    );

    drover_sync u_closed (
        .clk(clk_loop), .rst_n(loop_rst_n), .d(hwif_out.ctrl.closed.value), .q(closed_live)
    );

    // sequencer
    drover_seq u_seq (
        .clk(clk_loop),
        .rst_n(loop_rst_n),
        .start(start),
        .closed(command.closed),
        .closed_live(closed_live),
        .avg128(command.avg128),
        .preload_en(command.preload_en),
        .preload(command.preload),
        .pd_late(pd_late),
        .h90(h90),
        .h270(h270),
        .t90(t90),
        .t270(t270),
        .code(code),
        .vernier(vernier),
        .pd_en(pd_en),
        .line_en(line_en),
        .code_bin(code_bin),
        .vernier_count(vernier_count),
        .avg_code(avg_code),
        .avg_vernier(avg_vernier),
        .lock(lock),
        .fail(fail),
        .frozen(frozen),
        .lost(lost),
        .state(state)
    );

    // sticky lost
    always_ff @(posedge clk_loop or negedge loop_rst_n) begin
        if (!loop_rst_n) lost_held <= 1'b0;
        else if (start) lost_held <= 1'b0;
        else if (lost) lost_held <= 1'b1;
    end

    // readback
    assign snapshot_loop = '{
        code:            code_bin,
        vernier:         vernier_count,
        average:         avg_code,
        average_vernier: avg_vernier,
        state:           state,
        frozen:          frozen,
        toggle:          acknowledge_toggle
    };

    drover_sync_bus #(.WIDTH($bits(snapshot_t))) u_snapshot (
        .src_clk(clk_loop),
        .src_rst_n(loop_rst_n),
        .src_data(snapshot_loop),
        .dst_clk(pclk),
        .dst_rst_n(presetn),
        .dst_data(snapshot_pclk)
    );

    drover_sync #(.WIDTH(4)) u_status (
        .clk(pclk),
        .rst_n(presetn),
        .d({lost_held, frozen, fail, lock}),
        .q(status_pclk)
    );

    assign hwif_in.code.code.next = snapshot_pclk.code;
    assign hwif_in.code.vernier.next = snapshot_pclk.vernier;
    assign hwif_in.average.code.next = snapshot_pclk.average;
    assign hwif_in.average.vernier.next = snapshot_pclk.average_vernier;

    // FROZEN also needs a snapshot taken while frozen under the current
    // command, because software reads AVERAGE as soon as it sees FROZEN
    assign hwif_in.status.lock.next = status_pclk[0] && command_idle;
    assign hwif_in.status.fail.next = status_pclk[1];
    assign hwif_in.status.frozen.next = status_pclk[2] && snapshot_pclk.frozen
                                        && snapshot_pclk.toggle == command_toggle;
    assign hwif_in.status.lost.next = status_pclk[3];
    assign hwif_in.status.ack.next = command_idle;
    assign hwif_in.status.state.next = snapshot_pclk.state;

endmodule
