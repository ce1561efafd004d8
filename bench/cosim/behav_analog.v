`timescale 1ps/1ps

// Behavioural stand-in for the analog core, used only by the behavioural loop deck.
module behav_analog #(
    // stage figures in fs, fitted by the bench to the stage table of its corner
    parameter integer O_FS = 170000,
    parameter integer C_FS = 80000,
    parameter integer U_FS = 3226,
    parameter integer V_FS = 3226
) (
    input  [15:0] din,
    output [10:0] dout
);
    localparam integer TIN = 60;
    localparam integer TPB = 80;
    localparam integer TQ = 40;
    localparam integer TSA = 120;
    localparam integer TGATE = 30;
    localparam real O = O_FS / 1000.0;
    localparam real C = C_FS / 1000.0;
    localparam real U = U_FS / 1000.0;
    localparam real V = V_FS / 1000.0;

    wire ref_clk = din[15];
    wire [8:0] code_in = din[14:6];
    wire [3:0] vernier_in = din[5:2];
    wire pd_en = din[1];
    wire line_en = din[0];

    reg clk, gated, hold, clk_loop, pd_late, h90, h270, t90, t270;
    reg div90, div270, at0_90, at0_270, at180_90, at180_270;
    reg ph0, ph90, ph180, ph270, ph360;
    reg s1, s2, s3, s4;
    reg [2:0] state;
    reg [12:0] cap, r1, r2, r3, r4;
    integer d1, d2, d3, d4;

    initial begin
        clk = 0; gated = 1; hold = 1; clk_loop = 0; pd_late = 0; h90 = 0; h270 = 1; t90 = 1; t270 = 0;
        div90 = 0; div270 = 0; at0_90 = 0; at0_270 = 0; at180_90 = 0; at180_270 = 0;
        ph0 = 0; ph90 = 0; ph180 = 0; ph270 = 0; ph360 = 0;
        s1 = 0; s2 = 0; s3 = 0; s4 = 0;
        state = 3'd7; cap = 0; r1 = 0; r2 = 0; r3 = 0; r4 = 0;
        d1 = 170; d2 = 170; d3 = 170; d4 = 170;
    end

    function automatic [3:0] gray2bin(input [3:0] g);
        gray2bin = {g[3], g[3] ^ g[2], g[3] ^ g[2] ^ g[1], g[3] ^ g[2] ^ g[1] ^ g[0]};
    endfunction

    function automatic integer stage_delay(input [12:0] r, input integer vbit);
        real d;
        d = O + C * gray2bin(r[8:5]) + U * r[4:0] + V * r[9 + vbit];
        stage_delay = $rtoi(d + 0.5);
    endfunction

    // inbuf
    always @(ref_clk) clk <= #(TIN) ref_clk;

    // lgate: the enable is retimed on the falling edge, and the held line stays high
    always @(negedge clk) hold <= !line_en;
    always @(clk or hold) gated <= #(TGATE) clk || hold;

    // div8 and codecap
    always @(posedge clk) begin
        state <= state + 3'd1;
        clk_loop <= #(TQ) (state + 3'd1) < 3'd4;
        if (state == 3'd3) cap <= {vernier_in, code_in};
    end

    // four stages, each register taking the code right after its own rising edge
    always @(gated) begin d1 = stage_delay(r1, 0); s1 <= #(d1) gated; end
    always @(s1) begin d2 = stage_delay(r2, 1); s2 <= #(d2) s1; end
    always @(s2) begin d3 = stage_delay(r3, 2); s3 <= #(d3) s2; end
    always @(s3) begin d4 = stage_delay(r4, 3); s4 <= #(d4) s3; end
    always @(posedge s1) r1 <= cap;
    always @(posedge s2) r2 <= r1;
    always @(posedge s3) r3 <= r2;
    always @(posedge s4) r4 <= r3;

    // phase buffers
    always @(gated) ph0 <= #(TPB) gated;
    always @(s1) ph90 <= #(TPB) s1;
    always @(s2) ph180 <= #(TPB) s2;
    always @(s3) ph270 <= #(TPB) s3;
    always @(s4) ph360 <= #(TPB) s4;

    // hcheck: ph90 and ph270 halved, sampled at the rising 0 and 180 degree edges
    always @(posedge ph90) div90 <= !div90;
    always @(posedge ph270) div270 <= !div270;
    always @(posedge ph180) begin at180_90 <= div90; at180_270 <= div270; end

    // gated samplers on the 0 degree edge of S7
    always @(posedge ph0) begin
        if (state == 3'd7 && pd_en) begin
            pd_late <= #(TSA) !ph360;
            h90 <= #(TSA) ph90;
            h270 <= #(TSA) ph270;
            t90 <= #(TSA) at0_90 != at180_90;
            t270 <= #(TSA) at0_270 != at180_270;
        end
        at0_90 <= div90;
        at0_270 <= div270;
    end

    assign dout = {clk_loop, pd_late, h90, h270, t90, t270, ph0, ph90, ph180, ph270, ph360};
endmodule
