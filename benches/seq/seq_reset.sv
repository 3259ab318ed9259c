// divtap sequencer reset test

`timescale 1ns/1ps

module divtap_seq_reset;

  logic CLK;
  logic RST_N;
  logic EN;
  logic bias_en;
  logic clamp;
  logic ready;
  int   unknown_bits;
  bit   [13:0] seen;

  divtap_seq dut (.CLK(CLK), .RST_N(RST_N), .EN(EN), .bias_en(bias_en), .clamp(clamp), .ready(ready));

  // Run CLK at 50 MHz
  initial CLK = 1'b0;
  always #10 CLK = ~CLK;

  // Count the unknown bits of one signal, naming each bit the first time, at its place in seen
  task automatic count_unknown(input string name, input logic [6:0] value, input int width, input int place);
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i])) begin
        unknown_bits++;
        if (!seen[place + i]) $display("unknown: %s[%0d] is %b at %0t ps", name, i, value[i], $time);
        seen[place + i] = 1'b1;
      end
  endtask

  // Check every output and flip-flop
  task automatic check_all(input string step, input bit quiet = 1'b0);
    unknown_bits = 0;
    count_unknown("bias_en", 7'(bias_en), 1, 0);
    count_unknown("clamp", 7'(clamp), 1, 1);
    count_unknown("ready", 7'(ready), 1, 2);
    count_unknown("dut.sync", 7'(dut.sync), 2, 3);
    count_unknown("dut.count", dut.count, 7, 5);
    count_unknown("dut.clamp", 7'(dut.clamp), 1, 12);
    count_unknown("dut.ready", 7'(dut.ready), 1, 13);
    if (!quiet) $display("%s: %0d unknown bit(s)", step, unknown_bits);
  endtask

  initial begin
    seen = '0;

    // Hold RST_N low from time zero, first with EN low, then high, then low again
    // The clear asserted from time zero gives no edge, so the clock must run while it is held.
    RST_N = 1'b0;
    EN = 1'b0;
    repeat (5) @(negedge CLK);
    EN = 1'b1;
    repeat (5) @(negedge CLK);
    check_all("RST_N low, EN high");
    EN = 1'b0;
    repeat (5) @(negedge CLK);
    check_all("RST_N low, EN low");

    // Release RST_N and wake, checking every cycle up to READY
    RST_N = 1'b1;
    repeat (5) @(negedge CLK);
    check_all("RST_N high, EN low");
    EN = 1'b1;
    repeat (100) begin
      @(negedge CLK);
      check_all("waking", 1'b1);
    end
    check_all("awake");
    $display("unknown_outputs = %0d", $countones(seen));

    // Fail the run if the wake never ends
    if (ready !== 1'b1) $fatal(1, "READY is not high 100 cycles after EN");
    $finish(0);
  end

endmodule
