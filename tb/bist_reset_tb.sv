`timescale 1ns/1ps

module bist_reset_tb;

  localparam int WIDTH = 30;

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic        start = 1'bx;
  logic [15:0] rdata = 16'bx;
  logic        ce, we, busy, done, pass, fail;
  logic [3:0]  addr, fail_addr;
  logic [15:0] wdata;

  logic [WIDTH-1:0] outputs, unknown = '0;

  march_bist bist (.clk, .rst_n, .start, .ce, .we, .addr, .wdata, .rdata, .busy, .done, .pass, .fail, .fail_addr);

  assign outputs = {ce, we, addr, wdata, busy, done, pass, fail, fail_addr};

  // Each output bit is counted once, however many samples find it unknown.
  task automatic sample(input string when);
    logic [WIDTH-1:0] found;
    for (int i = 0; i < WIDTH; i++) found[i] = (outputs[i] === 1'bx) || (outputs[i] === 1'bz);
    if (found != '0) $display("bist_reset_tb: unknown outputs %b %s", found, when);
    unknown |= found;
  endtask

  initial begin
    // inputs unknown
    #1 rst_n = 1'b0;
    #1 sample("with reset low and every input unknown");

    // inputs driven, reset still low
    clk   = 1'b0;
    start = 1'b0;
    rdata = 16'h0000;
    #1 sample("with reset low and the inputs driven");
    repeat (3) begin
      #2.5 clk = 1'b1;
      #1 sample("after a clock edge with reset low");
      #1.5 clk = 1'b0;
    end

    // reset released, idle
    #1 rst_n = 1'b1;
    repeat (3) begin
      #1.5 clk = 1'b1;
      #1 sample("after a clock edge with reset released");
      #2.5 clk = 1'b0;
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
