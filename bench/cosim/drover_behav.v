`timescale 1ps/1ps

// One library for the behavioural deck: the logic and the behavioural core side by side, joined only
// through the deck's bridges. Two Verilated libraries in one ngspice run share symbol names.
module drover_behav #(
    parameter bit CLOSED = 1'b0,
    parameter bit AVG128 = 1'b0,
    parameter bit PRELOAD_EN = 1'b1,
    parameter integer PRELOAD = 0,
    parameter integer STOP_AFTER_LOCK = 0,
    parameter bit PRESET = 1'b0,
    parameter integer O_FS = 170000,
    parameter integer C_FS = 80000,
    parameter integer U_FS = 3226,
    parameter integer V_FS = 3226
) (
    input  [23:0] din,
    output [28:0] dout
);
    drover_cosim #(.CLOSED(CLOSED), .AVG128(AVG128), .PRELOAD_EN(PRELOAD_EN), .PRELOAD(PRELOAD),
                   .STOP_AFTER_LOCK(STOP_AFTER_LOCK), .PRESET(PRESET))
        logic_part (.din(din[23:16]), .dout(dout[28:11]));
    behav_analog #(.O_FS(O_FS), .C_FS(C_FS), .U_FS(U_FS), .V_FS(V_FS)) core_part (.din(din[15:0]), .dout(dout[10:0]));
endmodule
