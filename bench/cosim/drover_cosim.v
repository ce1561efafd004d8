`timescale 1ps/1ps

// drover_ctrl with a bench-side APB host that writes PRELOAD, then CTRL, once after reset.
// The ngspice shim packs a vector with int shifts, so no vector may exceed 31 bits: CLOSED and
// AVG128 are build parameters (-G) rather than inputs.
module drover_cosim #(
    parameter bit CLOSED = 1'b0,
    parameter bit AVG128 = 1'b0
) (
    input  [15:0] din,
    output [16:0] dout
);
    wire clk_loop = din[15];
    wire pd_late = din[14];
    wire h90 = din[13];
    wire h270 = din[12];
    wire pclk = din[11];
    wire presetn = din[10];
    wire preload_en = din[9];
    wire [8:0] preload = din[8:0];
    wire closed = CLOSED;
    wire avg128 = AVG128;

    wire [8:0] code;
    wire [3:0] vernier;
    wire pd_en, lock, fail, pready;
    wire [31:0] prdata;

    reg psel, penable, pwrite;
    reg [4:2] paddr;
    reg [31:0] pwdata;
    reg [3:0] step;
    reg [3:0] wait_count;
    reg was_enabled;
    reg [1:0] after_freeze;
    reg done;

    drover_ctrl dut (
        .clk_loop(clk_loop), .pd_late(pd_late), .h90(h90), .h270(h270),
        .code(code), .vernier(vernier), .pd_en(pd_en),
        .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
        .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready),
        .lock(lock), .fail(fail));

    // host sequence: idle, PRELOAD write, CTRL write, done
    always @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
            paddr <= 3'd0; pwdata <= 32'd0; step <= 4'd0; wait_count <= 4'd0;
        end else begin
            case (step)
                4'd0: begin
                    wait_count <= wait_count + 4'd1;
                    if (wait_count == 4'd1) step <= 4'd1;
                end
                4'd1: begin
                    psel <= 1'b1; pwrite <= 1'b1; paddr <= 3'd1;
                    pwdata <= {23'd0, preload}; step <= 4'd2;
                end
                4'd2: begin penable <= 1'b1; step <= 4'd3; end
                4'd3: if (pready) begin psel <= 1'b0; penable <= 1'b0; step <= 4'd4; end
                4'd4: begin
                    psel <= 1'b1; pwrite <= 1'b1; paddr <= 3'd0;
                    pwdata <= {28'd0, preload_en, avg128, closed, 1'b1}; step <= 4'd5;
                end
                4'd5: begin penable <= 1'b1; step <= 4'd6; end
                4'd6: if (pready) begin psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0; step <= 4'd7; end
                default: step <= 4'd7;
            endcase
        end
    end

    // done rises on the third loop clock after the samplers stop, so that the bench can end the run
    // once the frozen code has reached the line and ten open cycles have passed
    always @(posedge clk_loop or negedge presetn) begin
        if (!presetn) begin
            was_enabled <= 1'b0; after_freeze <= 2'd0; done <= 1'b0;
        end else begin
            if (pd_en) was_enabled <= 1'b1;
            if (was_enabled && !pd_en && !done) begin
                after_freeze <= after_freeze + 2'd1;
                if (after_freeze == 2'd2) done <= 1'b1;
            end
        end
    end

    assign dout = {code, vernier, pd_en, lock, fail, done};
endmodule
