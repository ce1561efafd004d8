module drover_sync #(
    parameter int unsigned WIDTH = 1,
    parameter int unsigned STAGES = 2
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] chain [STAGES];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < STAGES; i++) chain[i] <= '0;
        end else begin
            chain[0] <= d;
            for (int i = 1; i < STAGES; i++) chain[i] <= chain[i-1];
        end
    end

    assign q = chain[STAGES-1];

endmodule

// the reset and handshake cells share this file
/* verilator lint_off DECLFILENAME */

module drover_sync_reset (
    input  logic clk,
    input  logic arst_n,
    output logic rst_n
);

    logic [1:0] chain;

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) chain <= 2'b00;
        else chain <= {chain[0], 1'b1};
    end

    assign rst_n = chain[1];

endmodule

// command captured in the source domain, taken by the destination within two
// of its clock edges
module drover_sync_command #(
    parameter int unsigned WIDTH = 1
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic             src_take,
    input  logic [WIDTH-1:0] src_data,
    output logic             src_idle,
    output logic             src_toggle,
    output logic [WIDTH-1:0] src_command,

    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic             dst_start,
    output logic             dst_toggle
);

    logic src_acknowledge;
    logic dst_request;

    // request side
    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n) begin
            src_toggle <= 1'b0;
            src_command <= '0;
        end else if (src_take && src_idle) begin
            src_toggle <= ~src_toggle;
            src_command <= src_data;
        end
    end

    // The acknowledge takes one stage more than the status synchronisers, so
    // that a status change made before the acknowledge is never seen after it.
    drover_sync #(.STAGES(3)) u_acknowledge (
        .clk(src_clk), .rst_n(src_rst_n), .d(dst_toggle), .q(src_acknowledge)
    );

    assign src_idle = src_acknowledge == src_toggle;

    // The request passes one flop only, so that the command is acted on by
    // the second edge. Its output has a whole loop period, at least 13 ns,
    // to settle before anything samples it. src_command stands still from
    // the toggle until the acknowledge returns.
    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) begin
            dst_request <= 1'b0;
            dst_toggle <= 1'b0;
        end else begin
            dst_request <= src_toggle;
            dst_toggle <= dst_request;
        end
    end

    assign dst_start = dst_request != dst_toggle;

endmodule

// word snapshot, refreshed as fast as the handshake returns
module drover_sync_bus #(
    parameter int unsigned WIDTH = 1
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] src_data,

    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_data
);

    logic             src_toggle;
    logic             src_acknowledge;
    logic [WIDTH-1:0] src_hold;
    logic             dst_request;
    logic             dst_seen;

    // capture side
    drover_sync u_acknowledge (
        .clk(src_clk), .rst_n(src_rst_n), .d(dst_seen), .q(src_acknowledge)
    );

    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n) begin
            src_toggle <= 1'b0;
            src_hold <= '0;
        end else if (src_acknowledge == src_toggle) begin
            src_toggle <= ~src_toggle;
            src_hold <= src_data;
        end
    end

    // take side
    drover_sync u_request (
        .clk(dst_clk), .rst_n(dst_rst_n), .d(src_toggle), .q(dst_request)
    );

    // src_hold stands still from its capture until the acknowledge returns
    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) begin
            dst_seen <= 1'b0;
            dst_data <= '0;
        end else if (dst_request != dst_seen) begin
            dst_seen <= dst_request;
            dst_data <= src_hold;
        end
    end

endmodule

/* verilator lint_on DECLFILENAME */
