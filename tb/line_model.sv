package line_pkg;

    // per-stage delay table, linear in coarse and fine
    typedef struct {
        string name;
        real   stage_ps;     // stage at the minimum code
        real   cell_ps;      // coarse cell
        real   span_ps;      // fine span, 31 units
        real   vernier_ps;   // vernier unit on one stage
    } table_t;

    function automatic table_t corner_table(input string name);
        table_t t;
        t.name = name;
        case (name)
            "ss": begin t.stage_ps = 350.0; t.cell_ps = 170.0; t.span_ps = 1.15 * 170.0; end
            "ff": begin t.stage_ps = 110.0; t.cell_ps = 55.0;  t.span_ps = 1.30 * 55.0;  end
            default: begin t.stage_ps = 170.0; t.cell_ps = 80.0; t.span_ps = 1.20 * 80.0; end
        endcase
        t.vernier_ps = t.span_ps / 31.0;
        return t;
    endfunction

    // 0 to 360 degree delay of the four stages, binary code
    function automatic real length_ps(input table_t t, input logic [8:0] code_bin,
                                      input int vernier_count);
        return 4.0 * (t.stage_ps + real'(code_bin[8:5]) * t.cell_ps
                      + real'(code_bin[4:0]) * t.span_ps / 31.0)
               + real'(vernier_count) * t.vernier_ps;
    endfunction

    function automatic real lsb_ps(input table_t t);
        return 4.0 * t.span_ps / 31.0;
    endfunction

    function automatic logic [3:0] gray2bin(input logic [3:0] g);
        logic [3:0] b;
        b[3] = g[3];
        for (int i = 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
        return b;
    endfunction

    function automatic real wrap(input real x, input real period);
        return x - period * $floor(x / period);
    endfunction

endpackage

module line_model (
    input  logic       clk,
    input  logic [8:0] code,
    input  logic [3:0] vernier,
    input  logic       pd_en,
    output logic       pd_late,
    output logic       h90,
    output logic       h270
);

    import line_pkg::*;

    table_t table_now;
    real    period_ps;
    real    duty;
    real    detector_offset_ps;
    real    length_now_ps;

    initial begin
        table_now = corner_table("tt");
        period_ps = 2222.0;
        duty = 0.5;
        detector_offset_ps = 0.0;
        pd_late = 1'b1;
        h90 = 1'b0;
        h270 = 1'b0;
    end

    always_comb length_now_ps = length_ps(table_now, {gray2bin(code[8:5]), code[4:0]},
                                          int'(vernier[0]) + int'(vernier[1])
                                          + int'(vernier[2]) + int'(vernier[3]));

    // The samplers fire once in the middle of an update, after codecap and the
    // stage registers have taken the code of the last clock edge, and hold
    // their outputs while pd_en is low.
    always @(negedge clk) begin
        real high_ps;
        high_ps = duty * period_ps;
        if (pd_en) begin
            real x;
            x = wrap(length_now_ps - detector_offset_ps, period_ps);
            pd_late <= !(x > period_ps - high_ps && x < period_ps);
            h90 <= wrap(-0.25 * length_now_ps, period_ps) < high_ps;
            h270 <= wrap(-0.75 * length_now_ps, period_ps) < high_ps;
        end
    end

endmodule
