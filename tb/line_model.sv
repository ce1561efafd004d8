package line_pkg;

    // per-stage delay table, linear in fine, with the coarse cells of the schematic line: a leaf opens
    // only in the selected group, so the cells are even but for band 0 to 1, whose tap t1 is loaded
    typedef struct {
        string name;
        real   stage_ps;     // stage at the minimum code
        real   cell_ps;      // mean coarse cell
        real   span_ps;      // fine span, 31 units
        real   vernier_ps;   // vernier unit on one stage
    } table_t;

    // stage, mean cell and span of the whole-line tables in sizing/tables (make stage-table-full)
    function automatic table_t corner_table(input string name);
        table_t t;
        t.name = name;
        case (name)
            "ss": begin t.stage_ps = 315.8; t.cell_ps = 107.8; t.span_ps = 169.8; end
            "ff": begin t.stage_ps = 180.0; t.cell_ps = 59.2;  t.span_ps = 113.2; end
            default: begin t.stage_ps = 233.5; t.cell_ps = 76.2; t.span_ps = 135.0; end
        endcase
        t.vernier_ps = t.span_ps / 31.0;
        return t;
    endfunction

    // start of band k in mean coarse cells, from the same typical table
    function automatic real band_start(input logic [3:0] band);
        case (band)
            0: return 0.000;  1: return 1.337;  2: return 2.312;  3: return 3.288;
            4: return 4.264;  5: return 5.240;  6: return 6.216;  7: return 7.192;
            8: return 8.168;  9: return 9.144;  10: return 10.120;  11: return 11.096;
            12: return 12.072;  13: return 13.048;  14: return 14.024;  default: return 15.000;
        endcase
    endfunction

    // 0 to 360 degree delay of the four stages, binary code
    function automatic real length_ps(input table_t t, input logic [8:0] code_bin,
                                      input int vernier_count);
        return 4.0 * (t.stage_ps + band_start(code_bin[8:5]) * t.cell_ps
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
    input  logic       line_en,
    output logic       pd_late,
    output logic       h90,
    output logic       h270,
    output logic       t90,
    output logic       t270
);

    import line_pkg::*;

    table_t table_now;
    real    period_ps;
    real    detector_offset_ps;
    real    gate_delay_ps;
    real    length_now_ps;

    // duty of ph90, ph180, ph270 and ph360; pulses widen along the line
    real    tap_duty [4];

    // counts samples down to one that is read inverted, none when negative
    int     invert_after;
    int     samples;

    initial begin
        table_now = corner_table("tt");
        period_ps = 2222.0;
        detector_offset_ps = 0.0;
        gate_delay_ps = 100.0;
        for (int k = 0; k < 4; k++) tap_duty[k] = 0.5;
        invert_after = -1;
        samples = 0;
        pd_late = 1'b1;
        h90 = 1'b0;
        h270 = 1'b0;
        t90 = 1'b0;
        t270 = 1'b0;
    end

    always_comb length_now_ps = length_ps(table_now, {gray2bin(code[8:5]), code[4:0]},
                                          int'(vernier[0]) + int'(vernier[1])
                                          + int'(vernier[2]) + int'(vernier[3]));

    // The samplers fire once in the middle of an update, after codecap and the
    // stage registers have taken the code of the last clock edge. They hold
    // their outputs while pd_en is low, and while the line is held, which
    // leaves them no edge.
    always @(negedge clk) begin
        if (pd_en && line_en) begin
            real x, a, b, c;
            logic late;

            // detector, 360 degrees against the next 0 degree edge
            x = wrap(length_now_ps - detector_offset_ps, period_ps);
            late = !(x > period_ps - tap_duty[3] * period_ps && x < period_ps);
            if (invert_after == 0) late = !late;
            if (invert_after >= 0) invert_after--;
            pd_late <= late;
            samples++;

            // ph90 and ph270 at the gated 0 degree edge
            h90 <= wrap(gate_delay_ps - 0.25 * length_now_ps, period_ps) < tap_duty[0] * period_ps;
            h270 <= wrap(gate_delay_ps - 0.75 * length_now_ps, period_ps) < tap_duty[2] * period_ps;

            // rising ph90 and ph270 edges between a rising 0 and the next 180
            a = wrap(0.5 * length_now_ps, period_ps);
            b = wrap(0.25 * length_now_ps, period_ps);
            c = wrap(0.75 * length_now_ps, period_ps);
            t90 <= b > 0.0 && b <= a;
            t270 <= c > 0.0 && c <= a;
        end
    end

endmodule

// every change of the coarse code by more than one step must fall in an
// update with the line held from the edge before it to the edge after it,
// and the edge that releases the line must leave the code alone
module jump_check (
    input  logic       clk,
    input  logic [8:0] code,
    input  logic       line_en
);

    import line_pkg::*;

    int         changes = 0;
    int         jumps = 0;
    int         errors = 0;
    int         errors_total = 0;
    logic [8:0] code_seen = '0;
    logic       line_en_seen = 1'b0;
    bit         started = 1'b0;

    function automatic int distance(input logic [3:0] a, input logic [3:0] b);
        int d = int'(gray2bin(a)) - int'(gray2bin(b));
        return d < 0 ? -d : d;
    endfunction

    always @(posedge clk) begin
        #1;
        if (started && !$isunknown(code) && !$isunknown(code_seen) && code != code_seen) begin
            bit bad;
            changes++;
            bad = line_en && !line_en_seen;
            if (distance(code[8:5], code_seen[8:5]) > 1) begin
                jumps++;
                if (line_en_seen || line_en) bad = 1'b1;
            end
            if (bad) begin
                errors++;
                errors_total++;
                if (errors <= 4)
                    $display("  jump check: coarse %0d -> %0d with line_en %0b then %0b at %0t",
                             gray2bin(code_seen[8:5]), gray2bin(code[8:5]), line_en_seen, line_en, $time);
            end
        end
        started = 1'b1;
        code_seen = code;
        line_en_seen = line_en;
    end

    function automatic void clear();
        changes = 0;
        jumps = 0;
        errors = 0;
    endfunction

    function automatic string text();
        return $sformatf("jump check %0d errors in %0d code changes (%0d held jumps)", errors, changes, jumps);
    endfunction

endmodule
