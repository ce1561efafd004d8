`timescale 1ps/1ps

// One library for the behavioural deck: the logic and the behavioural core side by side, joined only
// through the deck's bridges. Two Verilated libraries in one ngspice run share symbol names.
module drover_behav (
    input  [30:0] din,
    output [25:0] dout
);
    drover_cosim logic_part (.din(din[30:15]), .dout(dout[25:9]));
    behav_analog core_part (.din(din[14:0]), .dout(dout[8:0]));
endmodule
