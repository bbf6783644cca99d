`timescale 1ns / 1ps

module lna_ctrl_reset_tb;

  localparam time HALF_PERIOD = 10ns;
  localparam time SETTLE = 7ns;      // inputs change this long after a rising edge
  localparam time SAMPLE = 3ns;      // outputs inspected this long after a rising edge

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic sdi = 1'bx;
  logic load = 1'bx;

  logic       sdo;
  logic [3:0] bias_code;
  logic [2:0] cap_code;

  int checks = 0;
  int unknown_outputs = 0;
  logic clock_running = 1'b0;

  lna_ctrl dut (
    .clk(clk), .rst_n(rst_n), .sdi(sdi), .load(load),
    .sdo(sdo), .bias_code(bias_code), .cap_code(cap_code)
  );

  always begin
    wait (clock_running);
    clk = 1'b0;
    #(HALF_PERIOD);
    clk = 1'b1;
    #(HALF_PERIOD);
  end

  task automatic inspect(input string phase);
    logic [7:0] outputs;
    outputs = {sdo, bias_code, cap_code};
    checks++;
    for (int index = 0; index < 8; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz)
        unknown_outputs++;
    if (^outputs === 1'bx)
      $display("UNKNOWN at %0t ns, %s: sdo %b, bias_code %b, cap_code %b",
               $time, phase, sdo, bias_code, cap_code);
  endtask

  initial begin
    // UNKNOWN INPUTS
    #30ns;
    rst_n = 1'b0;
    #1ns;
    inspect("reset with clock unknown");

    // CLOCK RUNS IN RESET
    clock_running = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #(SAMPLE);
      inspect("reset with sdi and load unknown");
    end

    // RELEASE
    #(SETTLE - SAMPLE);
    sdi = 1'b0;
    load = 1'b0;
    @(posedge clk);
    #(SETTLE);
    rst_n = 1'b1;
    #1ns;
    inspect("after release");

    repeat (10) begin
      @(posedge clk);
      #(SAMPLE);
      inspect("shifting after release");
    end
    #(SETTLE - SAMPLE);
    load = 1'b1;
    @(posedge clk);
    #(SAMPLE);
    inspect("load after release");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
