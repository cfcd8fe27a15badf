// ==============================================================================
// mt_search_reset_tb.sv   unknown outputs of the search after reset
// ==============================================================================

`timescale 1ns / 1ps

module mt_search_reset_tb;

  localparam real CLOCK_NS = 15.625;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pulse = 1'b0;
  logic       cal = 1'b0;
  logic       manual = 1'b0;
  logic [7:0] tune_start = 8'd152;
  logic [7:0] tune_pin = 8'd0;
  logic [7:0] q_pin = 8'd0;
  logic       damp_pin = 1'b0;
  logic       lowgain_pin = 1'b0;
  logic [7:0] tune, q;
  logic       damp, lowgain, az, blank, done, tuned, fail;
  logic [2:0] thr;

  int unknowns = 0;
  int samples  = 0;

  always #(CLOCK_NS / 2.0) clk = ~clk;

  mt_search dut (
    .clk, .rst_n, .pulse, .cal, .manual, .tune_start, .tune_pin, .q_pin, .damp_pin, .lowgain_pin,
    .tune, .q, .damp, .lowgain, .az, .thr, .blank, .done, .tuned, .fail
  );

  // Every output bit that is X or Z counts once per sample
  task automatic sample(input string when);
    logic [26:0] outputs;
    int          bad;
    outputs = {tune, q, damp, lowgain, az, thr, blank, done, tuned, fail};
    bad = 0;
    foreach (outputs[k]) if ($isunknown(outputs[k])) bad++;
    if (bad != 0) $display("unknown outputs %b %s", outputs, when);
    unknowns += bad;
    samples++;
  endtask

  // A slicer decision that toggles at random on every clock
  int seed = 7;
  always @(posedge clk) pulse <= $urandom(seed) & 1;

  initial begin
    // reset asserted with the clock running, inputs unknown before it
    tune_start = 8'bx;
    repeat (3) @(posedge clk);
    rst_n = 1'b0;
    #1 sample("at reset");
    tune_start = 8'd152;
    repeat (4) @(posedge clk);
    sample("in reset");
    @(negedge clk);
    rst_n = 1'b1;

    // every clock for 100 us after release
    repeat (6400) begin
      @(negedge clk);
      sample("after reset");
    end

    // reset again in mid-search
    rst_n = 1'b0;
    #1 sample("second reset");
    @(negedge clk);
    rst_n = 1'b1;
    repeat (640) begin
      @(negedge clk);
      sample("after second reset");
    end

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
