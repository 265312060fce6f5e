`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 1000.0;
  localparam real SETTLE = 1.0;

  logic clk = 1'b0;
  logic pd;
  logic en;
  logic ab;
  logic cmp;
  wire trim, eq, armed, rdy;
  wire [5:0] code;

  hoylen_sar dut (
    .clk(clk), .pd(pd), .en(en), .ab(ab), .cmp(cmp),
    .trim(trim), .eq(eq), .armed(armed), .code(code), .rdy(rdy)
  );

  always #(PERIOD / 2) clk = ~clk;

  bit searching = 1'b0;

  always @(code, trim, searching)
    if (searching)
      cmp = trim && code > 6'd41;
    else if (pd === 1'b0)
      cmp = 1'b0;

  int trim_rises = 0;

  always @(posedge trim)
    trim_rises++;

  int unknown_outputs = 0;
  int stuck_states = 0;
  int samples = 0;

  // one count for every output bit that is not 0 or 1
  task automatic sample(input string when);
    logic [9:0] outputs;
    outputs = {trim, eq, armed, rdy, code};
    samples++;
    for (int i = 0; i < 10; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown_outputs++;
        $display("unknown output bit %0d of {trim, eq, armed, rdy, code} = %b, %0s", i, outputs, when);
      end
  endtask

  task automatic sample_edges(input int count, input string when);
    repeat (count) begin
      @(posedge clk);
      #(SETTLE);
      sample(when);
      @(negedge clk);
      #(SETTLE);
      sample(when);
    end
  endtask

  // one search with a fixed comparator, so that the outputs are seen in use
  task automatic search(input string when);
    searching = 1'b1;
    en = 1'b1;
    sample_edges(22, when);
    searching = 1'b0;
    en = 1'b0;
    if (trim_rises != 1) begin
      $display("reset_tb: trim rose %0d times in the search, expected once", trim_rises);
      $fatal(1);
    end
    trim_rises = 0;
    sample_edges(4, "after the search");
  endtask

`ifndef GATES
  // every spare value of the step register, forced between edges. At ab = 0 the class AB
  // done step is a spare value too.
  localparam logic [4:0] IDLE = 5'd0;
  localparam logic [4:0] SETTLE_STEP = 5'd4;
  localparam logic [4:0] DONE = 5'd17;
  localparam logic [4:0] DONE_AB = 5'd20;

  logic [4:0] forced_step;

  task automatic force_spare_steps;
    for (int value = 0; value < 32; value++)
      if (value != IDLE && (value < SETTLE_STEP || value > (ab ? DONE_AB : DONE))) begin
        @(negedge clk);
        forced_step = value[4:0];
        force dut.step = forced_step;
        #(SETTLE);
        release dut.step;
        #(SETTLE);
        if (dut.step !== value[4:0]) begin
          stuck_states++;
          $display("step %0d could not be forced", value);
        end

        @(posedge clk);
        #(SETTLE);
        sample($sformatf("after step %0d was forced", value));
        if (dut.step !== IDLE || trim !== 1'b0 || eq !== 1'b0) begin
          stuck_states++;
          $display("step %0d went to step %0d with trim %b and eq %b, not to idle",
                   value, dut.step, trim, eq);
        end

        @(posedge clk);
        #(SETTLE);
        if (dut.step !== IDLE || trim !== 1'b0 || eq !== 1'b0) begin
          stuck_states++;
          $display("step %0d left idle an edge later", value);
        end
      end
  endtask
`endif

  initial begin
    // power-up with pd high, en, ab and cmp undefined
    pd = 1'bx;
    en = 1'bx;
    ab = 1'bx;
    cmp = 1'bx;
    #(SETTLE);
    pd = 1'b1;
    #(SETTLE);
    sample("pd high before the first clock edge");
    sample_edges(3, "pd high, en, ab and cmp unknown");

    // released mid-cycle with en and ab low, cmp held low by the comparator while trim is low
    @(negedge clk);
    #(PERIOD / 4);
    en = 1'b0;
    ab = 1'b0;
    cmp = 1'b0;
    #(SETTLE);
    sample("en, ab and cmp low under pd");
    pd = 1'b0;
    #(SETTLE);
    sample("pd just fallen");
    sample_edges(25, "idle after reset");

    search("during a search at ab = 0");
`ifndef GATES
    force_spare_steps;
`endif

    // class AB, set under pd
    @(negedge clk);
    pd = 1'b1;
    #(SETTLE);
    ab = 1'b1;
    sample("ab set under pd");
    #(PERIOD / 4);
    pd = 1'b0;
    #(SETTLE);
    sample("pd fallen at ab = 1");
    sample_edges(3, "idle at ab = 1");
    search("during a search at ab = 1");
`ifndef GATES
    force_spare_steps;
`endif

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("stuck_states = %0d", stuck_states);
    $finish;
  end

endmodule
