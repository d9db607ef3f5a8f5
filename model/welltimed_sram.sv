`timescale 1ns/1ps

module welltimed_sram (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        LVMODE,
    output logic [15:0] Q
);

    localparam int ROWS = 16;
    // differential that the sense amplifier timing was fitted at, and the least that a read trusts
    localparam real REFERENCE_V = 0.1;
    localparam real LEAST_V = 0.1;

    logic [15:0] mem [0:ROWS-1];

    // timing of each mode, index 0 for the 1.2 V mode and 1 for the 0.9 V mode, in ns and V
    real wlen_ns [0:1];
    real wordline_ns [0:1];
    real sense_enable_ns [0:1];
    real bitline_slew [0:1];
    real sense_ns [0:1];
    real regeneration_ns [0:1];
    real write_wordline_ns [0:1];
    real replica_wordline_ns [0:1];
    real replica_flip_ns [0:1];
    real loop_ns [0:1];
    real tcrit_raw_ns [0:1];

    // read: the far cell develops the bitline from the word line until sense enable
    function automatic real differential_v(int mode);
        return bitline_slew[mode] * (sense_enable_ns[mode] - wordline_ns[mode]);
    endfunction

    // the StrongARM latch regenerates from that differential, then the SR latch and Q driver follow
    function automatic real resolve_ns(int mode);
        return sense_ns[mode] + regeneration_ns[mode] * $ln(REFERENCE_V / differential_v(mode));
    endfunction

    function automatic real access_ns(int mode);
        return wlen_ns[mode] + sense_enable_ns[mode] + resolve_ns(mode);
    endfunction

    // Q holds the last read until the earliest latch in the path can move
    function automatic real hold_ns(int mode);
        return wlen_ns[mode] + sense_enable_ns[mode];
    endfunction

    // write: the replica word line rises, the joined cells flip, the loop ends the far word line
    function automatic real pulse_ns(int mode);
        return replica_wordline_ns[mode] + replica_flip_ns[mode] + loop_ns[mode] - write_wordline_ns[mode];
    endfunction

    function automatic real margin(int mode);
        return pulse_ns(mode) / tcrit_raw_ns[mode];
    endfunction

    // parameters, one "name value" a line, "#" starting a comment line
    task automatic load(input string path);
        int file, count;
        logic [21:0] found;
        reg [8*200-1:0] line;
        reg [8*40-1:0] name;
        real value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "welltimed_sram: cannot open the parameter file %0s", path);
        found = 0;
        while ($fgets(line, file)) begin
            name = 0;
            count = $sscanf(line, "%s %f", name, value);
            if (count == 2 && name != "#") found[set(name, value)] = 1'b1;
            else if (count > 0 && name != "#") $fatal(1, "welltimed_sram: unreadable line in %0s: %0s", path, line);
        end
        $fclose(file);
        if (found !== '1) $fatal(1, "welltimed_sram: %0s misses parameters (found %b)", path, found);
    endtask

    function automatic int set(input reg [8*40-1:0] name, input real value);
        reg [8*40-1:0] base;
        int mode;
        base = name >> 32;
        case (name[31:0])
            "_1v2": mode = 0;
            "_0v9": mode = 1;
            default: $fatal(1, "welltimed_sram: parameter %0s names no mode", name);
        endcase
        case (base)
            "wlen_ns": begin wlen_ns[mode] = value; return 2 * 0 + mode; end
            "wordline_ns": begin wordline_ns[mode] = value; return 2 * 1 + mode; end
            "sense_enable_ns": begin sense_enable_ns[mode] = value; return 2 * 2 + mode; end
            "bitline_slew_v_per_ns": begin bitline_slew[mode] = value; return 2 * 3 + mode; end
            "sense_ns": begin sense_ns[mode] = value; return 2 * 4 + mode; end
            "regeneration_ns": begin regeneration_ns[mode] = value; return 2 * 5 + mode; end
            "write_wordline_ns": begin write_wordline_ns[mode] = value; return 2 * 6 + mode; end
            "replica_wordline_ns": begin replica_wordline_ns[mode] = value; return 2 * 7 + mode; end
            "replica_flip_ns": begin replica_flip_ns[mode] = value; return 2 * 8 + mode; end
            "loop_ns": begin loop_ns[mode] = value; return 2 * 9 + mode; end
            "tcrit_raw_ns": begin tcrit_raw_ns[mode] = value; return 2 * 10 + mode; end
        endcase
        $fatal(1, "welltimed_sram: unknown parameter %0s", name);
        return 0;
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("model_params=%s", path)) path = "model/typical.params";
        load(path);
        for (int mode = 0; mode < 2; mode++)
            $display("welltimed_sram %0s mode: access %.4f ns, differential %.1f mV, pulse %.4f ns, margin %.2f",
                     mode ? "0.9 V" : "1.2 V", access_ns(mode), 1e3 * differential_v(mode), pulse_ns(mode),
                     margin(mode));
        Q = 'x;
    end

    // accesses
    int mode;

    always @(posedge CLK) begin
        mode = LVMODE ? 1 : 0;
        if (CE === 1'b1 && WE === 1'b1) begin
            if ($isunknown(A)) begin
                for (int row = 0; row < ROWS; row++) mem[row] = 'x;
            end else if (pulse_ns(mode) > tcrit_raw_ns[mode]) begin
                mem[A] = D;
            end else begin
                $display("welltimed_sram: %t: the pulse of %.4f ns is not longer than T_CRIT-RAW, row %0d kept",
                         $realtime, pulse_ns(mode), A);
            end
        end else if (CE === 1'b1 && WE === 1'b0) begin
            read($isunknown(A) ? 'x : mem[A], mode);
        end else if (CE !== 1'b0) begin
            for (int row = 0; row < ROWS; row++) mem[row] = 'x;
            read('x, mode);
        end
    end

    // Q goes unknown at the hold time and takes the word at the access time, as transport delays
    task read(input logic [15:0] word, input int mode);
        if (differential_v(mode) < LEAST_V) word = 'x;
        Q <= #(hold_ns(mode)) 'x;
        Q <= #(access_ns(mode)) word;
    endtask

endmodule
