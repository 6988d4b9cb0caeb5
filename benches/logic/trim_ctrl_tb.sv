// Testbench of trim_ctrl on the cases of logic_bench.py, with the reset test
module trim_ctrl_tb;

  localparam realtime ClockNs = 8.0;
  localparam realtime LatchNs = 3.0;
  localparam int Codes = 63;
  localparam int Decisions = 6;
  localparam int DoneTimeout = 40000;
  localparam int Plain = 0, Restart = 1, Reset = 2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [5:0] pin_code = '0;
  logic       cal_start = 1'b0;
  logic       cmp = 1'b0;
  logic       cmp_az, cmp_strobe, park, cal_busy, cal_done;
  logic [5:0] code;

  trim_ctrl dut (.*);

  always #(ClockNs / 2) clk = ~clk;

  integer failures = 0;
  integer cases = 0;
  integer noise_moves = 0;
  integer seed;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("fail: %s (case %0d, %0t)", what, cases, $time);
  endtask

  function automatic integer code_value(input logic [5:0] word);
    code_value = word[5] ? -integer'(word[4:0]) : integer'(word[4:0]);
  endfunction

  // case table: Vout at the comparator per code, the noise of each decision and its 4 sigma (nV)
  integer table_nv [Codes];
  integer noise_nv [Decisions];
  integer noise_limit_nv;

  // comparator
  // A decision is defined only if az was high for az_min_cycles up to its release, the code and
  // park had been steady for settle_ps before the release and stayed so, and the strobe comes at
  // least integration_cycles after it. Otherwise the latch decides at random. The latch resolves
  // LatchNs after its strobe and holds until the next, and it reads at random during az.
  integer  az_min_cycles, integration_cycles, settle_ps;
  realtime moved_at = 0;
  realtime az_rose_at = 0;
  realtime az_fell_at = 0;
  bit      ready = 1'b0;
  integer  decision = 0;
  integer  draw;
  integer  vin;
  logic    latched;

  always @(code or park) moved_at = $realtime;

  always @(posedge cmp_az) az_rose_at = $realtime;

  always @(negedge cmp_az) begin
    az_fell_at = $realtime;
    ready = (az_fell_at - az_rose_at >= az_min_cycles * ClockNs)
            && (az_fell_at - moved_at >= settle_ps / 1000.0);
  end

  always @(posedge clk) begin
    if (cmp_az) #1 cmp = $random(seed);
  end

  // The noise draw follows the trial's place in the search, which its code gives (code 0 for the
  // sign, then the lowest magnitude bit set), so that the draws line up with the search's after a
  // restart at any point.
  function automatic integer draw_of(input logic [5:0] word);
    draw_of = 0;
    for (int b = 4; b >= 0; b--) begin
      if (word[b]) draw_of = 5 - b;
    end
  endfunction

  always @(posedge cmp_strobe) begin
    if (code_value(code) == 0) decision = 0;
    if (cmp_az) fail("strobe during auto-zero");
    if (!park) fail("strobe with the inputs not parked");
    if (decision >= Decisions) begin
      fail("more than six decisions in one calibration");
      latched = $random(seed);
    end else if (cmp_az || !ready || moved_at >= az_fell_at
                 || $realtime - az_fell_at < integration_cycles * ClockNs) begin
      latched = $random(seed);
    end else begin
      draw = draw_of(code);
      vin = table_nv[code_value(code) + 31] + noise_nv[draw];
      latched = (vin > 0);
    end
    decision++;
    cmp = $random(seed);
    #(LatchNs) cmp = latched;
  end

  // reset test
  // Every output is tested on its own, because $isunknown on a concatenation is wrong in Icarus 13.
  bit     reset_seen = 1'b0;
  integer reset_cycles = 0;
  integer reset_unknown = 0;

  always @(negedge rst_n) reset_seen = 1'b1;

  always @(negedge clk) begin
    if (reset_seen) begin
      reset_cycles++;
      if ($isunknown(code)) reset_unknown++;
      if ($isunknown(park)) reset_unknown++;
      if ($isunknown(cmp_az)) reset_unknown++;
      if ($isunknown(cmp_strobe)) reset_unknown++;
      if ($isunknown(cal_busy)) reset_unknown++;
      if ($isunknown(cal_done)) reset_unknown++;
    end
  end

  // calibration length, counted on plain cases
  integer busy_cycles = 0;
  integer calibration_cycles = 0;

  always @(posedge cal_busy) busy_cycles = 0;

  always @(posedge clk) begin
    if (cal_busy) busy_cycles++;
  end

  // Under noise a calibration may end one code from the noiseless search, on the pair of codes
  // whose separating trial (the one of larger magnitude) lies within 4 sigma of zero.
  // A noisy search may end away from the noiseless one only through decisions whose trials lie
  // within the noise of zero: every code between the two results, but the one nearest zero, must.
  function automatic bit noise_move(input integer got_value, input integer expected_value);
    integer low, high, nearest;
    if (got_value == expected_value) return 1'b0;
    low = (got_value < expected_value) ? got_value : expected_value;
    high = (got_value < expected_value) ? expected_value : got_value;
    nearest = (low * low < high * high) ? low : high;
    if (low <= 0 && high >= 0) nearest = 0;
    for (int k = low; k <= high; k++) begin
      if (k != nearest && (table_nv[k + 31] > noise_limit_nv || table_nv[k + 31] < -noise_limit_nv)) begin
        return 1'b0;
      end
    end
    return 1'b1;
  endfunction

  // stimulus steps
  task automatic start_calibration(input integer width);
    @(posedge clk);
    #2 cal_start = 1'b1;
    repeat (width) @(posedge clk);
    #2 cal_start = 1'b0;
    repeat (2) @(posedge clk);
    if (!cal_busy || cal_done) fail("cal_start did not start a calibration");
  endtask

  task automatic finish_calibration(input integer expected, input bit timed);
    integer waited;
    waited = 0;
    while (!cal_done && waited < DoneTimeout) begin
      @(posedge clk);
      waited++;
    end
    #1;
    if (!cal_done) begin
      fail("no cal_done");
    end else begin
      if (noise_move(code_value(code), expected)) begin
        noise_moves++;
      end else if (code_value(code) != expected) begin
        fail($sformatf("code %0d (%b), search %0d", code_value(code), code, expected));
      end
      if (cal_busy || park) fail("cal_busy or park left high after cal_done");
      if (timed) begin
        if (calibration_cycles == 0) calibration_cycles = busy_cycles;
        if (busy_cycles != calibration_cycles) begin
          fail($sformatf("calibration of %0d cycles, the first took %0d", busy_cycles, calibration_cycles));
        end
      end
    end
    cases++;
  endtask

  task automatic expect_pin(input logic [5:0] word);
    pin_code = word;
    repeat (6) @(posedge clk);
    #1;
    if (code !== word) fail($sformatf("pin mode: code %b, pin_code %b", code, word));
  endtask

  task automatic expect_held(input logic [5:0] word);
    logic [5:0] held;
    held = code;
    pin_code = word;
    repeat (8) @(posedge clk);
    #1;
    if (code !== held) fail($sformatf("result %b moved to %b with pin_code", held, code));
  endtask

  // cases
  string  path;
  integer file, got, count;
  integer kind, at, width, pin_first, pin_second, expected;

  // at is in thousandths of a calibration, so restarts and resets spread over it whatever its length
  function automatic bit read_case();
    got = $fscanf(file, "%d %d %d %d %d %d %d", kind, at, width, pin_first, pin_second, expected,
                  noise_limit_nv);
    if (got <= 0) return 1'b0;
    if (got != 7) $fatal(1, "case file: a line ends after %0d fields", got);
    for (int c = 0; c < Codes; c++) begin
      if ($fscanf(file, "%d", table_nv[c]) != 1) $fatal(1, "case file: short table");
    end
    for (int k = 0; k < Decisions; k++) begin
      if ($fscanf(file, "%d", noise_nv[k]) != 1) $fatal(1, "case file: short noise list");
    end
    return 1'b1;
  endfunction

  function automatic integer part_of_calibration(input integer thousandths);
    if (calibration_cycles == 0) $fatal(1, "case file: no plain case ahead of a restart or reset");
    return thousandths * calibration_cycles / 1000;
  endfunction

  // pin codes stepped before the first calibration: both zeros, both signs, a carry
  logic [5:0] pin_steps [6] = '{6'b000101, 6'b001001, 6'b100000, 6'b000000, 6'b101111, 6'b010000};

  initial begin
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases=FILE");
    if (!$value$plusargs("count=%d", count)) $fatal(1, "no +count=N");
    if (!$value$plusargs("az_min_cycles=%d", az_min_cycles)) $fatal(1, "no +az_min_cycles=N");
    if (!$value$plusargs("integration_cycles=%d", integration_cycles)) begin
      $fatal(1, "no +integration_cycles=N");
    end
    if (!$value$plusargs("settle_ps=%d", settle_ps)) $fatal(1, "no +settle_ps=N");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed=N");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    // power-up reset, released between edges
    #3 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #3 rst_n = 1'b1;
    repeat (4) @(posedge clk);

    // pin mode before the first cal_start
    foreach (pin_steps[k]) expect_pin(pin_steps[k]);

    while (read_case()) begin
      start_calibration(width);
      pin_code = pin_first;

      case (kind)
        Plain: begin
          finish_calibration(expected, 1'b1);
          expect_held(pin_second);
        end

        Restart: begin
          repeat (part_of_calibration(at)) @(posedge clk);
          start_calibration(width);
          finish_calibration(expected, 1'b0);
        end

        Reset: begin
          repeat (part_of_calibration(at)) @(posedge clk);
          #3 rst_n = 1'b0;
          #1;
          if (code !== '0 || park || cmp_az || cmp_strobe || cal_busy || cal_done) begin
            fail("outputs not cleared at once by rst_n");
          end
          repeat (3) @(posedge clk);
          #3 rst_n = 1'b1;
          repeat (4) @(posedge clk);
          expect_pin(pin_first);
          expect_pin(pin_second);
          start_calibration(width);
          finish_calibration(expected, 1'b1);
        end

        default: $fatal(1, "case file: kind %0d", kind);
      endcase
    end

    if (cases == 0) $fatal(1, "no case read from %s", path);
    if (cases != count) fail($sformatf("%0d cases read, %0d written", cases, count));
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("noise_moves = %0d", noise_moves);
    $display("calibration_cycles = %0d", calibration_cycles);
    $display("reset_unknown = %0d", reset_unknown);
    $display("reset_cycles = %0d", reset_cycles);
    $finish;
  end


endmodule
