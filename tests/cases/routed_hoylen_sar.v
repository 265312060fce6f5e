// Generated file, not written by hand: the routed netlist 6_final.v that flow/run.sh
// (make flow) writes for the controller, kept as the known-good case of the routed logic
// bench tests. It equals the 6_final.v of the flow run of 2026-12-26, 17:06 UTC (make flow).
module hoylen_sar (ab,
    armed,
    clk,
    cmp,
    en,
    eq,
    pd,
    rdy,
    trim,
    code);
 input ab;
 output armed;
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
 wire _064_;
 wire _065_;
 wire net1;
 wire net5;
 wire net2;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire net10;
 wire net11;
 wire net3;
 wire net12;
 wire eq_n;
 wire eq_p;
 wire net4;
 wire net13;
 wire rdy_stored;
 wire s1;
 wire s2;
 wire s3;
 wire net14;
 wire net20;
 wire net21;
 wire clknet_2_1__leaf_clk;
 wire clknet_2_0__leaf_clk;
 wire net22;
 wire clknet_2_2__leaf_clk;
 wire clknet_2_3__leaf_clk;
 wire net23;
 wire [4:0] step;
 wire [4:0] step_next;

 sg13g2_inv_1 _066_ (.Y(_024_),
    .A(net2));
 sg13g2_inv_1 _067_ (.Y(_025_),
    .A(step[2]));
 sg13g2_inv_1 _068_ (.Y(_026_),
    .A(step[0]));
 sg13g2_nor2_1 _069_ (.A(_025_),
    .B(_026_),
    .Y(_027_));
 sg13g2_nor2_1 _070_ (.A(step[3]),
    .B(step[4]),
    .Y(_028_));
 sg13g2_nand2_1 _071_ (.Y(_029_),
    .A(_027_),
    .B(_028_));
 sg13g2_nor2_1 _072_ (.A(step[1]),
    .B(_029_),
    .Y(_030_));
 sg13g2_inv_1 _073_ (.Y(_031_),
    .A(s2));
 sg13g2_nor2_1 _074_ (.A(s3),
    .B(_031_),
    .Y(_032_));
 sg13g2_inv_1 _075_ (.Y(_033_),
    .A(_032_));
 sg13g2_o21ai_1 _076_ (.B1(_033_),
    .Y(_034_),
    .A1(_003_),
    .A2(_030_));
 sg13g2_a21oi_1 _077_ (.A1(_024_),
    .A2(_030_),
    .Y(_009_),
    .B1(_034_));
 sg13g2_inv_1 _078_ (.Y(net11),
    .A(_003_));
 sg13g2_inv_1 _079_ (.Y(_035_),
    .A(step[4]));
 sg13g2_nand2_1 _080_ (.Y(_036_),
    .A(_035_),
    .B(step[3]));
 sg13g2_nor2_1 _081_ (.A(_026_),
    .B(_036_),
    .Y(_037_));
 sg13g2_inv_1 _082_ (.Y(_038_),
    .A(_037_));
 sg13g2_nor2_1 _083_ (.A(step[2]),
    .B(_038_),
    .Y(_039_));
 sg13g2_inv_1 _084_ (.Y(_040_),
    .A(_039_));
 sg13g2_nor3_1 _085_ (.A(step[1]),
    .B(_024_),
    .C(_040_),
    .Y(_041_));
 sg13g2_inv_1 _086_ (.Y(_042_),
    .A(step[1]));
 sg13g2_nor2_1 _087_ (.A(_026_),
    .B(_042_),
    .Y(_043_));
 sg13g2_xnor2_1 _088_ (.Y(_044_),
    .A(_025_),
    .B(_043_));
 sg13g2_a21oi_1 _089_ (.A1(_040_),
    .A2(_029_),
    .Y(_045_),
    .B1(_044_));
 sg13g2_nor2_1 _090_ (.A(net9),
    .B(_045_),
    .Y(_046_));
 sg13g2_nor3_1 _091_ (.A(_032_),
    .B(_041_),
    .C(_046_),
    .Y(_008_));
 sg13g2_or2_1 _092_ (.X(_007_),
    .B(net14),
    .A(net5));
 sg13g2_inv_1 _093_ (.Y(_047_),
    .A(rdy_stored));
 sg13g2_inv_1 _094_ (.Y(_048_),
    .A(_027_));
 sg13g2_nor3_1 _095_ (.A(step[3]),
    .B(step[1]),
    .C(_035_),
    .Y(_049_));
 sg13g2_nor2_1 _096_ (.A(step[0]),
    .B(net1),
    .Y(_050_));
 sg13g2_a21oi_1 _097_ (.A1(_025_),
    .A2(net1),
    .Y(_051_),
    .B1(_050_));
 sg13g2_nand4_1 _098_ (.B(_033_),
    .C(_049_),
    .A(_048_),
    .Y(_052_),
    .D(_051_));
 sg13g2_a22oi_1 _099_ (.Y(_006_),
    .B1(_047_),
    .B2(_052_),
    .A2(s1),
    .A1(_031_));
 sg13g2_nor2_1 _100_ (.A(step[0]),
    .B(step[1]),
    .Y(_053_));
 sg13g2_nor3_1 _101_ (.A(step[2]),
    .B(step[3]),
    .C(_035_),
    .Y(_054_));
 sg13g2_o21ai_1 _102_ (.B1(_054_),
    .Y(_055_),
    .A1(net1),
    .A2(_053_));
 sg13g2_o21ai_1 _103_ (.B1(_035_),
    .Y(_056_),
    .A1(step[2]),
    .A2(step[3]));
 sg13g2_a21oi_1 _104_ (.A1(_055_),
    .A2(_056_),
    .Y(_057_),
    .B1(_032_));
 sg13g2_inv_1 _105_ (.Y(_058_),
    .A(_057_));
 sg13g2_nor3_1 _106_ (.A(_043_),
    .B(_053_),
    .C(_058_),
    .Y(step_next[1]));
 sg13g2_a21oi_1 _107_ (.A1(_027_),
    .A2(step[1]),
    .Y(_059_),
    .B1(_036_));
 sg13g2_nor3_1 _108_ (.A(_028_),
    .B(_059_),
    .C(_058_),
    .Y(step_next[4]));
 sg13g2_o21ai_1 _109_ (.B1(_033_),
    .Y(_060_),
    .A1(_059_),
    .A2(_045_));
 sg13g2_inv_1 _110_ (.Y(step_next[3]),
    .A(_060_));
 sg13g2_nand2_1 _111_ (.Y(_061_),
    .A(_055_),
    .B(_056_));
 sg13g2_a21oi_1 _112_ (.A1(_061_),
    .A2(_044_),
    .Y(_062_),
    .B1(_032_));
 sg13g2_inv_1 _113_ (.Y(step_next[2]),
    .A(_062_));
 sg13g2_nor2_1 _114_ (.A(step[0]),
    .B(_058_),
    .Y(step_next[0]));
 sg13g2_inv_1 _115_ (.Y(_063_),
    .A(s1));
 sg13g2_inv_1 _116_ (.Y(_064_),
    .A(net3));
 sg13g2_a21oi_1 _117_ (.A1(_063_),
    .A2(_064_),
    .Y(_065_),
    .B1(s3));
 sg13g2_nor2_1 _118_ (.A(_047_),
    .B(_065_),
    .Y(net13));
 sg13g2_nor2b_1 _119_ (.A(eq_n),
    .B_N(eq_p),
    .Y(net12));
 sg13g2_nand2b_1 _120_ (.Y(_014_),
    .B(step_next[2]),
    .A_N(step_next[4]));
 sg13g2_nand2_1 _121_ (.Y(_000_),
    .A(_060_),
    .B(_014_));
 sg13g2_a21oi_1 _122_ (.A1(_060_),
    .A2(_014_),
    .Y(_001_),
    .B1(step_next[0]));
 sg13g2_o21ai_1 _123_ (.B1(_064_),
    .Y(_002_),
    .A1(s2),
    .A2(_063_));
 sg13g2_inv_1 _124_ (.Y(_004_),
    .A(net4));
 sg13g2_inv_1 _125_ (.Y(_015_),
    .A(_029_));
 sg13g2_nor2_1 _126_ (.A(_042_),
    .B(_024_),
    .Y(_016_));
 sg13g2_o21ai_1 _127_ (.B1(_033_),
    .Y(_017_),
    .A1(net10),
    .A2(_015_));
 sg13g2_a21oi_1 _128_ (.A1(_015_),
    .A2(_016_),
    .Y(_013_),
    .B1(_017_));
 sg13g2_a21oi_1 _129_ (.A1(_044_),
    .A2(_037_),
    .Y(_018_),
    .B1(net7));
 sg13g2_nor2_1 _130_ (.A(_036_),
    .B(_048_),
    .Y(_019_));
 sg13g2_inv_1 _131_ (.Y(_020_),
    .A(_019_));
 sg13g2_nor3_1 _132_ (.A(step[1]),
    .B(_024_),
    .C(_020_),
    .Y(_021_));
 sg13g2_nor3_1 _133_ (.A(_032_),
    .B(_018_),
    .C(_021_),
    .Y(_012_));
 sg13g2_o21ai_1 _134_ (.B1(_033_),
    .Y(_022_),
    .A1(net6),
    .A2(_019_));
 sg13g2_a21oi_1 _135_ (.A1(_016_),
    .A2(_019_),
    .Y(_011_),
    .B1(_022_));
 sg13g2_o21ai_1 _136_ (.B1(_033_),
    .Y(_023_),
    .A1(net8),
    .A2(_039_));
 sg13g2_a21oi_1 _137_ (.A1(_039_),
    .A2(_016_),
    .Y(_010_),
    .B1(_023_));
 sg13g2_inv_1 _138__22 (.Y(net22),
    .A(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _139_ (.RESET_B(net21),
    .D(_006_),
    .Q(rdy_stored),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_1 _140_ (.RESET_B(_004_),
    .D(_007_),
    .Q(net5),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _141_ (.RESET_B(net21),
    .D(_009_),
    .Q(_003_),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_1 _142_ (.RESET_B(net21),
    .D(_013_),
    .Q(net10),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_1 _143_ (.RESET_B(net20),
    .D(_008_),
    .Q(net9),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _144_ (.RESET_B(net20),
    .D(_010_),
    .Q(net8),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _145_ (.RESET_B(net20),
    .D(_011_),
    .Q(net6),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _146_ (.RESET_B(net20),
    .D(_012_),
    .Q(net7),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _147_ (.RESET_B(net21),
    .D(_002_),
    .Q(s1),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_1 _148_ (.RESET_B(net21),
    .D(s1),
    .Q(s2),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _149_ (.RESET_B(net21),
    .D(s2),
    .Q(s3),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _150_ (.RESET_B(_004_),
    .D(_000_),
    .Q(net14),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _151_ (.RESET_B(net20),
    .D(step_next[0]),
    .Q(step[0]),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _152_ (.RESET_B(net21),
    .D(step_next[1]),
    .Q(step[1]),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _153_ (.RESET_B(net20),
    .D(step_next[2]),
    .Q(step[2]),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _154_ (.RESET_B(net20),
    .D(step_next[3]),
    .Q(step[3]),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _155_ (.RESET_B(net21),
    .D(step_next[4]),
    .Q(step[4]),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _156_ (.RESET_B(net20),
    .D(_001_),
    .Q(eq_p),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _157_ (.RESET_B(_004_),
    .D(eq_p),
    .Q(eq_n),
    .CLK(net22));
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
 sg13g2_buf_1 clkload0 (.A(clknet_2_0__leaf_clk));
 sg13g2_buf_1 clkload1 (.A(clknet_2_2__leaf_clk));
 sg13g2_inv_1 clkload2 (.A(clknet_2_3__leaf_clk));
 sg13g2_dlygate4sd3_1 hold23 (.A(cmp),
    .X(net23));
 sg13g2_buf_1 input1 (.A(ab),
    .X(net1));
 sg13g2_buf_1 input2 (.A(net23),
    .X(net2));
 sg13g2_buf_1 input3 (.A(en),
    .X(net3));
 sg13g2_buf_1 input4 (.A(pd),
    .X(net4));
 sg13g2_buf_1 output10 (.A(net10),
    .X(code[4]));
 sg13g2_buf_1 output11 (.A(net11),
    .X(code[5]));
 sg13g2_buf_1 output12 (.A(net12),
    .X(eq));
 sg13g2_buf_1 output13 (.A(net13),
    .X(rdy));
 sg13g2_buf_1 output14 (.A(net14),
    .X(trim));
 sg13g2_buf_1 output5 (.A(net5),
    .X(armed));
 sg13g2_buf_1 output6 (.A(net6),
    .X(code[0]));
 sg13g2_buf_1 output7 (.A(net7),
    .X(code[1]));
 sg13g2_buf_1 output8 (.A(net8),
    .X(code[2]));
 sg13g2_buf_1 output9 (.A(net9),
    .X(code[3]));
 sg13g2_buf_1 place20 (.A(_004_),
    .X(net20));
 sg13g2_buf_1 place21 (.A(_004_),
    .X(net21));
endmodule
