// kayo_cal testbench

`timescale 1ps/1ps

module kayo_cal_tb;

  localparam int  PERIOD     = 5000;
  localparam int  FIRST_EDGE = PERIOD / 2;
  localparam int  HOLD       = 20;
  localparam real VIN_MV     = 590.0;
  localparam real TOLERANCE  = 1.0e-9;

  // Comparator behaviour
  localparam int COMPARE      = 0;
  localparam int ALTERNATE    = 1;
  localparam int THREE_OF_8   = 2;
  localparam int FIVE_OF_8    = 3;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:1] i     = '0;
  wire         cal;
  wire  [74:0] trim;
  wire  [74:0] trim_b;
  wire         ready;

  real         offset_mv [1:15];
  real         step_mv   [1:15];
  int          behaviour [1:15];
  logic [15:1] decision  = '0;
  int          decisions = 0;
  logic        cal_moved = 1'b0;
  logic        cal_moved_before = 1'b0;

  time         release_time;
  time         cal_rise_time;
  time         cal_fall_time;
  time         ready_time;
  bit          watching  = 1'b0;
  bit          holding   = 1'b0;
  int          unknown_outputs = 0;
  int          complement_errors = 0;
  int          late_clocks = 0;
  int          held_changes = 0;

  int          passed = 0;
  int          failed = 0;
  real         worst_residual = 0.0;
  int          expected  [1:15];

  kayo_cal dut (.clk, .rst_n, .i, .cal, .trim, .trim_b, .ready);

  always #(PERIOD / 2) clk = ~clk;

  // Test for X and Z by reduction
  // $isunknown in Icarus 13 returned 1 for known values inside these always blocks and on
  // function results, so the reduction XOR is used instead.
  function automatic bit unknown(input logic [76:0] value);
    return (^value) === 1'bx;
  endfunction

  function automatic logic [4:0] word_of(input int k);
    return trim[5*(k-1) +: 5];
  endfunction

  // Model the fifteen comparators and their flip-flops
  // A decision made on the edge that moves the trim word, or on the two edges that follow a
  // change of cal, is unknown. Any of them reaching a vote turns a trim word into X.
  always @(posedge clk) begin : comparators
    logic [74:0] trim_before;
    logic        cal_before;
    logic [4:0]  code;
    real         trip;

    trim_before = trim;
    cal_before  = cal;
    #(PERIOD / 5);
    cal_moved_before = cal_moved;
    cal_moved        = cal !== cal_before;
    decisions++;
    for (int k = 1; k <= 15; k++) begin
      code = word_of(k);
      trip = offset_mv[k] + (real'(code) - 16.0) * step_mv[k];
      if (unknown({code, cal}) || code !== trim_before[5*(k-1) +: 5] ||
          cal_moved || cal_moved_before)
        decision[k] = 1'bx;
      else if (!cal)
        decision[k] = VIN_MV - (600.0 + 25.0 * k) > trip;
      else
        case (behaviour[k])
          ALTERNATE:  decision[k] = decisions % 2;
          THREE_OF_8: decision[k] = decisions % 8 < 3;
          FIVE_OF_8:  decision[k] = decisions % 8 < 5;
          default:    decision[k] = 0.0 > trip - 0.5 * step_mv[k];
        endcase
    end
  end

  always @(negedge clk)
    i <= decision;

  // Watch the outputs and the gated clock
  always @(cal or trim or ready or posedge clk)
    if (watching && unknown({cal, trim, ready}))
      unknown_outputs++;

  always @(cal or trim)
    if (holding)
      held_changes++;

  // Count any moment at which a complementary trim line equals its trim line
  always @(trim or trim_b)
    #1 if ((trim ^ trim_b) !== {75{1'b1}})
      complement_errors++;

  always @(dut.gated_clock)
    if (ready === 1'b1 && $time > ready_time + PERIOD / 2)
      late_clocks++;

  always @(posedge dut.gated_clock)
    if (ready === 1'b1)
      late_clocks++;

  always @(posedge cal) cal_rise_time = $time;
  always @(negedge cal) cal_fall_time = $time;
  always @(posedge ready) ready_time = $time;

  // Count clock edges after the release, the edge at the release itself excluded
  function automatic int edge_index(input time when);
    if ((when - FIRST_EDGE) % PERIOD != 0)
      return -1;
    return int'((when - FIRST_EDGE) / PERIOD) - int'((release_time - FIRST_EDGE) / PERIOD);
  endfunction

  task automatic check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      $display("  FAIL %s", what);
    end
  endtask

  // Set up the slices
  task automatic set_slices(input real shift, input bit sweep);
    for (int k = 1; k <= 15; k++) begin
      step_mv[k]   = 0.65 + 0.95 * (k - 1) / 14.0;
      behaviour[k] = COMPARE;
      expected[k]  = -1;
      if (sweep)
        offset_mv[k] = (-1.0 + 0.05 * ((int'(shift) + 3 * k) % 41)) * step_mv[k];
      else
        offset_mv[k] = shift * step_mv[k];
    end
  endtask

  // Assert rst_n between edges and check that the outputs follow at once
  task automatic assert_reset(input string label);
    bit reset_ok;

    @(posedge clk);
    #(PERIOD / 3);
    rst_n = 1'b0;
    #10;
    reset_ok = cal === 1'b0 && ready === 1'b0;
    for (int k = 1; k <= 15; k++)
      reset_ok &= word_of(k) === 5'd16;
    check(reset_ok, {label, ": reset does not hold cal low, every word at 16 and ready low"});
    watching = 1'b1;
    repeat (3) @(posedge clk);
  endtask

  // Release rst_n at an offset from a rising edge
  // An offset of zero releases with a nonblocking assignment, so the edge at that instant
  // still sees the reset and the count starts with the next edge.
  task automatic release_reset(input int offset);
    @(posedge clk);
    if (offset < 0)
      #(PERIOD + offset);
    else if (offset > 0)
      #(offset);
    rst_n <= 1'b1;
    release_time  = $time;
    cal_rise_time = 0;
    cal_fall_time = 0;
    ready_time    = 0;
  endtask

  // Run one calibration and check its timing, its gating and its codes
  task automatic calibrate(input string label, input int offset);
    int    rise, fall, done;
    int    late_before;
    bit    codes_ok;
    real   residual, worst;
    logic [74:0] final_trim;

    assert_reset(label);
    release_reset(offset);

    fork : wait_ready
      @(posedge ready);
      #(70 * PERIOD);
    join_any
    disable wait_ready;

    rise = edge_index(cal_rise_time);
    fall = edge_index(cal_fall_time);
    done = ready === 1'b1 ? edge_index(ready_time) : -1;
    check(rise == 2, $sformatf("%s: cal rose at edge %0d, not 2", label, rise));
    check(done == 52, $sformatf("%s: ready rose at edge %0d, not 52", label, done));
    check(fall == done - 2 && fall > 0,
          $sformatf("%s: cal fell at edge %0d with ready at %0d", label, fall, done));

    // Hold the outputs with the clock stopped
    late_before  = late_clocks;
    held_changes = 0;
    final_trim   = trim;
    #1 holding = 1'b1;
    repeat (HOLD) @(posedge clk);
    #1 holding = 1'b0;
    check(late_clocks == late_before && dut.gated_clock === 1'b0,
          $sformatf("%s: %0d register clock edges after ready", label, late_clocks - late_before));
    check(held_changes == 0 && trim === final_trim && ready === 1'b1,
          $sformatf("%s: outputs moved %0d times after ready", label, held_changes));

    // Check every slice's code
    codes_ok = 1'b1;
    worst    = 0.0;
    for (int k = 1; k <= 15; k++) begin
      if (expected[k] >= 0) begin
        if (word_of(k) !== 5'(expected[k])) begin
          codes_ok = 1'b0;
          $display("  slice %0d: code %0d, expected %0d", k, word_of(k), expected[k]);
        end
      end else begin
        residual = offset_mv[k] + (real'(word_of(k)) - 16.0) * step_mv[k];
        residual = (residual < 0.0 ? -residual : residual) / step_mv[k];
        if (residual > worst)
          worst = residual;
        if (unknown(word_of(k)) || residual > 0.5 + TOLERANCE) begin
          codes_ok = 1'b0;
          $display("  slice %0d: offset %.3f mV, code %0d, residual %.3f steps",
                   k, offset_mv[k], word_of(k), residual);
        end
      end
    end
    if (worst > worst_residual)
      worst_residual = worst;
    check(codes_ok, {label, ": a code is wrong"});

    $display("%s: release %0d ps from the edge, cal %0d to %0d, ready at edge %0d, residual up to %.3f steps, %s",
             label, offset, rise, fall, done, worst, codes_ok ? "codes right" : "codes WRONG");
  endtask

  int  seed = 20241;

  initial begin

    // Release at several offsets from the clock edge
    $display("release offsets");
    set_slices(0.0, 1'b1);
    calibrate("release 1 ns before", -1000);
    calibrate("release 10 ps before", -10);
    calibrate("release at the edge", 0);
    calibrate("release 10 ps after", 10);
    calibrate("release 1 ns after", 1000);

    // Sweep the offsets across two steps in 0.05-step increments
    $display("offset sweep, 41 runs, every slice from -1 to +1 step");
    for (int j = 0; j <= 40; j++) begin
      set_slices(real'(j), 1'b1);
      calibrate($sformatf("sweep %0d", j), 700);
    end
    $display("largest residual of the sweep: %.3f steps", worst_residual);

    // Spread the offsets over the trim range
    $display("wide offsets");
    set_slices(0.0, 1'b0);
    for (int k = 1; k <= 15; k++)
      offset_mv[k] = ($unsigned($random(seed)) % 30001 / 1000.0 - 15.0) * step_mv[k];
    calibrate("offsets within 15 steps", 2300);

    // Saturate out of range
    set_slices(0.0, 1'b0);
    for (int k = 1; k <= 15; k++) begin
      offset_mv[k] = (k % 2 ? 20.0 : -20.0) * step_mv[k];
      expected[k]  = k % 2 ? 0 : 31;
    end
    calibrate("offsets beyond the range", 1200);

    // Keep the bit on a tie and decide by majority
    $display("majority");
    set_slices(0.3, 1'b0);
    behaviour[2] = ALTERNATE;
    behaviour[7] = THREE_OF_8;
    behaviour[11] = FIVE_OF_8;
    expected[2] = 31;
    expected[7] = 0;
    expected[11] = 31;
    calibrate("four to four, three of eight, five of eight", 1700);

    // Interrupt a calibration with a reset
    $display("reset during calibration");
    set_slices(-0.4, 1'b0);
    assert_reset("before interruption");
    release_reset(400);
    repeat (23) @(posedge clk);
    calibrate("reset in the search", 400);

    check(unknown_outputs == 0, $sformatf("%0d unknown output events after reset", unknown_outputs));
    check(complement_errors == 0, $sformatf("%0d events with trim_b not the complement of trim", complement_errors));
    $display("unknown output events after reset: %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
