`timescale 1ns / 1ps

// Self-test sequencer of the pixel. A rising edge on start enables the injector
// and sends 28 Manchester preamble bits, then a marker of four dark and four
// light chips whose closing fall is timed in the comparator output to half a
// clock. The 16-bit word that follows is sampled 100 ns after the measured
// start of each chip, and the bits with a wrong chip are counted in errors.
module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       rxd,
  output logic       test_en,
  output logic       test_data,
  output logic       done,
  output logic       pass,
  output logic [4:0] errors
);

  // Chip patterns
  localparam logic [27:0] PREAMBLE = {7{4'b1100}};
  localparam logic [7:0]  MARKER   = 8'b0000_1111;
  localparam logic [15:0] WORD     = 16'hB38E;

  function automatic logic [63:0] manchester(input logic [31:0] bits);
    logic [63:0] chips;
    for (int i = 0; i < 32; i++)
      chips[2*i +: 2] = bits[i] ? 2'b10 : 2'b01;
    return chips;
  endfunction

  localparam logic [63:0] PREAMBLE_CODE = manchester({4'b0, PREAMBLE});
  localparam logic [63:0] WORD_CODE     = manchester({16'b0, WORD});
  localparam logic [63:0] LEAD_CHIPS    = {PREAMBLE_CODE[55:0], MARKER};
  localparam logic [31:0] WORD_CHIPS    = WORD_CODE[31:0];

  // A high run of 11 half clocks (550 ns) is longer than any legal Manchester
  // run (400 ns) with 40 ns of skew, and shorter than the marker's 800 ns.
  localparam logic [3:0] LONG_RUN = 4'd11;

  // The echo is accepted 1 to 30 half clocks after the closing edge, which
  // covers channel delays up to 1.5 us.
  localparam logic [4:0] WINDOW_END = 5'd16;

  typedef enum logic [1:0] {IDLE, LEAD, HOLD, SEND} state_t;

  // Reset synchroniser
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // Input synchronisers
  logic [1:0] rxd_pos, rxd_neg;
  logic [2:0] start_pipe;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      rxd_pos    <= '0;
      start_pipe <= '0;
    end else begin
      rxd_pos    <= {rxd_pos[0], rxd};
      start_pipe <= {start_pipe[1:0], start};
    end

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) rxd_neg <= '0;
    else          rxd_neg <= {rxd_neg[0], rxd};

  // At each rising edge we get two rxd samples half a clock apart. The early
  // one was taken two clocks before this edge, the late one 50 ns after it.
  logic early, late, start_rise;

  assign early      = rxd_pos[1];
  assign late       = rxd_neg[1];
  assign start_rise = start_pipe[1] & ~start_pipe[2];

  // Sequencer registers
  state_t     state;
  logic [5:0] chip;
  logic       phase;
  logic [3:0] high_run;
  logic [4:0] window;
  // Only latency[0] steers the sampling. We keep the whole latency because
  // the testbench checks it, and synthesis drops the unused bits.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [4:0] latency;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [4:0] rx_wait;
  logic [4:0] rx_chip;
  logic       bit_bad;

  // Echo search
  logic       fall_early, fall_late, echo;
  logic [4:0] echo_latency;

  assign fall_early = !early && high_run >= LONG_RUN && window >= 5'd2;
  assign fall_late  = early && !late && high_run >= LONG_RUN - 4'd1
                      && window >= 5'd1 && window < WINDOW_END;
  assign echo       = state == HOLD && (fall_early || fall_late);

  // The early sample of this edge lies 2 * window - 2 half clocks after the
  // closing edge of the marker.
  assign echo_latency = {window[3:0], 1'b0} - (fall_early ? 5'd2 : 5'd1);

  // Word check
  logic       sample, chip_wrong, bit_error;
  logic [4:0] errors_next;

  assign sample      = latency[0] ? late : early;
  assign chip_wrong  = sample != WORD_CHIPS[~rx_chip];
  assign bit_error   = rx_chip[0] && (bit_bad || chip_wrong);
  assign errors_next = (bit_error && errors != '1) ? errors + 5'd1 : errors;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state     <= IDLE;
      chip      <= '0;
      phase     <= 1'b0;
      high_run  <= '0;
      window    <= '0;
      latency   <= '0;
      rx_wait   <= '0;
      rx_chip   <= '0;
      bit_bad   <= 1'b0;
      test_en   <= 1'b0;
      test_data <= 1'b0;
      done      <= 1'b0;
      pass      <= 1'b0;
      errors    <= '0;
    end else begin
      // Length of the current high run in rxd
      if (!late)                  high_run <= '0;
      else if (!early)            high_run <= 4'd1;
      else if (high_run >= 4'd14) high_run <= 4'd15;
      else                        high_run <= high_run + 4'd2;

      case (state)
        IDLE:
          if (start_rise) begin
            state     <= LEAD;
            chip      <= '0;
            phase     <= 1'b0;
            test_en   <= 1'b1;
            test_data <= LEAD_CHIPS[63];
            done      <= 1'b0;
            pass      <= 1'b0;
            errors    <= '0;
          end

        LEAD: begin
          phase <= ~phase;
          if (phase) begin
            if (chip == 6'd63) begin
              state     <= HOLD;
              window    <= '0;
              test_data <= 1'b0;
            end else begin
              chip      <= chip + 6'd1;
              test_data <= LEAD_CHIPS[6'd62 - chip];
            end
          end
        end

        // test_data stays dark while we look for the echo
        HOLD: begin
          window <= window + 5'd1;
          // The first chip is sampled latency / 2 + 3 clocks after the word
          // starts, which is 100 ns after its measured start plus the two
          // clocks of the synchroniser.
          if (echo) begin
            state     <= SEND;
            latency   <= echo_latency;
            rx_wait   <= {1'b0, echo_latency[4:1]} + 5'd2;
            rx_chip   <= '0;
            chip      <= '0;
            phase     <= 1'b0;
            test_data <= WORD_CHIPS[31];
          end else if (window == WINDOW_END) begin
            state   <= IDLE;
            test_en <= 1'b0;
            done    <= 1'b1;
            errors  <= 5'd16;
          end
        end

        SEND: begin
          // Transmit
          if (chip != 6'd32) begin
            phase <= ~phase;
            if (phase) begin
              chip      <= chip + 6'd1;
              test_data <= chip == 6'd31 ? 1'b0 : WORD_CHIPS[5'd30 - chip[4:0]];
            end
          end

          // Receive, one chip every two clocks
          if (rx_wait != '0) begin
            rx_wait <= rx_wait - 5'd1;
          end else begin
            rx_wait <= 5'd1;
            rx_chip <= rx_chip + 5'd1;
            errors  <= errors_next;
            if (!rx_chip[0]) bit_bad <= chip_wrong;
            if (rx_chip == 5'd31) begin
              state   <= IDLE;
              test_en <= 1'b0;
              done    <= 1'b1;
              pass    <= errors_next == '0;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
