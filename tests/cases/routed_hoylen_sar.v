// Generated file, not written by hand: the routed netlist 6_final.v that flow/run.sh
// (make flow) writes for the controller, kept as the known-good case of the routed logic
// bench tests. It equals the 6_final.v of the flow run of 2026-12-26, 12:42 UTC (make flow-png).
module hoylen_sar (clk,
    cmp,
    en,
    eq,
    pd,
    rdy,
    trim,
    code);
 input clk;
 input cmp;
 input en;
 output eq;
 input pd;
 output rdy;
 output trim;
 output [5:0] code;

 wire _000_;
 wire _001_;
 wire _002_;
 wire _003_;
 wire _004_;
 wire clknet_0_clk;
 wire _006_;
 wire _007_;
 wire _008_;
 wire _009_;
 wire _010_;
 wire _011_;
 wire _012_;
 wire _013_;
 wire _014_;
 wire _015_;
 wire _016_;
 wire _017_;
 wire _018_;
 wire _019_;
 wire _020_;
 wire _021_;
 wire _022_;
 wire _023_;
 wire _024_;
 wire _025_;
 wire _026_;
 wire _027_;
 wire _028_;
 wire _029_;
 wire _030_;
 wire _031_;
 wire _032_;
 wire _033_;
 wire _034_;
 wire _035_;
 wire _036_;
 wire _037_;
 wire _038_;
 wire _039_;
 wire _040_;
 wire _041_;
 wire _042_;
 wire _043_;
 wire _044_;
 wire _045_;
 wire _046_;
 wire _047_;
 wire _048_;
 wire _049_;
 wire _050_;
 wire _051_;
 wire _052_;
 wire _053_;
 wire _054_;
 wire _055_;
 wire _056_;
 wire _057_;
 wire _058_;
 wire _059_;
 wire _060_;
 wire _061_;
 wire _062_;
 wire _063_;
 wire net1;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire net2;
 wire net10;
 wire eq_n;
 wire eq_p;
 wire net3;
 wire net11;
 wire rdy_stored;
 wire s1;
 wire s2;
 wire s3;
 wire net12;
 wire net26;
 wire clknet_2_0__leaf_clk;
 wire net23;
 wire net25;
 wire clknet_2_2__leaf_clk;
 wire clknet_2_3__leaf_clk;
 wire net24;
 wire clknet_2_1__leaf_clk;
 wire net27;
 wire [4:0] step;
 wire [4:0] step_next;

 sg13g2_inv_1 _064_ (.Y(net9),
    .A(_003_));
 sg13g2_nor2_1 _065_ (.A(step[0]),
    .B(step[4]),
    .Y(_022_));
 sg13g2_nand2_1 _066_ (.Y(_023_),
    .A(_022_),
    .B(step[2]));
 sg13g2_nor2_1 _067_ (.A(step[3]),
    .B(_023_),
    .Y(_024_));
 sg13g2_inv_1 _068_ (.Y(_025_),
    .A(step[2]));
 sg13g2_nand3_1 _069_ (.B(step[3]),
    .C(_025_),
    .A(_022_),
    .Y(_026_));
 sg13g2_nor2_1 _070_ (.A(net23),
    .B(_026_),
    .Y(_027_));
 sg13g2_nor3_1 _071_ (.A(net8),
    .B(_024_),
    .C(_027_),
    .Y(_028_));
 sg13g2_inv_1 _072_ (.Y(_029_),
    .A(net1));
 sg13g2_nor3_1 _073_ (.A(net23),
    .B(_029_),
    .C(_026_),
    .Y(_030_));
 sg13g2_inv_1 _074_ (.Y(_031_),
    .A(_024_));
 sg13g2_inv_1 _075_ (.Y(_032_),
    .A(s2));
 sg13g2_nor2_1 _076_ (.A(s3),
    .B(_032_),
    .Y(_033_));
 sg13g2_inv_1 _077_ (.Y(_034_),
    .A(_033_));
 sg13g2_o21ai_1 _078_ (.B1(_034_),
    .Y(_035_),
    .A1(net23),
    .A2(_031_));
 sg13g2_nor3_1 _079_ (.A(_028_),
    .B(_030_),
    .C(_035_),
    .Y(_007_));
 sg13g2_inv_1 _080_ (.Y(_004_),
    .A(net3));
 sg13g2_inv_1 _081_ (.Y(_036_),
    .A(step[3]));
 sg13g2_o21ai_1 _082_ (.B1(net5),
    .Y(_037_),
    .A1(_036_),
    .A2(_023_));
 sg13g2_nor2_1 _083_ (.A(_036_),
    .B(_023_),
    .Y(_038_));
 sg13g2_nand2_1 _084_ (.Y(_039_),
    .A(net23),
    .B(net1));
 sg13g2_nand2_1 _085_ (.Y(_040_),
    .A(_038_),
    .B(_039_));
 sg13g2_a21oi_1 _086_ (.A1(_037_),
    .A2(_040_),
    .Y(_006_),
    .B1(_035_));
 sg13g2_inv_1 _087_ (.Y(_041_),
    .A(step[4]));
 sg13g2_nor3_1 _088_ (.A(step[3]),
    .B(step[2]),
    .C(_041_),
    .Y(_042_));
 sg13g2_inv_1 _089_ (.Y(_043_),
    .A(step[1]));
 sg13g2_a21oi_1 _090_ (.A1(_036_),
    .A2(_025_),
    .Y(_044_),
    .B1(step[4]));
 sg13g2_a21oi_1 _091_ (.A1(_042_),
    .A2(_043_),
    .Y(_045_),
    .B1(_044_));
 sg13g2_a21oi_1 _092_ (.A1(step[0]),
    .A2(step[1]),
    .Y(_046_),
    .B1(step[2]));
 sg13g2_inv_1 _093_ (.Y(_047_),
    .A(step[0]));
 sg13g2_nor3_1 _094_ (.A(_047_),
    .B(_043_),
    .C(_025_),
    .Y(_048_));
 sg13g2_inv_1 _095_ (.Y(_049_),
    .A(_048_));
 sg13g2_nor2_1 _096_ (.A(step[4]),
    .B(_033_),
    .Y(_050_));
 sg13g2_nand3b_1 _097_ (.B(_049_),
    .C(_050_),
    .Y(_051_),
    .A_N(_046_));
 sg13g2_inv_1 _098_ (.Y(step_next[2]),
    .A(_051_));
 sg13g2_nor2_1 _099_ (.A(_033_),
    .B(step_next[2]),
    .Y(_052_));
 sg13g2_o21ai_1 _100_ (.B1(_050_),
    .Y(_053_),
    .A1(_036_),
    .A2(_049_));
 sg13g2_nand2_1 _101_ (.Y(_054_),
    .A(_052_),
    .B(_053_));
 sg13g2_nor2_1 _102_ (.A(_045_),
    .B(_054_),
    .Y(step_next[4]));
 sg13g2_a21oi_1 _103_ (.A1(_036_),
    .A2(_049_),
    .Y(step_next[3]),
    .B1(_053_));
 sg13g2_xnor2_1 _104_ (.Y(_055_),
    .A(step[0]),
    .B(step[1]));
 sg13g2_o21ai_1 _105_ (.B1(_034_),
    .Y(step_next[1]),
    .A1(_055_),
    .A2(_045_));
 sg13g2_nand3_1 _106_ (.B(_047_),
    .C(_043_),
    .A(_042_),
    .Y(_056_));
 sg13g2_nand2_1 _107_ (.Y(_057_),
    .A(_044_),
    .B(_047_));
 sg13g2_nand3_1 _108_ (.B(_057_),
    .C(_034_),
    .A(_056_),
    .Y(step_next[0]));
 sg13g2_inv_1 _109_ (.Y(_058_),
    .A(rdy_stored));
 sg13g2_inv_1 _110_ (.Y(_059_),
    .A(s1));
 sg13g2_inv_1 _111_ (.Y(_060_),
    .A(net2));
 sg13g2_a21oi_1 _112_ (.A1(_059_),
    .A2(_060_),
    .Y(_061_),
    .B1(s3));
 sg13g2_nor2_1 _113_ (.A(_058_),
    .B(_061_),
    .Y(net11));
 sg13g2_nor2b_1 _114_ (.A(eq_n),
    .B_N(eq_p),
    .Y(net10));
 sg13g2_nor2_1 _115_ (.A(_033_),
    .B(_057_),
    .Y(_001_));
 sg13g2_nand2b_1 _116_ (.Y(_000_),
    .B(_052_),
    .A_N(_044_));
 sg13g2_o21ai_1 _117_ (.B1(_060_),
    .Y(_002_),
    .A1(s2),
    .A2(_059_));
 sg13g2_nand2b_1 _118_ (.Y(_062_),
    .B(_029_),
    .A_N(_056_));
 sg13g2_a22oi_1 _119_ (.Y(_063_),
    .B1(net4),
    .B2(_056_),
    .A2(net23),
    .A1(_038_));
 sg13g2_a21oi_1 _120_ (.A1(_062_),
    .A2(_063_),
    .Y(_012_),
    .B1(_035_));
 sg13g2_inv_1 _121__26 (.Y(net26),
    .A(clknet_2_3__leaf_clk));
 sg13g2_inv_1 _122_ (.Y(_013_),
    .A(_026_));
 sg13g2_inv_1 _123_ (.Y(_014_),
    .A(net6));
 sg13g2_o21ai_1 _124_ (.B1(_014_),
    .Y(_015_),
    .A1(net23),
    .A2(_023_));
 sg13g2_a21oi_1 _125_ (.A1(net23),
    .A2(_013_),
    .Y(_016_),
    .B1(_015_));
 sg13g2_nor3_1 _126_ (.A(net23),
    .B(_029_),
    .C(_023_),
    .Y(_017_));
 sg13g2_nor3_1 _127_ (.A(_016_),
    .B(_017_),
    .C(_035_),
    .Y(_011_));
 sg13g2_nand2_1 _128_ (.Y(_018_),
    .A(_026_),
    .B(net7));
 sg13g2_nand2_1 _129_ (.Y(_019_),
    .A(_013_),
    .B(_039_));
 sg13g2_a21oi_1 _130_ (.A1(_018_),
    .A2(_019_),
    .Y(_010_),
    .B1(_035_));
 sg13g2_nand4_1 _131_ (.B(_047_),
    .C(step[1]),
    .A(_034_),
    .Y(_020_),
    .D(_042_));
 sg13g2_a22oi_1 _132_ (.Y(_009_),
    .B1(_058_),
    .B2(_020_),
    .A2(s1),
    .A1(_032_));
 sg13g2_o21ai_1 _133_ (.B1(_034_),
    .Y(_021_),
    .A1(_003_),
    .A2(_024_));
 sg13g2_a21oi_1 _134_ (.A1(_024_),
    .A2(_039_),
    .Y(_008_),
    .B1(_021_));
 sg13g2_dfrbpq_1 _135_ (.RESET_B(net24),
    .D(_009_),
    .Q(rdy_stored),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _136_ (.RESET_B(net25),
    .D(_008_),
    .Q(_003_),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_1 _137_ (.RESET_B(net25),
    .D(_007_),
    .Q(net8),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _138_ (.RESET_B(net25),
    .D(_010_),
    .Q(net7),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _139_ (.RESET_B(net25),
    .D(_011_),
    .Q(net6),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _140_ (.RESET_B(net25),
    .D(_012_),
    .Q(net4),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _141_ (.RESET_B(_004_),
    .D(_006_),
    .Q(net5),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _142_ (.RESET_B(net24),
    .D(_002_),
    .Q(s1),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _143_ (.RESET_B(net24),
    .D(s1),
    .Q(s2),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _144_ (.RESET_B(net24),
    .D(s2),
    .Q(s3),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _145_ (.RESET_B(net25),
    .D(_000_),
    .Q(net12),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_1 _146_ (.RESET_B(net24),
    .D(step_next[0]),
    .Q(step[0]),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _147_ (.RESET_B(_004_),
    .D(step_next[1]),
    .Q(step[1]),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _148_ (.RESET_B(net24),
    .D(step_next[2]),
    .Q(step[2]),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _149_ (.RESET_B(_004_),
    .D(step_next[3]),
    .Q(step[3]),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _150_ (.RESET_B(net24),
    .D(step_next[4]),
    .Q(step[4]),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _151_ (.RESET_B(net25),
    .D(_001_),
    .Q(eq_p),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_1 _152_ (.RESET_B(net25),
    .D(eq_p),
    .Q(eq_n),
    .CLK(net26));
 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_buf_4 clkbuf_2_0__f_clk (.X(clknet_2_0__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_2_1__f_clk (.X(clknet_2_1__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_2_2__f_clk (.X(clknet_2_2__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_2_3__f_clk (.X(clknet_2_3__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_inv_1 clkload0 (.A(clknet_2_1__leaf_clk));
 sg13g2_inv_1 clkload1 (.A(clknet_2_3__leaf_clk));
 sg13g2_dlygate4sd3_1 hold27 (.A(cmp),
    .X(net27));
 sg13g2_buf_1 input1 (.A(net27),
    .X(net1));
 sg13g2_buf_1 input2 (.A(en),
    .X(net2));
 sg13g2_buf_1 input3 (.A(pd),
    .X(net3));
 sg13g2_buf_1 output10 (.A(net10),
    .X(eq));
 sg13g2_buf_1 output11 (.A(net11),
    .X(rdy));
 sg13g2_buf_1 output12 (.A(net12),
    .X(trim));
 sg13g2_buf_1 output4 (.A(net4),
    .X(code[0]));
 sg13g2_buf_1 output5 (.A(net5),
    .X(code[1]));
 sg13g2_buf_1 output6 (.A(net6),
    .X(code[2]));
 sg13g2_buf_1 output7 (.A(net7),
    .X(code[3]));
 sg13g2_buf_1 output8 (.A(net8),
    .X(code[4]));
 sg13g2_buf_1 output9 (.A(net9),
    .X(code[5]));
 sg13g2_buf_1 place23 (.A(step[1]),
    .X(net23));
 sg13g2_buf_1 place24 (.A(_004_),
    .X(net24));
 sg13g2_buf_1 place25 (.A(_004_),
    .X(net25));
endmodule
