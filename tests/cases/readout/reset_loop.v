/* A NAND and an inverter closed into a ring through the RESET_B input of a flip-flop, whose clear needs no clock edge */

module readout(en, clk, cco, word, done);
  input en;
  wire en;
  input clk;
  wire clk;
  input cco;
  wire cco;
  output [1:0] word;
  wire [1:0] word;
  output done;
  wire done;
  wire _0_;
  wire \bits[1] ;
  wire \loop[0] ;
  wire \loop[1] ;
  sky130_fd_sc_hd__clkinv_1 _1_ (
    .A(en),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(cco),
    .D(\bits[1] ),
    .Q(word[0]),
    .RESET_B(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _3_ (
    .CLK(clk),
    .D(word[0]),
    .Q(word[1]),
    .RESET_B(en)
  );
  sky130_fd_sc_hd__conb_1 _4_ (
    .HI(\bits[1] )
  );
  sky130_fd_sc_hd__nand2_1 _5_ (
    .A(word[1]),
    .B(done),
    .Y(\loop[0] )
  );
  sky130_fd_sc_hd__clkinv_1 _6_ (
    .A(\loop[0] ),
    .Y(\loop[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _7_ (
    .CLK(clk),
    .D(\bits[1] ),
    .Q(done),
    .RESET_B(\loop[1] )
  );
endmodule
