module counter(clk_ref, rst_n, vfc_clk, code);
  input clk_ref;
  input rst_n;
  input vfc_clk;
  output [1:0] code;
  wire [1:0] count_q;
  wire [1:0] gray_q;
  wire [1:0] sync_meta;
  sky130_fd_sc_hd__dfrtp_1 _20_ (
    .CLK(vfc_clk),
    .D(_01_),
    .Q(count_q[0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 _21_ (
    .CLK(vfc_clk),
    .D(_02_),
    .Q(count_q[1]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__xor2_1 _22_ (
    .A(count_q[0]),
    .B(count_q[1]),
    .X(gray_q[0])
  );
  sky130_fd_sc_hd__dfrtp_1 _23_ (
    .CLK(clk_ref),
    .D(gray_q[0]),
    .Q(sync_meta[0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 _24_ (
    .CLK(clk_ref),
    .D(count_q[1]),
    .Q(sync_meta[1]),
    .RESET_B(rst_n)
  );
endmodule
