// Generated file, not written by hand: the routed netlist 6_final.v that flow/run.sh
// (make flow) writes for the controller, kept as the known-good case of the routed logic
// bench tests. It equals the 6_final.v of the flow run of 2026-12-26, 16:30 UTC (make flow).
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
 wire _066_;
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
 wire net21;
 wire net22;
 wire clknet_2_1__leaf_clk;
 wire clknet_2_2__leaf_clk;
 wire net23;
 wire clknet_2_0__leaf_clk;
 wire clknet_2_3__leaf_clk;
 wire net24;
 wire [4:0] step;
 wire [4:0] step_next;

 sg13g2_inv_1 _067_ (.Y(_025_),
    .A(s2));
 sg13g2_nor2_1 _068_ (.A(s3),
    .B(_025_),
    .Y(_026_));
 sg13g2_inv_1 _069_ (.Y(_027_),
    .A(step[1]));
 sg13g2_inv_1 _070_ (.Y(_028_),
    .A(step[0]));
 sg13g2_inv_1 _071_ (.Y(_029_),
    .A(step[2]));
 sg13g2_nor2_1 _072_ (.A(step[4]),
    .B(_029_),
    .Y(_030_));
 sg13g2_inv_1 _073_ (.Y(_031_),
    .A(_030_));
 sg13g2_nor3_1 _074_ (.A(_028_),
    .B(step[3]),
    .C(_031_),
    .Y(_032_));
 sg13g2_inv_1 _075_ (.Y(_033_),
    .A(_032_));
 sg13g2_nor2_1 _076_ (.A(_027_),
    .B(_033_),
    .Y(_034_));
 sg13g2_inv_1 _077_ (.Y(_035_),
    .A(step[3]));
 sg13g2_nor2_1 _078_ (.A(step[4]),
    .B(_035_),
    .Y(_036_));
 sg13g2_inv_1 _079_ (.Y(_037_),
    .A(_036_));
 sg13g2_nor2_1 _080_ (.A(_028_),
    .B(_037_),
    .Y(_038_));
 sg13g2_inv_1 _081_ (.Y(_039_),
    .A(_038_));
 sg13g2_nor2_1 _082_ (.A(step[2]),
    .B(_039_),
    .Y(_040_));
 sg13g2_inv_1 _083_ (.Y(_041_),
    .A(_040_));
 sg13g2_nor2_1 _084_ (.A(step[1]),
    .B(_041_),
    .Y(_042_));
 sg13g2_nor3_1 _085_ (.A(net9),
    .B(_034_),
    .C(_042_),
    .Y(_043_));
 sg13g2_and2_1 _086_ (.A(_042_),
    .B(net2),
    .X(_044_));
 sg13g2_nor3_1 _087_ (.A(_026_),
    .B(_043_),
    .C(_044_),
    .Y(_008_));
 sg13g2_or2_1 _088_ (.X(_007_),
    .B(net14),
    .A(net5));
 sg13g2_inv_1 _089_ (.Y(_045_),
    .A(rdy_stored));
 sg13g2_inv_1 _090_ (.Y(_046_),
    .A(_026_));
 sg13g2_nand2_1 _091_ (.Y(_047_),
    .A(step[1]),
    .B(net1));
 sg13g2_o21ai_1 _092_ (.B1(_047_),
    .Y(_048_),
    .A1(net1),
    .A2(_028_));
 sg13g2_a21oi_1 _093_ (.A1(step[0]),
    .A2(step[1]),
    .Y(_049_),
    .B1(step[2]));
 sg13g2_nor2b_1 _094_ (.A(step[3]),
    .B_N(step[4]),
    .Y(_050_));
 sg13g2_nand4_1 _095_ (.B(_048_),
    .C(_049_),
    .A(_046_),
    .Y(_051_),
    .D(_050_));
 sg13g2_a22oi_1 _096_ (.Y(_006_),
    .B1(_045_),
    .B2(_051_),
    .A2(s1),
    .A1(_025_));
 sg13g2_inv_1 _097_ (.Y(_004_),
    .A(net4));
 sg13g2_xnor2_1 _098_ (.Y(_052_),
    .A(step[0]),
    .B(step[1]));
 sg13g2_nand3_1 _099_ (.B(_029_),
    .C(_027_),
    .A(_050_),
    .Y(_053_));
 sg13g2_nand3_1 _100_ (.B(_037_),
    .C(_031_),
    .A(_053_),
    .Y(_054_));
 sg13g2_o21ai_1 _101_ (.B1(_054_),
    .Y(_055_),
    .A1(_028_),
    .A2(net1));
 sg13g2_nor3_1 _102_ (.A(_029_),
    .B(_028_),
    .C(_027_),
    .Y(_056_));
 sg13g2_nor2_1 _103_ (.A(_049_),
    .B(_056_),
    .Y(_057_));
 sg13g2_inv_1 _104_ (.Y(_058_),
    .A(_057_));
 sg13g2_nor3_1 _105_ (.A(step[4]),
    .B(_026_),
    .C(_058_),
    .Y(step_next[2]));
 sg13g2_inv_1 _106_ (.Y(_059_),
    .A(_034_));
 sg13g2_nand2b_1 _107_ (.Y(_060_),
    .B(_036_),
    .A_N(_056_));
 sg13g2_a21oi_1 _108_ (.A1(_059_),
    .A2(_060_),
    .Y(step_next[3]),
    .B1(_026_));
 sg13g2_nor2_1 _109_ (.A(step_next[2]),
    .B(step_next[3]),
    .Y(_061_));
 sg13g2_nand2_1 _110_ (.Y(_000_),
    .A(_061_),
    .B(_046_));
 sg13g2_inv_1 _111_ (.Y(_062_),
    .A(_000_));
 sg13g2_a22oi_1 _112_ (.Y(step_next[1]),
    .B1(_055_),
    .B2(_062_),
    .A2(_052_),
    .A1(_046_));
 sg13g2_a21oi_1 _113_ (.A1(_031_),
    .A2(_055_),
    .Y(step_next[4]),
    .B1(_000_));
 sg13g2_inv_1 _114_ (.Y(_063_),
    .A(_054_));
 sg13g2_o21ai_1 _115_ (.B1(_046_),
    .Y(step_next[0]),
    .A1(step[0]),
    .A2(_063_));
 sg13g2_inv_1 _116_ (.Y(_064_),
    .A(s1));
 sg13g2_inv_1 _117_ (.Y(_065_),
    .A(net3));
 sg13g2_a21oi_1 _118_ (.A1(_064_),
    .A2(_065_),
    .Y(_066_),
    .B1(s3));
 sg13g2_nor2_1 _119_ (.A(_045_),
    .B(_066_),
    .Y(net13));
 sg13g2_nor2b_1 _120_ (.A(eq_n),
    .B_N(eq_p),
    .Y(net12));
 sg13g2_nor2_1 _121_ (.A(step_next[0]),
    .B(_061_),
    .Y(_001_));
 sg13g2_o21ai_1 _122_ (.B1(_065_),
    .Y(_002_),
    .A1(s2),
    .A2(_064_));
 sg13g2_inv_1 _123__23 (.Y(net23),
    .A(clknet_2_2__leaf_clk));
 sg13g2_inv_1 _124_ (.Y(_014_),
    .A(net10));
 sg13g2_nand2_1 _125_ (.Y(_015_),
    .A(step[1]),
    .B(net2));
 sg13g2_o21ai_1 _126_ (.B1(_046_),
    .Y(_016_),
    .A1(_015_),
    .A2(_033_));
 sg13g2_a21oi_1 _127_ (.A1(_014_),
    .A2(_033_),
    .Y(_013_),
    .B1(_016_));
 sg13g2_a21oi_1 _128_ (.A1(_038_),
    .A2(_057_),
    .Y(_017_),
    .B1(net7));
 sg13g2_nand3_1 _129_ (.B(step[2]),
    .C(_015_),
    .A(_038_),
    .Y(_018_));
 sg13g2_nor2b_1 _130_ (.A(_018_),
    .B_N(net2),
    .Y(_019_));
 sg13g2_nor3_1 _131_ (.A(_026_),
    .B(_017_),
    .C(_019_),
    .Y(_012_));
 sg13g2_o21ai_1 _132_ (.B1(net6),
    .Y(_020_),
    .A1(_029_),
    .A2(_039_));
 sg13g2_a21oi_1 _133_ (.A1(_020_),
    .A2(_018_),
    .Y(_011_),
    .B1(_026_));
 sg13g2_inv_1 _134_ (.Y(_021_),
    .A(net8));
 sg13g2_o21ai_1 _135_ (.B1(_046_),
    .Y(_022_),
    .A1(_015_),
    .A2(_041_));
 sg13g2_a21oi_1 _136_ (.A1(_021_),
    .A2(_041_),
    .Y(_010_),
    .B1(_022_));
 sg13g2_a21oi_1 _137_ (.A1(_032_),
    .A2(_027_),
    .Y(_023_),
    .B1(_003_));
 sg13g2_nor3_1 _138_ (.A(step[1]),
    .B(net2),
    .C(_033_),
    .Y(_024_));
 sg13g2_nor3_1 _139_ (.A(_026_),
    .B(_023_),
    .C(_024_),
    .Y(_009_));
 sg13g2_inv_1 _140_ (.Y(net11),
    .A(_003_));
 sg13g2_dfrbpq_1 _141_ (.RESET_B(net21),
    .D(_006_),
    .Q(rdy_stored),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _142_ (.RESET_B(net22),
    .D(_007_),
    .Q(net5),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_1 _143_ (.RESET_B(net22),
    .D(_009_),
    .Q(_003_),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_1 _144_ (.RESET_B(net22),
    .D(_013_),
    .Q(net10),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_1 _145_ (.RESET_B(net21),
    .D(_008_),
    .Q(net9),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _146_ (.RESET_B(net22),
    .D(_010_),
    .Q(net8),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_1 _147_ (.RESET_B(net21),
    .D(_011_),
    .Q(net6),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _148_ (.RESET_B(net21),
    .D(_012_),
    .Q(net7),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _149_ (.RESET_B(net21),
    .D(_002_),
    .Q(s1),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _150_ (.RESET_B(net21),
    .D(s1),
    .Q(s2),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _151_ (.RESET_B(net21),
    .D(s2),
    .Q(s3),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _152_ (.RESET_B(net22),
    .D(_000_),
    .Q(net14),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _153_ (.RESET_B(_004_),
    .D(step_next[0]),
    .Q(step[0]),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _154_ (.RESET_B(net22),
    .D(step_next[1]),
    .Q(step[1]),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _155_ (.RESET_B(net21),
    .D(step_next[2]),
    .Q(step[2]),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _156_ (.RESET_B(_004_),
    .D(step_next[3]),
    .Q(step[3]),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _157_ (.RESET_B(_004_),
    .D(step_next[4]),
    .Q(step[4]),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _158_ (.RESET_B(net22),
    .D(_001_),
    .Q(eq_p),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _159_ (.RESET_B(net22),
    .D(eq_p),
    .Q(eq_n),
    .CLK(net23));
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
 sg13g2_buf_1 clkload1 (.A(clknet_2_1__leaf_clk));
 sg13g2_inv_1 clkload2 (.A(clknet_2_3__leaf_clk));
 sg13g2_dlygate4sd3_1 hold24 (.A(cmp),
    .X(net24));
 sg13g2_buf_1 input1 (.A(ab),
    .X(net1));
 sg13g2_buf_1 input2 (.A(net24),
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
 sg13g2_buf_1 place21 (.A(_004_),
    .X(net21));
 sg13g2_buf_1 place22 (.A(_004_),
    .X(net22));
endmodule
