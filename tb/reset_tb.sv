`timescale 1ns / 1ps

// Reset test of the sequencer with unknown and random inputs
module reset_tb;

  logic       clk, rst_n, start, rxd;
  wire        test_en, test_data, done, pass;
  wire  [4:0] errors;
  wire  [8:0] outputs = {errors, pass, done, test_data, test_en};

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

  int seed    = 7;
  int checks  = 0;
  int unknown = 0;

  task automatic look(input string phase);
    checks++;
    for (int i = 0; i < 9; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown++;
        $display("UNKNOWN %s: output bit %0d is %b at %0t ps", phase, i, outputs[i], $time);
      end
  endtask

  task automatic randomise_inputs();
    start = $random(seed);
    rxd   = $random(seed);
  endtask

  // One clock period, with outputs checked 1 ns after each edge when asked
  task automatic clock(input bit check, input string phase);
    clk = 1'b1;
    #1 if (check) look(phase);
    #49 clk = 1'b0;
    #1 if (check) look(phase);
    #49;
  endtask

  initial begin
    // Everything unknown, the clock included
    clk = 1'bx; rst_n = 1'bx; start = 1'bx; rxd = 1'bx;
    #200;
    for (int i = 0; i < 10; i++) begin
      clk = 1'b0;
      #30 clk = 1'bx;
      #20 clk = 1'b1;
      #50;
    end

    // Random rxd with the clock running. Icarus reads an unknown rst_n as
    // released, so start stays unknown to keep the outputs from being set
    // before the reset is.
    clk = 1'b0;
    #50;
    for (int i = 0; i < 10; i++) begin
      rxd = $random(seed);
      clock(1'b0, "");
    end

    // Reset asserted between clock edges
    #20 rst_n = 1'b0;
    #1 look("reset asserted");
    #29;
    for (int i = 0; i < 5; i++) begin
      randomise_inputs();
      clock(1'b1, "in reset");
    end

    // Reset released, random start and rxd
    rst_n = 1'b1;
    for (int i = 0; i < 200; i++) begin
      randomise_inputs();
      clock(1'b1, "after reset");
    end

    // Reset in the middle of a test
    start = 1'b0;
    rxd   = 1'b0;
    for (int i = 0; i < 4; i++)
      clock(1'b1, "before start");
    start = 1'b1;
    for (int i = 0; i < 60; i++)
      clock(1'b1, "test running");
    if (test_en !== 1'b1)
      $fatal(1, "no test running before the mid-test reset");
    #20 rst_n = 1'b0;
    #1 look("reset during test");
    #29;
    for (int i = 0; i < 5; i++)
      clock(1'b1, "in reset");
    rst_n = 1'b1;
    for (int i = 0; i < 5; i++)
      clock(1'b1, "after reset");

    $display("checks = %0d", checks);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
