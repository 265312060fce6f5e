module hoylen_sar (
  input  logic       clk,
  input  logic       pd,
  input  logic       en,
  input  logic       ab,
  input  logic       cmp,
  output logic       trim,
  output logic       eq,
  output logic       armed,
  output logic [5:0] code,
  output logic       rdy
);

  // ab is not synchronised. It may change only while pd holds every flop in reset, and it
  // is read at the done steps alone, so it is a steady level whenever a flop samples it.

  // while running, step holds the number of the next rising edge plus one (steps 4 to 20
  // for E3 to E19), E0 being the first edge that sees en high. The search starts at step 4,
  // with trim and the first equalising pulse together at E2.
  localparam logic [4:0] IDLE     = 5'd0;
  localparam logic [4:0] FIRST    = 5'd4;
  localparam logic [4:0] LAST_BIT = 5'd15;
  localparam logic [4:0] DONE     = 5'd17;
  localparam logic [4:0] DONE_AB  = 5'd20;
  localparam logic [5:0] MID      = 6'b100000;

  logic       s1, s2, s3;
  logic [4:0] step, step_next;
  logic [5:0] code_next;
  logic       eq_p, eq_n;
  logic       rdy_stored;

  // en synchroniser and edge. s1 holds for at least two edges, so a short en still
  // covers the edge at which the ready flag clears.
  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      s1 <= 1'b0;
      s2 <= 1'b0;
      s3 <= 1'b0;
    end else begin
      s1 <= en | (s1 & ~s2);
      s2 <= s1;
      s3 <= s2;
    end

  // search sequence. A new en edge restarts the search from any step, so that every en
  // seen by a clock edge gets a full search of its own.
  always_comb begin
    step_next = IDLE;
    code_next = code;

    if (s2 && !s3) begin
      step_next = FIRST;
      code_next = MID;
    end else case (step)
      5'd4, 5'd6, 5'd8, 5'd10, 5'd12, 5'd14, 5'd16:
        step_next = step + 5'd1;
      5'd5: begin
        step_next = 5'd6;
        code_next[5] = ~cmp;
        code_next[4] = 1'b1;
      end
      5'd7: begin
        step_next = 5'd8;
        code_next[4] = ~cmp;
        code_next[3] = 1'b1;
      end
      5'd9: begin
        step_next = 5'd10;
        code_next[3] = ~cmp;
        code_next[2] = 1'b1;
      end
      5'd11: begin
        step_next = 5'd12;
        code_next[2] = ~cmp;
        code_next[1] = 1'b1;
      end
      5'd13: begin
        step_next = 5'd14;
        code_next[1] = ~cmp;
        code_next[0] = 1'b1;
      end
      LAST_BIT: begin
        step_next = 5'd16;
        code_next[0] = ~cmp;
      end

      // class AB holds rdy three cycles longer, for 10 nF to settle from either rail
      DONE, 5'd18, 5'd19:
        if (ab)
          step_next = step + 5'd1;

      // idle, done and every spare value
      default:
        step_next = IDLE;
    endcase
  end

  // trim and eq_p follow from the next step alone, so an upset heals in one edge
  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      step <= IDLE;
      code <= MID;
      trim <= 1'b0;
      eq_p <= 1'b0;
    end else begin
      step <= step_next;
      code <= code_next;
      trim <= step_next >= FIRST && step_next <= LAST_BIT;
      eq_p <= !step_next[0] && step_next >= 5'd4 && step_next <= 5'd14;
    end

  // armed rises an edge after the first trim since pd and holds until pd. It lets the
  // class-AB drive run once the search has parked the output, and not while the bias starts.
  always_ff @(posedge clk or posedge pd)
    if (pd)
      armed <= 1'b0;
    else if (trim)
      armed <= 1'b1;

  // eq ends at the falling edge
  always_ff @(negedge clk or posedge pd)
    if (pd)
      eq_n <= 1'b0;
    else
      eq_n <= eq_p;

  assign eq = eq_p & ~eq_n;

  // ready flag, kept low when a restart falls on the done edge
  always_ff @(posedge clk or posedge pd)
    if (pd)
      rdy_stored <= 1'b0;
    else if (s1 && !s2)
      rdy_stored <= 1'b0;
    else if (step == (ab ? DONE_AB : DONE) && !(s2 && !s3))
      rdy_stored <= 1'b1;

  // rdy drops with the raw en, ahead of the synchroniser, and s1 carries the mask on
  // once a short en has fallen. s1 is read here only while en is low, so it can show
  // metastability only after an en pulse that rises and falls within its resolution
  // time. The mask is held until s3 rises, an edge after the flag clears.
  assign rdy = rdy_stored & ~((en | s1) & ~s3);

endmodule
