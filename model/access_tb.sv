`timescale 1ns/1ps

module access_tb;

    logic        clk = 1'b0, ce = 1'b0, we = 1'b0, lvmode = 1'b0;
    logic [3:0]  address = '0;
    logic [15:0] data = '0;
    wire  [15:0] q;
    real         period, edge_time, longest;
    int          mode;
    int          reads [0:1];

    welltimed_sram dut (.CLK(clk), .CE(ce), .WE(we), .A(address), .D(data), .LVMODE(lvmode), .Q(q));

    // the reads of the whole-macro run: Q starts low, row 15 holds ones and row 0 zeros
    initial begin
        reads[0] = 15;
        reads[1] = 0;
        if (!$value$plusargs("mode=%d", mode)) $fatal(1, "access_tb: no +mode=0 or +mode=1");
        lvmode = mode == 1;
        period = lvmode ? 20.0 : 5.0;
        longest = 0.0;
        #(0.1);
        dut.mem[15] = 16'hffff;
        dut.mem[0] = 16'h0000;
        dut.Q = 16'h0000;

        for (int index = 0; index < 2; index++) begin
            #(period / 2);
            ce = 1'b1;
            address = reads[index];
            #(period / 2);
            clk = 1'b1;
            edge_time = $realtime;
            #(period / 2);
            clk = 1'b0;
            #(period / 2 - 0.1);
            if (q !== (reads[index] == 15 ? 16'hffff : 16'h0000))
                $fatal(1, "access_tb: read %0d of row %0d gave %h", index, reads[index], q);
        end
        $display("access_ns = %.6f", longest);
        $display("pulse_ns = %.6f", dut.pulse_ns(mode));
        $display("pulse_margin = %.6f", dut.margin(mode));
        $display("differential_mv = %.6f", 1e3 * dut.differential_v(mode));
        $finish;
    end

    // each change of Q to the word read is timed from its clock edge
    always @(q) begin
        if (!$isunknown(q) && $realtime - edge_time > longest && $realtime > 1.0) longest = $realtime - edge_time;
    end

endmodule
