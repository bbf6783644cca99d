// Serial trim register for the LNA bias and cap-bank codes.
module lna_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sdi,
  input  logic       load,
  output logic       sdo,
  output logic [3:0] bias_code,
  output logic [2:0] cap_code
);

  logic [6:0] shift;

  // SHIFT REGISTER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      shift <= '0;
    else if (!load)
      shift <= {shift[5:0], sdi};

  assign sdo = shift[6];

  // TRIM CODES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bias_code <= 4'b1000;
      cap_code  <= 3'b100;
    end else if (load) begin
      bias_code <= shift[6:3];
      cap_code  <= shift[2:0];
    end

endmodule
