`timescale 1ps/1ps

// drover_ctrl with a bench-side APB host that writes PRELOAD, then CTRL, once after reset.
// The ngspice shim packs a vector with int shifts, so no vector may exceed 31 bits: the command
// (CLOSED, AVG128, PRELOAD_EN, PRELOAD) is a set of build parameters (-G) rather than inputs.
module drover_cosim #(
    parameter bit CLOSED = 1'b0,
    parameter bit AVG128 = 1'b0,
    parameter bit PRELOAD_EN = 1'b1,
    parameter integer PRELOAD = 0,
    // 0: done after the freeze; n: done n loop clocks after LOCK rises
    parameter integer STOP_AFTER_LOCK = 0,
    // 1: no reset and no APB command; the loop starts in the state that a PRELOAD jump leaves at its
    // load edge (line held, code at PRELOAD), so that a transistor run spends no time on the reset
    // hold, the handshake and the jump, which have their own benches
    parameter bit PRESET = 1'b0
) (
    input  [7:0]  din,
    output [17:0] dout
);
    wire clk_loop = din[7];
    wire pd_late = din[6];
    wire h90 = din[5];
    wire h270 = din[4];
    wire t90 = din[3];
    wire t270 = din[2];
    wire pclk = din[1];
    wire presetn = din[0];

    wire [8:0] code;
    wire [3:0] vernier;
    wire pd_en, line_en, lock, fail, pready;
    wire [31:0] prdata;

    reg psel, penable, pwrite;
    reg [4:2] paddr;
    reg [31:0] pwdata;
    reg [3:0] step;
    reg [3:0] wait_count;
    reg was_enabled;
    reg [7:0] after;
    reg done;

    drover_ctrl dut (
        .clk_loop(clk_loop), .pd_late(pd_late), .h90(h90), .h270(h270), .t90(t90), .t270(t270),
        .code(code), .vernier(vernier), .pd_en(pd_en), .line_en(line_en),
        .pclk(pclk), .presetn(presetn || PRESET), .psel(psel), .penable(penable), .pwrite(pwrite),
        .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready),
        .lock(lock), .fail(fail));

    // preset state, written once before the first clock edge
    initial begin
        if (PRESET) begin
            dut.u_loop_reset.chain = 2'b11;
            dut.u_seq.running_q = 1'b1;
            // LOAD, then TRACK; the bench writes the sequencer's enum codes as numbers
            /* verilator lint_off ENUMVALUE */
            dut.u_seq.state_q = 4'd10;
            dut.u_seq.after_q = 4'd5;
            /* verilator lint_on ENUMVALUE */
            dut.u_seq.target_q = 9'(PRELOAD);
            dut.u_seq.gray_q = 4'(PRELOAD >> 5) ^ 4'(PRELOAD >> 6);
            dut.u_seq.fine_q = 5'(PRELOAD);
            dut.u_seq.vernier_q = 4'd0;
            dut.u_seq.line_en_q = 1'b0;
            dut.u_seq.pd_en_q = 1'b1;
            dut.u_seq.preload_mode_q = 1'b1;
        end
    end

    // host sequence: idle, PRELOAD write, CTRL write, done
    always @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
            paddr <= 3'd0; pwdata <= 32'd0; step <= 4'd0; wait_count <= 4'd0;
        end else begin
            case (step)
                4'd0: begin
                    wait_count <= wait_count + 4'd1;
                    if (PRESET) step <= 4'd7;
                    else if (wait_count == 4'd1) step <= 4'd1;
                end
                4'd1: begin
                    psel <= 1'b1; pwrite <= 1'b1; paddr <= 3'd1;
                    pwdata <= PRELOAD & 32'h1ff; step <= 4'd2;
                end
                4'd2: begin penable <= 1'b1; step <= 4'd3; end
                4'd3: if (pready) begin psel <= 1'b0; penable <= 1'b0; step <= 4'd4; end
                4'd4: begin
                    psel <= 1'b1; pwrite <= 1'b1; paddr <= 3'd0;
                    pwdata <= {28'd0, PRELOAD_EN, AVG128, CLOSED, 1'b1}; step <= 4'd5;
                end
                4'd5: begin penable <= 1'b1; step <= 4'd6; end
                4'd6: if (pready) begin psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0; step <= 4'd7; end
                default: step <= 4'd7;
            endcase
        end
    end

    // done ends the run on the third loop clock after the samplers stop, once the frozen code has
    // reached the line, or a set number of loop clocks after LOCK rises
    always @(posedge clk_loop or negedge presetn) begin
        if (!presetn) begin
            was_enabled <= 1'b0; after <= 8'd0; done <= 1'b0;
        end else if (STOP_AFTER_LOCK == 0) begin
            if (pd_en) was_enabled <= 1'b1;
            if (was_enabled && !pd_en && !done) begin
                after <= after + 8'd1;
                if (after == 8'd2) done <= 1'b1;
            end
        end else if (!done && (lock || after != 8'd0)) begin
            after <= after + 8'd1;
            if (after == 8'(STOP_AFTER_LOCK - 1)) done <= 1'b1;
        end
    end

    assign dout = {code, vernier, pd_en, line_en, lock, fail, done};
endmodule
