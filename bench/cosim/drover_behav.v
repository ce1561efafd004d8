`timescale 1ps/1ps

// One library for the behavioural deck: the logic and the behavioural core side by side, joined only
// through the deck's bridges. Two Verilated libraries in one ngspice run share symbol names.
module drover_behav #(
    parameter integer O_FS = 170000,
    parameter integer C_FS = 80000,
    parameter integer U_FS = 3226,
    parameter integer V_FS = 3226
) (
    input  [30:0] din,
    output [25:0] dout
);
    drover_cosim logic_part (.din(din[30:15]), .dout(dout[25:9]));
    behav_analog #(.O_FS(O_FS), .C_FS(C_FS), .U_FS(U_FS), .V_FS(V_FS)) core_part (.din(din[14:0]), .dout(dout[8:0]));
endmodule
