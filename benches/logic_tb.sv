`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 1000.0;
  localparam real SETTLE = 0.001;
  localparam real SLACK = 0.0005;
  localparam logic [5:0] MID = 6'b100000;
  localparam int EVENTS = 64;
  localparam int MESSAGES = 60;

  // edges counted from E0, the first to see en
  localparam real TRIM_UP = 2.0;
  localparam real TRIM_DOWN = 14.0;
  localparam real FIRST_EQ = 2.0;
  localparam real DONE = 16.0;
  localparam real DONE_AB = 19.0;

  logic clk = 1'b0;
  logic pd;
  logic en;
  logic ab;
  logic cmp;
  logic trim, eq, armed, rdy;
  logic [5:0] code;

  hoylen_sar dut (
    .clk(clk), .pd(pd), .en(en), .ab(ab), .cmp(cmp),
    .trim(trim), .eq(eq), .armed(armed), .code(code), .rdy(rdy)
  );

  always #(PERIOD / 2) clk = ~clk;

  // comparator, as the model computes it
  real start_mv = 0.0;
  real step_mv = 0.0;

  always @(trim, eq, code, start_mv, step_mv)
    if (trim !== 1'b1 || eq !== 1'b0 || ^code === 1'bx)
      cmp = 1'bx;
    else
      cmp = (start_mv + step_mv * ($itor(code) - 32.0) - step_mv / 2.0) > 0.0;

  // failures
  int failures = 0;
  int cases = 0;
  int case_number = 0;
  reg [8*40:1] label;

  task automatic fail(input string what);
    failures++;
    if (failures <= MESSAGES)
      $display("case %0d (%0s) at %0.3f ns: %0s", case_number, label, $realtime, what);
  endtask

  function automatic bit same_time(input real a, input real b);
    return a - b < SLACK && b - a < SLACK;
  endfunction

  // event log of the outputs, cleared by each case
  real trim_up[EVENTS], trim_down[EVENTS], eq_up[EVENTS], eq_down[EVENTS];
  real rdy_up[EVENTS], rdy_down[EVENTS], code_change[EVENTS];
  int trim_ups, trim_downs, eq_ups, eq_downs, rdy_ups, rdy_downs, code_changes;

  task automatic clear_log;
    trim_ups = 0;
    trim_downs = 0;
    eq_ups = 0;
    eq_downs = 0;
    rdy_ups = 0;
    rdy_downs = 0;
    code_changes = 0;
  endtask

  always @(trim)
    if (trim === 1'b1) begin
      if (trim_ups < EVENTS) trim_up[trim_ups] = $realtime;
      trim_ups++;
    end else begin
      if (trim_downs < EVENTS) trim_down[trim_downs] = $realtime;
      trim_downs++;
    end

  always @(eq)
    if (eq === 1'b1) begin
      if (eq_ups < EVENTS) eq_up[eq_ups] = $realtime;
      eq_ups++;
    end else begin
      if (eq_downs < EVENTS) eq_down[eq_downs] = $realtime;
      eq_downs++;
    end

  // every change of rdy is logged, zero-width glitches included
  always @(rdy)
    if (rdy === 1'b1) begin
      if (armed !== 1'b1) fail("rdy rose with armed low");
      if (rdy_ups < EVENTS) rdy_up[rdy_ups] = $realtime;
      rdy_ups++;
    end else begin
      if (rdy_downs < EVENTS) rdy_down[rdy_downs] = $realtime;
      rdy_downs++;
    end

  always @(code) begin
    if (code_changes < EVENTS) code_change[code_changes] = $realtime;
    code_changes++;
  end

  // no unknown output once the first reset is applied
  bit watching = 1'b0;

  always @(trim, eq, armed, rdy, code, watching)
    if (watching && ^{trim, eq, armed, rdy, code} === 1'bx)
      fail("an output is unknown");

  // outputs just after pd rises
  task automatic expect_reset;
    #(SETTLE);
    if (trim !== 1'b0 || eq !== 1'b0 || armed !== 1'b0 || rdy !== 1'b0 || code !== MID)
      fail($sformatf("pd did not reset the outputs at once (trim %b, eq %b, armed %b, rdy %b, code %b)",
                     trim, eq, armed, rdy, code));
  endtask

  task automatic wait_until(input real time_ns);
    if (time_ns > $realtime)
      #(time_ns - $realtime);
  endtask

  // no event of a signal after a time
  task automatic expect_quiet(input real after);
    for (int i = 0; i < trim_ups && i < EVENTS; i++)
      if (trim_up[i] > after + SLACK) fail($sformatf("trim rose at %0.3f ns", trim_up[i]));
    for (int i = 0; i < eq_ups && i < EVENTS; i++)
      if (eq_up[i] > after + SLACK) fail($sformatf("eq rose at %0.3f ns", eq_up[i]));
    for (int i = 0; i < rdy_ups && i < EVENTS; i++)
      if (rdy_up[i] > after + SLACK) fail($sformatf("rdy rose at %0.3f ns", rdy_up[i]));
    for (int i = 0; i < code_changes && i < EVENTS; i++)
      if (code_change[i] > after + SLACK)
        fail($sformatf("code changed at %0.3f ns", code_change[i]));
  endtask

  // expected event times, built by each check
  real want_up[EVENTS], want_down[EVENTS];
  int want_ups, want_downs;

  task automatic clear_wants;
    want_ups = 0;
    want_downs = 0;
  endtask

  task automatic want_rise(input real up);
    want_up[want_ups] = up;
    want_ups++;
  endtask

  task automatic want_fall(input real down);
    want_down[want_downs] = down;
    want_downs++;
  endtask

  task automatic want(input real up, input real down);
    want_rise(up);
    want_fall(down);
  endtask

  function automatic real logged(input string name, input bit rising, input int i);
    if (name == "trim")
      return rising ? trim_up[i] : trim_down[i];
    if (name == "eq")
      return rising ? eq_up[i] : eq_down[i];
    return rising ? rdy_up[i] : rdy_down[i];
  endfunction

  task automatic compare(input string name);
    int ups, downs;
    real found;
    ups = name == "trim" ? trim_ups : name == "eq" ? eq_ups : rdy_ups;
    downs = name == "trim" ? trim_downs : name == "eq" ? eq_downs : rdy_downs;
    if (ups != want_ups || downs != want_downs)
      fail($sformatf("%0s rose %0d and fell %0d times, expected %0d and %0d", name, ups, downs,
                     want_ups, want_downs));
    for (int i = 0; i < want_ups && i < ups && i < EVENTS; i++) begin
      found = logged(name, 1'b1, i);
      if (!same_time(found, want_up[i]))
        fail($sformatf("%0s rose at %0.3f ns, expected %0.3f ns", name, found, want_up[i]));
    end
    for (int i = 0; i < want_downs && i < downs && i < EVENTS; i++) begin
      found = logged(name, 1'b0, i);
      if (!same_time(found, want_down[i]))
        fail($sformatf("%0s fell at %0.3f ns, expected %0.3f ns", name, found, want_down[i]));
    end
  endtask

  // search whose en was first seen at the edge e0, restarting one begun at first (the same
  // edge for a plain search) by an en that rose again at second; rdy may fall only at
  // low_from and at second
  task automatic check_search(input real first, input real e0, input real second,
                              input real low_from, input logic [5:0] expected);
    real done;
    done = (ab === 1'b1 ? DONE_AB : DONE) * PERIOD;

    clear_wants;
    if (first == e0)
      want(e0 + TRIM_UP * PERIOD, e0 + TRIM_DOWN * PERIOD);
    else if (e0 + TRIM_UP * PERIOD <= first + TRIM_DOWN * PERIOD)
      want(first + TRIM_UP * PERIOD, e0 + TRIM_DOWN * PERIOD);
    else begin
      want(first + TRIM_UP * PERIOD, first + TRIM_DOWN * PERIOD);
      want(e0 + TRIM_UP * PERIOD, e0 + TRIM_DOWN * PERIOD);
    end
    compare("trim");

    clear_wants;
    for (int i = 0; i < 6 && first + (FIRST_EQ + 2 * i) * PERIOD < e0 + TRIM_UP * PERIOD - SLACK; i++)
      want(first + (FIRST_EQ + 2 * i) * PERIOD, first + (FIRST_EQ + 0.5 + 2 * i) * PERIOD);
    for (int i = 0; i < 6; i++)
      want(e0 + (FIRST_EQ + 2 * i) * PERIOD, e0 + (FIRST_EQ + 0.5 + 2 * i) * PERIOD);
    compare("eq");

    // a restart after the first search's done edge sees rdy rise and fall with the second en
    clear_wants;
    if (low_from >= 0.0)
      want_fall(low_from);
    if (first != e0 && first + done < second - SLACK)
      want(first + done, second);
    want_rise(e0 + done);
    compare("rdy");

    for (int i = 0; i < code_changes && i < EVENTS; i++)
      if (code_change[i] < first + TRIM_UP * PERIOD - SLACK
          || code_change[i] > e0 + TRIM_DOWN * PERIOD + SLACK)
        fail($sformatf("code changed at %0.3f ns, outside the search", code_change[i]));
    if (code !== expected)
      fail($sformatf("code %0d, the model gives %0d", code, expected));
  endtask

  // en rises en_delay after a rising edge and stays high for en_width, or until the search
  // is over if en_width is 0. pd rises pd_at after en, for pd_width, and a restart raises
  // en again at again after its first rise. ab takes the case's level while pd is high.
  task automatic run_case(input reg [8*24:1] kind, input bit reset, input logic [5:0] expected,
                          input real en_delay, input real en_width, input real pd_at,
                          input real pd_width, input real again, input logic class_ab);
    real reference, en_rise, en_fall, e0, first, pd_rise, pd_fall, offset;
    logic rdy_before;
    logic [5:0] code_before;

    if (reset) begin
      @(negedge clk);
      pd = 1'b1;
      expect_reset;
      ab = class_ab;
      #(PERIOD);
      pd = 1'b0;
    end else if (ab !== class_ab && kind != "pd_abort" && kind != "pd_restart") begin
      $display("logic_tb: case %0d (%0s) changes ab without pd", case_number, label);
      $fatal(1);
    end

    @(posedge clk);
    reference = $realtime;
    clear_log;
    rdy_before = rdy;
    code_before = code;
    en_rise = reference + en_delay;
    e0 = reference + PERIOD;
    en_fall = en_width > 0.0 ? en_rise + en_width : e0 + 19.5 * PERIOD;
    pd_rise = en_rise + pd_at;
    pd_fall = pd_rise + pd_width;

    wait_until(en_rise);
    en = 1'b1;
    #(SETTLE);
    if (rdy !== 1'b0)
      fail("rdy still high after en rose");

    if (kind == "pd_abort" || kind == "pd_restart") begin
      if (en_fall < pd_rise) begin
        wait_until(en_fall);
        en = 1'b0;
      end
      wait_until(pd_rise);
      pd = 1'b1;
      expect_reset;
      ab = class_ab;
      expect_quiet(pd_rise);
      wait_until(pd_fall);
      pd = 1'b0;
      #(SETTLE);
      expect_quiet(pd_rise);

      if (kind == "pd_abort") begin
        if (en !== 1'b0)
          fail("pd_abort needs en low before pd");
        wait_until(pd_fall + 24 * PERIOD);
        expect_quiet(pd_rise);
        if (code !== MID || rdy !== 1'b0 || trim !== 1'b0)
          fail("outputs left their reset values after pd fell");
      end else begin
        // en is still high, so the first edge after pd starts a new search
        clear_log;
        e0 = (1.0 + $floor((pd_fall - reference) / PERIOD)) * PERIOD + reference;
        wait_until(e0 + 19.5 * PERIOD);
        en = 1'b0;
        wait_until(e0 + 23 * PERIOD);
        check_search(e0, e0, -1.0, -1.0, expected);
      end

    end else if (kind == "no_edge") begin
      if (en_fall >= e0)
        fail("no_edge needs en to fall before the next edge");
      wait_until(en_fall);
      en = 1'b0;
      #(SETTLE);
      if (rdy !== rdy_before)
        fail($sformatf("rdy %b after en fell, %b before en rose", rdy, rdy_before));
      wait_until(e0 + 23 * PERIOD);
      if (trim_ups != 0 || eq_ups != 0)
        fail($sformatf("a search started: trim rose %0d and eq %0d times", trim_ups, eq_ups));
      if (code !== code_before || code_changes != 0)
        fail($sformatf("code changed from %0d to %0d", code_before, code));
      if (rdy_before === 1'b1) begin
        if (rdy_downs != 1 || !same_time(rdy_down[0], en_rise))
          fail("rdy did not fall once, with en");
        if (rdy_ups != 1 || !same_time(rdy_up[0], en_fall))
          fail("rdy did not rise once, with en falling");
      end else if (rdy_ups != 0) begin
        fail("rdy rose without a search");
      end

    end else if (kind == "restart") begin
      // the first search sees the offset of the other sign, so only a full second search
      // can end on the expected code
      offset = start_mv;
      start_mv = -offset;
      wait_until(en_fall);
      en = 1'b0;
      wait_until(en_rise + again);
      start_mv = offset;
      en = 1'b1;
      first = e0;
      e0 = (1.0 + $floor(($realtime - reference) / PERIOD)) * PERIOD + reference;
      if (en_fall > e0 - PERIOD || e0 - PERIOD < first + TRIM_UP * PERIOD)
        fail("restart needs en low at an edge after the first search started");
      wait_until(e0 + 19.5 * PERIOD);
      en = 1'b0;
      wait_until(e0 + 23 * PERIOD);
      check_search(first, e0, en_rise + again, rdy_before === 1'b1 ? en_rise : -1.0, expected);

    end else if (kind == "search") begin
      if (en_fall < e0)
        fail("search needs en high across a rising edge");
      wait_until(en_fall);
      en = 1'b0;
      wait_until(e0 + 23 * PERIOD);
      check_search(e0, e0, -1.0, rdy_before === 1'b1 ? en_rise : -1.0, expected);

    end else begin
      fail("unknown kind of case");
    end

    if (en !== 1'b0)
      fail("en still high at the end of the case");
  endtask

  // cases from the file, one a line
  int file, fields;
  reg [8*256:1] path;
  reg [8*24:1] kind;
  bit reset;
  reg [63:0] start_bits, step_bits;
  int expected, class_ab;
  real en_delay, en_width, pd_at, pd_width, again;

  initial begin
    en = 1'b0;
    pd = 1'b0;
    #(PERIOD / 4);
    pd = 1'b1;
    ab = 1'b0;
    #(SETTLE);
    watching = 1'b1;
    #(PERIOD);
    pd = 1'b0;

    if (!$value$plusargs("cases=%s", path)) begin
      $display("logic_tb: no +cases=FILE");
      $fatal(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("logic_tb: cannot open %0s", path);
      $fatal(1);
    end

    while (!$feof(file)) begin
      fields = $fscanf(file, "%s %s %d %h %h %d %f %f %f %f %f %d\n", label, kind, reset,
                       start_bits, step_bits, expected, en_delay, en_width, pd_at, pd_width,
                       again, class_ab);
      if (fields == 12) begin
        case_number++;
        start_mv = $bitstoreal(start_bits);
        step_mv = $bitstoreal(step_bits);
        run_case(kind, reset, expected[5:0], en_delay, en_width, pd_at, pd_width, again,
                 class_ab[0]);
        cases++;
      end else if (fields > 0) begin
        $display("logic_tb: line %0d of %0s has %0d fields", case_number + 1, path, fields);
        $fatal(1);
      end
    end
    $fclose(file);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // cycle budget, so that a hung case cannot run on
  int edges = 0;

  always @(posedge clk) begin
    edges++;
    if (edges > 100000) begin
      $display("logic_tb: more than 100000 clock cycles");
      $fatal(1);
    end
  end

endmodule
