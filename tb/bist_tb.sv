`timescale 1ns/1ps

module bist_tb;

  localparam int OPS = 2 * 10 * 16;
  localparam int EXPECTED_CYCLES = OPS + 4;
  localparam int WATCHDOG_CYCLES = 4 * EXPECTED_CYCLES;
  localparam int SHOWN = 5;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        lvmode = 1'b0;
  logic        ce, we, busy, done, pass, fail;
  logic [3:0]  addr, fail_addr;
  logic [15:0] wdata, q;

  realtime half_period = 2.5;
  int      failures = 0;

  logic        march_we   [OPS];
  logic [3:0]  march_addr [OPS];
  logic [15:0] march_data [OPS];

  logic stuck = 1'b0;
  int   stuck_row, stuck_bit;
  logic stuck_value;
  int   upset_bit = -1;

  march_bist bist (
      .clk, .rst_n, .start, .ce, .we, .addr, .wdata, .rdata(q),
      .busy, .done, .pass, .fail, .fail_addr
  );

  welltimed_sram dut (
      .CLK(clk), .CE(ce), .WE(we), .A(addr), .D(wdata), .LVMODE(lvmode), .Q(q)
  );

  always #(half_period) clk = ~clk;

  // Icarus cannot force a word of an unpacked array, so the bit is put back whenever its word
  // changes, in the same time step as the write and so before any later read.
  always @(dut.mem[stuck_row] or stuck)
    if (stuck && dut.mem[stuck_row][stuck_bit] !== stuck_value)
      dut.mem[stuck_row][stuck_bit] = stuck_value;

  // march C- reference, reads carrying their expected word
  int march_count = 0;

  function automatic void add(input logic write, input int row, input logic [15:0] word);
    march_we[march_count]   = write;
    march_addr[march_count] = row[3:0];
    march_data[march_count] = word;
    march_count++;
  endfunction

  function automatic void build_reference();
    logic [15:0] zero;
    for (int background = 0; background < 2; background++) begin
      zero = background ? 16'h5555 : 16'h0000;
      for (int row = 0; row < 16; row++)
        add(1'b1, row, zero);
      for (int row = 0; row < 16; row++) begin
        add(1'b0, row, zero);
        add(1'b1, row, ~zero);
      end
      for (int row = 0; row < 16; row++) begin
        add(1'b0, row, ~zero);
        add(1'b1, row, zero);
      end
      for (int row = 15; row >= 0; row--) begin
        add(1'b0, row, zero);
        add(1'b1, row, ~zero);
      end
      for (int row = 15; row >= 0; row--) begin
        add(1'b0, row, ~zero);
        add(1'b1, row, zero);
      end
      for (int row = 0; row < 16; row++)
        add(1'b0, row, zero);
    end
    if (march_count != OPS)
      $fatal(1, "bist_tb: reference holds %0d operations, not %0d", march_count, OPS);
  endfunction

  function automatic void check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("bist_tb: FAIL %s", what);
    end
  endfunction

  task automatic reset_bist();
    @(negedge clk) rst_n = 1'b0;
    repeat (2) @(negedge clk);
    check({ce, we, addr, wdata, busy, done, pass, fail, fail_addr} === '0,
          $sformatf("outputs not all 0 in reset (ce %b we %b addr %h wdata %h busy %b done %b pass %b fail %b fail_addr %h)",
                    ce, we, addr, wdata, busy, done, pass, fail, fail_addr));
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
  endtask

  task automatic run_march(input string label, input bit faulty, input int row);
    int cycles = 0;
    int index = 0;
    int wrong = 0;
    int gaps = 0;

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;

    // access sequence, one check a cycle
    while (done !== 1'b1) begin
      if (cycles == WATCHDOG_CYCLES)
        $fatal(1, "bist_tb: %s: no done within %0d cycles", label, WATCHDOG_CYCLES);
      check(busy === 1'b1, $sformatf("%s: busy %b at cycle %0d", label, busy, cycles));
      if (ce === 1'b1 && index < OPS) begin
        if (upset_bit >= 0 && index == OPS - 16)
          dut.mem[15][upset_bit] = ~dut.mem[15][upset_bit];
        if ({we, addr, wdata} !== {march_we[index], march_addr[index], march_data[index]}) begin
          wrong++;
          failures++;
          if (wrong <= SHOWN)
            $display("bist_tb: FAIL %s: operation %0d at cycle %0d is we %b addr %h wdata %h, expected we %b addr %h wdata %h",
                     label, index, cycles, we, addr, wdata, march_we[index], march_addr[index], march_data[index]);
        end
        index++;
      end else if (ce !== 1'b0) begin
        check(1'b0, $sformatf("%s: ce %b at cycle %0d after operation %0d", label, ce, cycles, index));
      end else if (index > 0 && index < OPS) begin
        gaps++;
        failures++;
        if (gaps <= SHOWN)
          $display("bist_tb: FAIL %s: idle cycle %0d after operation %0d", label, cycles, index);
      end
      @(negedge clk) cycles++;
    end

    check(index == OPS, $sformatf("%s: %0d operations, expected %0d", label, index, OPS));
    check(cycles <= EXPECTED_CYCLES, $sformatf("%s: done after %0d cycles, expected at most %0d",
                                               label, cycles, EXPECTED_CYCLES));
    check(busy === 1'b0 && ce === 1'b0, $sformatf("%s: busy %b ce %b with done", label, busy, ce));
    if (faulty)
      check(pass === 1'b0 && fail === 1'b1 && fail_addr === row[3:0],
            $sformatf("%s: pass %b fail %b fail_addr %h, expected a fail at row %h",
                      label, pass, fail, fail_addr, row[3:0]));
    else
      check(pass === 1'b1 && fail === 1'b0, $sformatf("%s: pass %b fail %b", label, pass, fail));
    $display("bist_tb: %s: %0d cycles, pass %b fail %b fail_addr %h", label, cycles, pass, fail, fail_addr);
  endtask

  task automatic run_stuck(input string mode, input int row, input int column, input logic value);
    stuck_row   = row;
    stuck_bit   = column;
    stuck_value = value;
    stuck       = 1'b1;
    run_march($sformatf("%s, row %0d bit %0d stuck at %b", mode, row, column, value), 1'b1, row);
    stuck = 1'b0;
  endtask

  // Row 15 is upset after its last write, so only the final read of the march sees it and the
  // result must wait for that compare.
  task automatic run_upset(input string mode, input int column);
    upset_bit = column;
    run_march($sformatf("%s, row 15 bit %0d upset before the last element", mode, column), 1'b1, 15);
    upset_bit = -1;
  endtask

  // one mode: a good run, two stuck bits, an upset before the last element, and a rerun
  task automatic run_mode(input string mode, input logic low_voltage, input realtime half,
                          input int row1, input int column1, input logic value1,
                          input int row2, input int column2, input logic value2, input int upset);
    lvmode      = low_voltage;
    half_period = half;
    reset_bist();
    run_march(mode, 1'b0, 0);
    run_stuck(mode, row1, column1, value1);
    run_stuck(mode, row2, column2, value2);
    run_upset(mode, upset);
    run_march({mode, ", rerun"}, 1'b0, 0);
  endtask

  initial begin
    build_reference();
    #1 rst_n = 1'b0;

    run_mode("1.2 V mode", 1'b0, 2.5, 9, 6, 1'b1, 2, 15, 1'b0, 8);
    run_mode("0.9 V mode", 1'b1, 10.0, 13, 0, 1'b0, 4, 11, 1'b1, 1);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
