`timescale 1ns / 1ps

module lna_ctrl_tb;

  localparam int SEED = 4711;
  localparam int RANDOM_CYCLES = 6000;
  localparam int REPORTED = 20;      // failures printed in full
  localparam time HALF_PERIOD = 10ns;
  localparam time SETTLE = 7ns;      // inputs change this long after a rising edge
  localparam time SAMPLE = 3ns;      // outputs compared this long after a rising edge
  localparam time RESET_AT = 11ns;   // reset asserted this long after a rising edge

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic sdi = 1'b0;
  logic load = 1'b0;

  logic       sdo_first, sdo_second;
  logic [3:0] bias_first, bias_second;
  logic [2:0] cap_first, cap_second;

  int seed = SEED;
  int checks = 0;
  int failures = 0;
  int draw;

  always #(HALF_PERIOD) clk = ~clk;

  // DEVICES UNDER TEST
  // Two registers in a chain, the second fed from the first's sdo.
  lna_ctrl first (
    .clk(clk), .rst_n(rst_n), .sdi(sdi), .load(load),
    .sdo(sdo_first), .bias_code(bias_first), .cap_code(cap_first)
  );

  lna_ctrl second (
    .clk(clk), .rst_n(rst_n), .sdi(sdo_first), .load(load),
    .sdo(sdo_second), .bias_code(bias_second), .cap_code(cap_second)
  );

  // REFERENCE MODEL
  // The chain is one stream of 14 bits, oldest at the front. The second register holds
  // the front half and the first register the back half.
  bit stream[$];
  logic [3:0] bias_model[2];
  logic [2:0] cap_model[2];

  function automatic int base(input int device);
    return device == 0 ? 7 : 0;
  endfunction

  function automatic void model_reset();
    stream.delete();
    repeat (14) stream.push_back(1'b0);
    for (int device = 0; device < 2; device++) begin
      bias_model[device] = 4'd8;
      cap_model[device] = 3'd4;
    end
  endfunction

  function automatic void model_shift(input bit data);
    stream.push_back(data);
    void'(stream.pop_front());
  endfunction

  function automatic void model_load();
    for (int device = 0; device < 2; device++) begin
      int start = base(device);
      bias_model[device] = {stream[start], stream[start + 1], stream[start + 2], stream[start + 3]};
      cap_model[device] = {stream[start + 4], stream[start + 5], stream[start + 6]};
    end
  endfunction

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      model_reset();
    else if (load)
      model_load();
    else
      model_shift(sdi);

  // CHECKS
  task automatic check(input logic [3:0] actual, input logic [3:0] expected, input string name);
    checks++;
    if (actual !== expected) begin
      failures++;
      if (failures <= REPORTED)
        $display("FAIL at %0t ns: %s is %b, expected %b", $time, name, actual, expected);
    end
  endtask

  task automatic compare();
    check({3'b0, sdo_first}, {3'b0, stream[base(0)]}, "first sdo");
    check(bias_first, bias_model[0], "first bias_code");
    check({1'b0, cap_first}, {1'b0, cap_model[0]}, "first cap_code");
    check({3'b0, sdo_second}, {3'b0, stream[base(1)]}, "second sdo");
    check(bias_second, bias_model[1], "second bias_code");
    check({1'b0, cap_second}, {1'b0, cap_model[1]}, "second cap_code");
  endtask

  always @(posedge clk) begin
    #(SAMPLE);
    compare();
  end

  // STIMULUS
  function automatic int below(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  task automatic drive(input logic data, input logic level);
    @(posedge clk);
    #(SETTLE);
    sdi = data;
    load = level;
  endtask

  task automatic shift_word(input logic [6:0] word);
    for (int bit_index = 6; bit_index >= 0; bit_index--)
      drive(word[bit_index], 1'b0);
  endtask

  task automatic pulse_load(input int cycles);
    repeat (cycles) drive(1'b0, 1'b1);
    drive(1'b0, 1'b0);
  endtask

  // The reset falls between edges and the outputs are compared before the next edge,
  // because it acts without the clock.
  task automatic reset_between_edges(input int cycles);
    @(posedge clk);
    #(RESET_AT);
    rst_n = 1'b0;
    #1ns;
    compare();
    repeat (cycles) @(posedge clk);
    #(SETTLE);
    rst_n = 1'b1;
  endtask

  initial begin
    model_reset();

    // RESET AND A KNOWN WORD
    repeat (2) @(posedge clk);
    #(SETTLE);
    rst_n = 1'b1;
    shift_word(7'b1010011);
    shift_word(7'b0110101);
    pulse_load(1);
    #(SAMPLE);
    check(bias_second, 4'b1010, "second bias_code, known word");
    check({1'b0, cap_second}, 4'b0011, "second cap_code, known word");
    check(bias_first, 4'b0110, "first bias_code, known word");
    check({1'b0, cap_first}, 4'b0101, "first cap_code, known word");

    // BACK-TO-BACK LOADS
    shift_word(7'b1111110);
    pulse_load(3);
    shift_word(7'b0000001);
    drive(1'b1, 1'b1);
    drive(1'b0, 1'b1);
    drive(1'b1, 1'b0);

    // LOAD DURING A SHIFT
    for (int stop = 1; stop < 7; stop++) begin
      for (int bit_index = 0; bit_index < stop; bit_index++)
        drive(below(2), 1'b0);
      pulse_load(1);
    end

    // RESET DURING A SHIFT
    for (int stop = 1; stop < 14; stop += 3) begin
      for (int bit_index = 0; bit_index < stop; bit_index++)
        drive(below(2), 1'b0);
      reset_between_edges(1 + stop % 3);
      shift_word(7'b1100101);
      pulse_load(1);
    end

    // LONG SHIFTS
    repeat (3) begin
      repeat (100 + below(50)) drive(below(2), 1'b0);
      pulse_load(1);
    end

    // RANDOM CYCLES
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      draw = below(1000);
      if (draw < 5)
        reset_between_edges(1 + below(3));
      else if (draw < 60)
        shift_word($unsigned($random(seed)));
      else
        drive(below(2), draw < 200);
    end

    drive(1'b0, 1'b0);
    @(posedge clk);
    #(SAMPLE + 1ns);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
