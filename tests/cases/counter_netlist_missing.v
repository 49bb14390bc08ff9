module counter(clk_ref, rst_n, vfc_clk, code);
  input clk_ref;
  wire clk_ref;
  input rst_n;
  wire rst_n;
  input vfc_clk;
  wire vfc_clk;
  output [1:0] code;
  wire [1:0] code;
  (* hdlname = "gray_q" *)
  wire \gray_q[0] ;
  wire \gray_q[1] ;
  wire _05_;
  wire _06_;
  wire _07_;
  (* src = "rtl/counter.sv:36.5" *)
  sky130_fd_sc_hd__dfrtp_1 \gray_q[0]$_DFF_PN0_  (
    .CLK(vfc_clk),
    .D(_05_),
    .Q(\gray_q[0] ),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 \gray_q[1]$_DFF_PN0_  (
    .CLK(_07_),
    .D(_06_),
    .Q(\gray_q[1] ),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__clkbuf_2 _10_ (
    .A(vfc_clk),
    .X(_07_)
  );
  sky130_fd_sc_hd__dlygate4sd3_1 _11_ (
    .A(\gray_q[1] ),
    .X(_04_)
  );
  sky130_fd_sc_hd__dfrtp_1 \sync_meta[0]$_DFF_PN0_  (.CLK(clk_ref), .D(\gray_q[0] ), .Q(\sync_meta[0] ), .RESET_B(rst_n));
  sky130_fd_sc_hd__dfrtp_1 _30_ (
    .CLK(clk_ref),
    .D(_04_),
    .Q(_09_),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 \sync_q[0]$_DFF_PN0_  (
    .CLK(clk_ref),
    .D(\sync_meta[0] ),
    .Q(code[0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__xor2_1 _12_ (
    .A(\gray_q[0] ),
    .B(\gray_q[1] ),
    .X(_06_)
  );
  sky130_fd_sc_hd__inv_1 _13_ (
    .A(\gray_q[0] ),
    .Y(_05_)
  );
  assign code[1] = _09_;
endmodule
