module march_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        ce, we,
    output logic [3:0]  addr,
    output logic [15:0] wdata,
    input  logic [15:0] rdata,
    output logic        busy, done, pass, fail,
    output logic [3:0]  fail_addr
);

  localparam logic [2:0] LAST_ELEMENT = 3'd5;

  logic        running;
  logic [1:0]  drain;
  logic        background;
  logic [2:0]  element;
  logic        phase;
  logic [3:0]  count;

  logic        down, two_ops, op_write, polarity, element_end, last_op;
  logic [2:0]  next_element;
  logic [3:0]  op_addr;
  logic [15:0] op_data;

  logic        check_issued, check_ready;
  logic [3:0]  addr_issued, addr_ready;
  logic [15:0] expect_issued, expect_ready, rdata_q;
  logic        mismatch, failed;

  // current march operation
  always_comb begin
    down     = (element == 3'd3) || (element == 3'd4);
    two_ops  = (element != 3'd0) && (element != LAST_ELEMENT);
    op_write = (element == 3'd0) || (two_ops && phase);
    case (element)
      3'd1, 3'd3: polarity = phase;
      3'd2, 3'd4: polarity = ~phase;
      default:    polarity = 1'b0;
    endcase
    op_addr = down ? ~count : count;
    op_data = {8{1'b0, background}} ^ {16{polarity}};

    element_end  = (count == 4'hf) && (!two_ops || phase);
    next_element = (element == LAST_ELEMENT) ? 3'd0 : element + 3'd1;
    last_op      = background && element_end && (next_element == 3'd0);
  end

  // control
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy    <= 1'b0;
      done    <= 1'b0;
      pass    <= 1'b0;
      fail    <= 1'b0;
      running <= 1'b0;
      drain   <= 2'd0;
    end else if (start && !busy) begin
      busy    <= 1'b1;
      done    <= 1'b0;
      pass    <= 1'b0;
      fail    <= 1'b0;
      running <= 1'b1;
    end else if (running) begin
      // the last read is compared three edges after it is issued
      if (last_op) begin
        running <= 1'b0;
        drain   <= 2'd3;
      end
    end else if (busy) begin
      if (drain == 2'd0) begin
        busy <= 1'b0;
        done <= 1'b1;
        pass <= !failed;
        fail <= failed;
      end else begin
        drain <= drain - 2'd1;
      end
    end
  end

  // march sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      background <= 1'b0;
      element    <= 3'd0;
      phase      <= 1'b0;
      count      <= 4'd0;
    end else if (!running) begin
      background <= 1'b0;
      element    <= 3'd0;
      phase      <= 1'b0;
      count      <= 4'd0;
    end else if (two_ops && !phase) begin
      phase <= 1'b1;
    end else begin
      phase <= 1'b0;
      count <= count + 4'd1;
      if (element_end) begin
        element <= next_element;
        if (next_element == 3'd0) background <= ~background;
      end
    end
  end

  // macro pins
  // A read drives the word it expects back on wdata, which the macro ignores on a read, so the
  // output register doubles as the first stage of the compare pipeline.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ce    <= 1'b0;
      we    <= 1'b0;
      addr  <= 4'd0;
      wdata <= 16'd0;
    end else if (running) begin
      ce    <= 1'b1;
      we    <= op_write;
      addr  <= op_addr;
      wdata <= op_data;
    end else begin
      ce    <= 1'b0;
      we    <= 1'b0;
      addr  <= 4'd0;
      wdata <= 16'd0;
    end
  end

  // compare pipeline
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check_issued <= 1'b0;
      check_ready  <= 1'b0;
    end else begin
      check_issued <= ce && !we;
      check_ready  <= check_issued;
    end
  end

  always_ff @(posedge clk) begin
    addr_issued   <= addr;
    expect_issued <= wdata;
    addr_ready    <= addr_issued;
    expect_ready  <= expect_issued;
    rdata_q       <= rdata;
  end

  // An unknown read word leaves mismatch unknown rather than taking it as a match, so a
  // simulation carries it through to pass and fail.
  assign mismatch = check_ready && (rdata_q != expect_ready);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      failed    <= 1'b0;
      fail_addr <= 4'd0;
    end else if (start && !busy) begin
      failed    <= 1'b0;
      fail_addr <= 4'd0;
    end else begin
      failed <= failed || mismatch;
      if (mismatch && !failed) fail_addr <= addr_ready;
    end
  end

endmodule
