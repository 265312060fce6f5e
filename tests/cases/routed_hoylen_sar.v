// Generated file, not written by hand: the routed netlist 6_final.v that flow/run.sh
// (make flow) writes for the controller, kept as the known-good case of the routed logic
// bench tests. It equals the 6_final.v of the flow run of 2026-12-26, 15:52 UTC (make flow-png).
module hoylen_sar (ab,
    clk,
    cmp,
    en,
    eq,
    pd,
    rdy,
    trim,
    code);
 input ab;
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
 wire net2;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire net10;
 wire net3;
 wire net11;
 wire eq_n;
 wire eq_p;
 wire net4;
 wire net12;
 wire rdy_stored;
 wire s1;
 wire s2;
 wire s3;
 wire net13;
 wire net19;
 wire net20;
 wire clknet_2_1__leaf_clk;
 wire clknet_2_0__leaf_clk;
 wire net21;
 wire clknet_2_2__leaf_clk;
 wire clknet_2_3__leaf_clk;
 wire net22;
 wire [4:0] step;
 wire [4:0] step_next;

 sg13g2_inv_1 _064_ (.Y(_023_),
    .A(step[4]));
 sg13g2_nand3_1 _065_ (.B(step[2]),
    .C(step[0]),
    .A(_023_),
    .Y(_024_));
 sg13g2_nor2_1 _066_ (.A(step[3]),
    .B(_024_),
    .Y(_025_));
 sg13g2_inv_1 _067_ (.Y(_026_),
    .A(step[1]));
 sg13g2_a21oi_1 _068_ (.A1(_025_),
    .A2(_026_),
    .Y(_027_),
    .B1(_003_));
 sg13g2_inv_1 _069_ (.Y(_028_),
    .A(s2));
 sg13g2_nor2_1 _070_ (.A(s3),
    .B(_028_),
    .Y(_029_));
 sg13g2_inv_1 _071_ (.Y(_030_),
    .A(_025_));
 sg13g2_nor3_1 _072_ (.A(step[1]),
    .B(net2),
    .C(_030_),
    .Y(_031_));
 sg13g2_nor3_1 _073_ (.A(_027_),
    .B(_029_),
    .C(_031_),
    .Y(_007_));
 sg13g2_inv_1 _074_ (.Y(net10),
    .A(_003_));
 sg13g2_inv_1 _075_ (.Y(_032_),
    .A(rdy_stored));
 sg13g2_inv_1 _076_ (.Y(_033_),
    .A(step[0]));
 sg13g2_nor2_1 _077_ (.A(net1),
    .B(_033_),
    .Y(_034_));
 sg13g2_nor3_1 _078_ (.A(step[2]),
    .B(step[3]),
    .C(_023_),
    .Y(_035_));
 sg13g2_nand2_1 _079_ (.Y(_036_),
    .A(_035_),
    .B(_026_));
 sg13g2_inv_1 _080_ (.Y(_037_),
    .A(step[2]));
 sg13g2_inv_1 _081_ (.Y(_038_),
    .A(step[3]));
 sg13g2_a21oi_1 _082_ (.A1(_037_),
    .A2(_038_),
    .Y(_039_),
    .B1(step[4]));
 sg13g2_inv_1 _083_ (.Y(_040_),
    .A(_039_));
 sg13g2_o21ai_1 _084_ (.B1(_040_),
    .Y(_041_),
    .A1(_034_),
    .A2(_036_));
 sg13g2_nor2_1 _085_ (.A(step[0]),
    .B(net1),
    .Y(_042_));
 sg13g2_nor2_1 _086_ (.A(_033_),
    .B(_026_),
    .Y(_043_));
 sg13g2_nor3_1 _087_ (.A(_042_),
    .B(_029_),
    .C(_043_),
    .Y(_044_));
 sg13g2_nand3b_1 _088_ (.B(_035_),
    .C(_044_),
    .Y(_045_),
    .A_N(_041_));
 sg13g2_a22oi_1 _089_ (.Y(_006_),
    .B1(_032_),
    .B2(_045_),
    .A2(s1),
    .A1(_028_));
 sg13g2_inv_1 _090_ (.Y(_004_),
    .A(net4));
 sg13g2_nand2_1 _091_ (.Y(_046_),
    .A(_033_),
    .B(_026_));
 sg13g2_nand3b_1 _092_ (.B(_041_),
    .C(_046_),
    .Y(_047_),
    .A_N(_043_));
 sg13g2_inv_1 _093_ (.Y(_048_),
    .A(_029_));
 sg13g2_nand2_1 _094_ (.Y(step_next[1]),
    .A(_047_),
    .B(_048_));
 sg13g2_nand2_1 _095_ (.Y(_049_),
    .A(_043_),
    .B(step[2]));
 sg13g2_nor2_1 _096_ (.A(step[4]),
    .B(_029_),
    .Y(_050_));
 sg13g2_o21ai_1 _097_ (.B1(_050_),
    .Y(_051_),
    .A1(_038_),
    .A2(_049_));
 sg13g2_a21oi_1 _098_ (.A1(_038_),
    .A2(_049_),
    .Y(step_next[3]),
    .B1(_051_));
 sg13g2_xnor2_1 _099_ (.Y(_052_),
    .A(_037_),
    .B(_043_));
 sg13g2_and2_1 _100_ (.A(_052_),
    .B(_050_),
    .X(step_next[2]));
 sg13g2_nor2_1 _101_ (.A(step_next[2]),
    .B(step_next[3]),
    .Y(_053_));
 sg13g2_nand2_1 _102_ (.Y(_000_),
    .A(_053_),
    .B(_048_));
 sg13g2_nor2b_1 _103_ (.A(_000_),
    .B_N(_041_),
    .Y(step_next[4]));
 sg13g2_nand2_1 _104_ (.Y(_054_),
    .A(_040_),
    .B(_036_));
 sg13g2_inv_1 _105_ (.Y(_055_),
    .A(_054_));
 sg13g2_o21ai_1 _106_ (.B1(_048_),
    .Y(step_next[0]),
    .A1(step[0]),
    .A2(_055_));
 sg13g2_inv_1 _107_ (.Y(_056_),
    .A(s1));
 sg13g2_inv_1 _108_ (.Y(_057_),
    .A(net3));
 sg13g2_a21oi_1 _109_ (.A1(_056_),
    .A2(_057_),
    .Y(_058_),
    .B1(s3));
 sg13g2_nor2_1 _110_ (.A(_032_),
    .B(_058_),
    .Y(net12));
 sg13g2_nor2b_1 _111_ (.A(eq_n),
    .B_N(eq_p),
    .Y(net11));
 sg13g2_nor2_1 _112_ (.A(step_next[0]),
    .B(_053_),
    .Y(_001_));
 sg13g2_o21ai_1 _113_ (.B1(_057_),
    .Y(_002_),
    .A1(s2),
    .A2(_056_));
 sg13g2_inv_1 _114__21 (.Y(net21),
    .A(clknet_2_3__leaf_clk));
 sg13g2_inv_1 _115_ (.Y(_059_),
    .A(net2));
 sg13g2_nor2_1 _116_ (.A(_026_),
    .B(_059_),
    .Y(_060_));
 sg13g2_o21ai_1 _117_ (.B1(_048_),
    .Y(_061_),
    .A1(net9),
    .A2(_025_));
 sg13g2_a21oi_1 _118_ (.A1(_025_),
    .A2(_060_),
    .Y(_012_),
    .B1(_061_));
 sg13g2_nor3_1 _119_ (.A(step[4]),
    .B(_033_),
    .C(_038_),
    .Y(_062_));
 sg13g2_nand3b_1 _120_ (.B(_062_),
    .C(step[2]),
    .Y(_063_),
    .A_N(_060_));
 sg13g2_o21ai_1 _121_ (.B1(_048_),
    .Y(_013_),
    .A1(_059_),
    .A2(_063_));
 sg13g2_a21oi_1 _122_ (.A1(_052_),
    .A2(_062_),
    .Y(_014_),
    .B1(net6));
 sg13g2_nor2_1 _123_ (.A(_013_),
    .B(_014_),
    .Y(_011_));
 sg13g2_o21ai_1 _124_ (.B1(net5),
    .Y(_015_),
    .A1(_038_),
    .A2(_024_));
 sg13g2_a21oi_1 _125_ (.A1(_063_),
    .A2(_015_),
    .Y(_010_),
    .B1(_029_));
 sg13g2_nand2_1 _126_ (.Y(_016_),
    .A(_062_),
    .B(_037_));
 sg13g2_inv_1 _127_ (.Y(_017_),
    .A(_016_));
 sg13g2_o21ai_1 _128_ (.B1(_048_),
    .Y(_018_),
    .A1(net7),
    .A2(_017_));
 sg13g2_a21oi_1 _129_ (.A1(_060_),
    .A2(_017_),
    .Y(_009_),
    .B1(_018_));
 sg13g2_nor2_1 _130_ (.A(step[1]),
    .B(_016_),
    .Y(_019_));
 sg13g2_nor2_1 _131_ (.A(_026_),
    .B(_030_),
    .Y(_020_));
 sg13g2_nor3_1 _132_ (.A(net8),
    .B(_019_),
    .C(_020_),
    .Y(_021_));
 sg13g2_a21oi_1 _133_ (.A1(_019_),
    .A2(net2),
    .Y(_022_),
    .B1(_029_));
 sg13g2_nor2b_1 _134_ (.A(_021_),
    .B_N(_022_),
    .Y(_008_));
 sg13g2_dfrbpq_1 _135_ (.RESET_B(net20),
    .D(_006_),
    .Q(rdy_stored),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _136_ (.RESET_B(net20),
    .D(_007_),
    .Q(_003_),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_1 _137_ (.RESET_B(net19),
    .D(_012_),
    .Q(net9),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _138_ (.RESET_B(net20),
    .D(_008_),
    .Q(net8),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_1 _139_ (.RESET_B(net19),
    .D(_009_),
    .Q(net7),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _140_ (.RESET_B(net19),
    .D(_010_),
    .Q(net5),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _141_ (.RESET_B(net19),
    .D(_011_),
    .Q(net6),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _142_ (.RESET_B(_004_),
    .D(_002_),
    .Q(s1),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _143_ (.RESET_B(net20),
    .D(s1),
    .Q(s2),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _144_ (.RESET_B(net20),
    .D(s2),
    .Q(s3),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _145_ (.RESET_B(_004_),
    .D(_000_),
    .Q(net13),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _146_ (.RESET_B(net19),
    .D(step_next[0]),
    .Q(step[0]),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _147_ (.RESET_B(net20),
    .D(step_next[1]),
    .Q(step[1]),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_1 _148_ (.RESET_B(net19),
    .D(step_next[2]),
    .Q(step[2]),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _149_ (.RESET_B(net19),
    .D(step_next[3]),
    .Q(step[3]),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _150_ (.RESET_B(net19),
    .D(step_next[4]),
    .Q(step[4]),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _151_ (.RESET_B(net20),
    .D(_001_),
    .Q(eq_p),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _152_ (.RESET_B(net20),
    .D(eq_p),
    .Q(eq_n),
    .CLK(net21));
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
 sg13g2_dlygate4sd3_1 hold22 (.A(cmp),
    .X(net22));
 sg13g2_buf_1 input1 (.A(ab),
    .X(net1));
 sg13g2_buf_1 input2 (.A(net22),
    .X(net2));
 sg13g2_buf_1 input3 (.A(en),
    .X(net3));
 sg13g2_buf_1 input4 (.A(pd),
    .X(net4));
 sg13g2_buf_1 output10 (.A(net10),
    .X(code[5]));
 sg13g2_buf_1 output11 (.A(net11),
    .X(eq));
 sg13g2_buf_1 output12 (.A(net12),
    .X(rdy));
 sg13g2_buf_1 output13 (.A(net13),
    .X(trim));
 sg13g2_buf_1 output5 (.A(net5),
    .X(code[0]));
 sg13g2_buf_1 output6 (.A(net6),
    .X(code[1]));
 sg13g2_buf_1 output7 (.A(net7),
    .X(code[2]));
 sg13g2_buf_1 output8 (.A(net8),
    .X(code[3]));
 sg13g2_buf_1 output9 (.A(net9),
    .X(code[4]));
 sg13g2_buf_1 place19 (.A(_004_),
    .X(net19));
 sg13g2_buf_1 place20 (.A(_004_),
    .X(net20));
endmodule
