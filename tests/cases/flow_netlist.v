module lna_ctrl(clk, rst_n, sdi, load, sdo, bias_code, cap_code);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input sdi;
  wire sdi;
  input load;
  wire load;
  output sdo;
  wire sdo;
  output [3:0] bias_code;
  wire [3:0] bias_code;
  output [2:0] cap_code;
  wire [2:0] cap_code;
  wire _00_;
  sg13g2_inv_1 _20_ (
    .A(_00_),
    .Y(bias_code[3])
  );
  sg13g2_mux2_1 _24_ (
    .A0(bias_code[2]),
    .A1(sdi),
    .S(load),
    .X(_00_)
  );
  (* src = "rtl/lna_ctrl.sv:16.3-20.36" *)
  sg13g2_dfrbpq_1 \bias_code[0]$_DFFE_PN0P_  (
    .CLK(clk),
    .D(_00_),
    .Q(bias_code[0]),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 \bias_code[1]$_DFFE_PN0P_  (
    .CLK(clk),
    .D(_00_),
    .Q(bias_code[1]),
    .RESET_B(rst_n)
  );
endmodule
