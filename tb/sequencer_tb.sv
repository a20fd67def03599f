`timescale 1ns / 1ps

// Self-checking testbench of the sequencer against a delay model of the analog channel
module sequencer_tb;

  localparam logic [15:0] WORD = 16'hB38E;
  localparam int CASE_CLOCKS  = 400;
  localparam int DRAIN_CLOCKS = 25;
  localparam int WINDOW_NS    = 1500;

  logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic       rxd;
  logic       test_en, test_data, done, pass;
  logic [4:0] errors;
  wire  [8:0] outputs = {errors, pass, done, test_data, test_en};

  always #50 clk = ~clk;

  sequencer dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start),
    .rxd       (rxd),
    .test_en   (test_en),
    .test_data (test_data),
    .done      (done),
    .pass      (pass),
    .errors    (errors)
  );

  // Channel model
  typedef enum {NORMAL, STUCK_LOW, STUCK_HIGH, INVERTED} channel_t;

  channel_t channel    = NORMAL;
  int       rise_delay = 100;
  int       fall_delay = 100;
  int       flip_chip  = -1;

  logic flip       = 1'b0;
  logic channel_in = 1'b0;
  logic echo       = 1'b0;

  // test_data and flip can change in the same time step, so we sum them 1 ps
  // later to keep zero-width glitches out of the delay line. The offset also
  // keeps rxd edges off the sampling instants, which makes the latency exact.
  always @(test_data or flip) begin
    #0.001;
    channel_in = test_data ^ flip;
  end

  always @(channel_in)
    if (channel_in) echo <= #(rise_delay) 1'b1;
    else            echo <= #(fall_delay) 1'b0;

  always_comb
    case (channel)
      STUCK_LOW:  rxd = 1'b0;
      STUCK_HIGH: rxd = 1'b1;
      INVERTED:   rxd = ~echo;
      default:    rxd = echo;
    endcase

  // Chip flip
  realtime light_since = 0;

  always @(posedge test_data) light_since = $realtime;

  // The word starts with the first light chip after the 800 ns marker.
  always @(negedge test_data)
    if (test_en === 1'b1 && $realtime - light_since > 700 && $realtime - light_since < 900) begin
      @(posedge test_data or negedge test_en);
      if (test_data === 1'b1 && flip_chip >= 0) begin
        #(200.0 * flip_chip) flip = 1'b1;
        #200 flip = 1'b0;
      end
    end

  // Transmit monitor, two samples per chip
  bit tx_samples[$];

  always @(negedge clk)
    if (test_en === 1'b1) tx_samples.push_back(test_data);

  // Bookkeeping
  int cases    = 0;
  int failures = 0;

  task automatic fail(input string name, input string message);
    failures++;
    $display("FAIL %s: %s", name, message);
  endtask

  // Chip i of the preamble, or of the word starting at sample first
  function automatic bit tx_chip(input int index, input int first = 0);
    return tx_samples[first + 2*index];
  endfunction

  // Lead-in and word as sent on test_data. The hold after the marker lasts a
  // whole number of clocks, so the word is found by its first light sample.
  typedef enum {LEAD_ONLY, NO_WORD, WITH_WORD} transmit_t;

  task automatic check_transmit(input string name, input transmit_t expected);
    int samples, first, ones;
    logic [15:0] word;

    samples = tx_samples.size();
    if (samples < 128) begin
      fail(name, $sformatf("only %0d preamble samples sent", samples));
      return;
    end
    for (int i = 0; i < 64; i++)
      if (tx_samples[2*i] != tx_samples[2*i+1])
        fail(name, $sformatf("test_data changed within preamble chip %0d", i));

    ones = 0;
    for (int i = 0; i < 28; i++) begin
      if (tx_chip(2*i) == tx_chip(2*i+1))
        fail(name, $sformatf("preamble bit %0d is not Manchester", i));
      ones += tx_chip(2*i);
    end
    if (ones != 14)
      fail(name, $sformatf("preamble has %0d ones in 28 bits", ones));
    for (int i = 56; i < 64; i++)
      if (tx_chip(i) != (i >= 60))
        fail(name, $sformatf("marker chip %0d is wrong", i - 56));

    if (expected == LEAD_ONLY)
      return;

    first = 128;
    while (first < samples && !tx_samples[first]) first++;
    if (expected == NO_WORD) begin
      if (first != samples)
        fail(name, "light sent after a missing echo");
      return;
    end

    // The echo takes 2 to 17 clocks to reach the sequencer.
    if (first < 128 + 2 || first > 128 + 17)
      fail(name, $sformatf("hold of %0d clocks after the marker", first - 128));
    if (samples < first + 64) begin
      fail(name, $sformatf("word cut short at %0d samples", samples - first));
      return;
    end
    for (int i = 0; i < 32; i++)
      if (tx_samples[first + 2*i] != tx_samples[first + 2*i + 1])
        fail(name, $sformatf("test_data changed within word chip %0d", i));

    word = '0;
    for (int i = 0; i < 16; i++) begin
      if (tx_chip(2*i, first) == tx_chip(2*i + 1, first))
        fail(name, $sformatf("word bit %0d is not Manchester", i));
      word = {word[14:0], tx_chip(2*i, first)};
    end
    if (word != WORD)
      fail(name, $sformatf("word sent as %h", word));
    for (int i = first + 64; i < samples; i++)
      if (tx_samples[i])
        fail(name, "light sent after the word");
  endtask

  // One self-test. want_errors of -1 accepts any nonzero count, and
  // want_latency of -1 skips the latency check.
  task automatic run_case(input string name, input channel_t kind, input int rise, input int fall,
                          input int flipped, input int want_errors, input int want_latency,
                          input bit with_reset = 1'b1);
    int clocks;

    cases++;
    channel    = kind;
    rise_delay = rise;
    fall_delay = fall;
    flip_chip  = flipped;
    tx_samples.delete();

    if (with_reset) begin
      rst_n = 1'b0;
      repeat (3) @(negedge clk);
      rst_n = 1'b1;
      repeat (3) @(negedge clk);
    end

    // done from an earlier test clears within these four clocks
    start = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b0;
    clocks = 4;
    while (done !== 1'b1 && clocks < CASE_CLOCKS) begin
      @(negedge clk);
      clocks++;
    end

    // Icarus 13 gets $isunknown wrong on a concatenation, so we pass it a vector.
    if ($isunknown(outputs))
      fail(name, $sformatf("unknown output %b", outputs));
    if (done !== 1'b1) begin
      fail(name, $sformatf("no done within %0d clocks", CASE_CLOCKS));
    end else begin
      if (test_en !== 1'b0)
        fail(name, "test_en still high at done");
      if (want_errors >= 0 && errors != want_errors)
        fail(name, $sformatf("errors = %0d, expected %0d", errors, want_errors));
      if (want_errors < 0 && errors == 0)
        fail(name, "errors = 0, expected a nonzero count");
      if (pass !== (want_errors == 0))
        fail(name, $sformatf("pass = %b", pass));
      if (want_latency >= 0 && dut.latency != want_latency)
        fail(name, $sformatf("latency = %0d half clocks, expected %0d", dut.latency, want_latency));
      check_transmit(name, want_errors < 0 ? LEAD_ONLY : want_errors == 16 ? NO_WORD : WITH_WORD);
    end

    repeat (DRAIN_CLOCKS) @(negedge clk);
  endtask

  // First sample strictly after the echo edge, in half clocks
  function automatic int latency_of(input int fall);
    return fall / 50 + 1;
  endfunction

  int skew_falls[12] = '{50, 60, 70, 80, 90, 100, 103, 110, 120, 130, 140, 150};
  int skews[11]      = '{-40, -30, -20, -13, -10, 0, 10, 13, 20, 30, 40};

  initial begin
    // Delay across the latency window
    for (int delay = 0; delay < WINDOW_NS; delay += 10)
      run_case($sformatf("delay %0d ns", delay), NORMAL, delay, delay, -1, 0, latency_of(delay));

    // Rise and fall skew across one clock period
    foreach (skew_falls[j])
      foreach (skews[k])
        run_case($sformatf("fall %0d ns, rise %0d ns", skew_falls[j], skew_falls[j] + skews[k]), NORMAL,
                 skew_falls[j] + skews[k], skew_falls[j], -1, 0, latency_of(skew_falls[j]));

    // Channels that never answer in time
    run_case("stuck low", STUCK_LOW, 100, 100, -1, 16, -1);
    run_case("stuck high", STUCK_HIGH, 100, 100, -1, 16, -1);
    run_case("delay 1500 ns", NORMAL, 1500, 1500, -1, 16, -1);
    run_case("delay 1800 ns", NORMAL, 1800, 1800, -1, 16, -1);

    // Inverted output
    run_case("inverted, 100 ns", INVERTED, 100, 100, -1, -1, -1);
    run_case("inverted, 1000 ns", INVERTED, 1000, 1000, -1, -1, -1);

    // One chip of the word flipped
    for (int chip = 0; chip < 32; chip++) begin
      run_case($sformatf("chip %0d flipped, 230 ns", chip), NORMAL, 230, 230, chip, 1, latency_of(230));
      run_case($sformatf("chip %0d flipped, fall 1130 ns, rise 1170 ns", chip), NORMAL, 1170, 1130, chip, 1,
               latency_of(1130));
    end

    // Second test without a reset in between
    run_case("restart, first", NORMAL, 400, 400, -1, 0, latency_of(400));
    run_case("restart, second", NORMAL, 400, 400, -1, 0, latency_of(400), 1'b0);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
