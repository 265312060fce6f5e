// Generated file, not written by hand: the routed netlist 6_final.v that flow/run.sh
// (make flow) writes for the controller, kept as the known-good case of the routed logic
// bench tests. It equals the 6_final.v of the flow run of 2026-12-26, 16:50 UTC (make flow).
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
 wire net22;
 wire clknet_2_0__leaf_clk;
 wire clknet_2_2__leaf_clk;
 wire clknet_2_3__leaf_clk;
 wire net23;
 wire [4:0] step;
 wire [4:0] step_next;

 sg13g2_inv_1 _062_ (.Y(_023_),
    .A(step[3]));
 sg13g2_inv_1 _063_ (.Y(_024_),
    .A(step[0]));
 sg13g2_nor3_1 _064_ (.A(step[4]),
    .B(_023_),
    .C(_024_),
    .Y(_025_));
 sg13g2_inv_1 _065_ (.Y(_026_),
    .A(step[2]));
 sg13g2_and2_1 _066_ (.A(_025_),
    .B(_026_),
    .X(_027_));
 sg13g2_inv_1 _067_ (.Y(_028_),
    .A(step[1]));
 sg13g2_inv_1 _068_ (.Y(_029_),
    .A(net2));
 sg13g2_nor2_1 _069_ (.A(_028_),
    .B(_029_),
    .Y(_030_));
 sg13g2_inv_1 _070_ (.Y(_031_),
    .A(s2));
 sg13g2_nor2_1 _071_ (.A(s3),
    .B(_031_),
    .Y(_032_));
 sg13g2_inv_1 _072_ (.Y(_033_),
    .A(_032_));
 sg13g2_o21ai_1 _073_ (.B1(_033_),
    .Y(_034_),
    .A1(net8),
    .A2(_027_));
 sg13g2_a21oi_1 _074_ (.A1(_027_),
    .A2(_030_),
    .Y(_008_),
    .B1(_034_));
 sg13g2_or2_1 _075_ (.X(_007_),
    .B(net14),
    .A(net5));
 sg13g2_nand2_1 _076_ (.Y(_035_),
    .A(_027_),
    .B(_028_));
 sg13g2_o21ai_1 _077_ (.B1(_033_),
    .Y(_036_),
    .A1(_029_),
    .A2(_035_));
 sg13g2_inv_1 _078_ (.Y(_037_),
    .A(step[4]));
 sg13g2_nand3_1 _079_ (.B(step[2]),
    .C(step[0]),
    .A(_037_),
    .Y(_038_));
 sg13g2_nor2_1 _080_ (.A(step[3]),
    .B(_038_),
    .Y(_039_));
 sg13g2_inv_1 _081_ (.Y(_040_),
    .A(_039_));
 sg13g2_o21ai_1 _082_ (.B1(_035_),
    .Y(_041_),
    .A1(_028_),
    .A2(_040_));
 sg13g2_nor2_1 _083_ (.A(net9),
    .B(_041_),
    .Y(_042_));
 sg13g2_nor2_1 _084_ (.A(_036_),
    .B(_042_),
    .Y(_006_));
 sg13g2_inv_1 _085_ (.Y(_004_),
    .A(net4));
 sg13g2_nor2_1 _086_ (.A(step[2]),
    .B(step[3]),
    .Y(_043_));
 sg13g2_inv_1 _087_ (.Y(_044_),
    .A(_043_));
 sg13g2_nand2_1 _088_ (.Y(_045_),
    .A(_024_),
    .B(_028_));
 sg13g2_inv_1 _089_ (.Y(_046_),
    .A(net1));
 sg13g2_nand2_1 _090_ (.Y(_047_),
    .A(_045_),
    .B(_046_));
 sg13g2_nor2_1 _091_ (.A(_037_),
    .B(_044_),
    .Y(_048_));
 sg13g2_nand2_1 _092_ (.Y(_049_),
    .A(step[0]),
    .B(step[1]));
 sg13g2_and2_1 _093_ (.A(_048_),
    .B(_049_),
    .X(_050_));
 sg13g2_a22oi_1 _094_ (.Y(_051_),
    .B1(_047_),
    .B2(_050_),
    .A2(_044_),
    .A1(_037_));
 sg13g2_o21ai_1 _095_ (.B1(_033_),
    .Y(step_next[0]),
    .A1(step[0]),
    .A2(_051_));
 sg13g2_xnor2_1 _096_ (.Y(_052_),
    .A(step[2]),
    .B(_049_));
 sg13g2_nor2_1 _097_ (.A(step[4]),
    .B(_032_),
    .Y(_053_));
 sg13g2_and2_1 _098_ (.A(_052_),
    .B(_053_),
    .X(step_next[2]));
 sg13g2_nor2_1 _099_ (.A(_026_),
    .B(_049_),
    .Y(_054_));
 sg13g2_o21ai_1 _100_ (.B1(_053_),
    .Y(_055_),
    .A1(step[3]),
    .A2(_054_));
 sg13g2_a21oi_1 _101_ (.A1(step[3]),
    .A2(_054_),
    .Y(step_next[3]),
    .B1(_055_));
 sg13g2_nor2_1 _102_ (.A(step_next[2]),
    .B(step_next[3]),
    .Y(_056_));
 sg13g2_nand2_1 _103_ (.Y(_000_),
    .A(_056_),
    .B(_033_));
 sg13g2_nor2_1 _104_ (.A(_051_),
    .B(_000_),
    .Y(step_next[4]));
 sg13g2_nand3b_1 _105_ (.B(_045_),
    .C(_049_),
    .Y(_057_),
    .A_N(_051_));
 sg13g2_nand2_1 _106_ (.Y(step_next[1]),
    .A(_057_),
    .B(_033_));
 sg13g2_inv_1 _107_ (.Y(_058_),
    .A(rdy_stored));
 sg13g2_inv_1 _108_ (.Y(_059_),
    .A(s1));
 sg13g2_inv_1 _109_ (.Y(_060_),
    .A(net3));
 sg13g2_a21oi_1 _110_ (.A1(_059_),
    .A2(_060_),
    .Y(_061_),
    .B1(s3));
 sg13g2_nor2_1 _111_ (.A(_058_),
    .B(_061_),
    .Y(net13));
 sg13g2_nor2b_1 _112_ (.A(eq_n),
    .B_N(eq_p),
    .Y(net12));
 sg13g2_nor2_1 _113_ (.A(_056_),
    .B(step_next[0]),
    .Y(_001_));
 sg13g2_o21ai_1 _114_ (.B1(_060_),
    .Y(_002_),
    .A1(s2),
    .A2(_059_));
 sg13g2_inv_1 _115__22 (.Y(net22),
    .A(clknet_2_2__leaf_clk));
 sg13g2_a21oi_1 _116_ (.A1(_046_),
    .A2(step[1]),
    .Y(_014_),
    .B1(_024_));
 sg13g2_nand4_1 _117_ (.B(_033_),
    .C(_048_),
    .A(_057_),
    .Y(_015_),
    .D(_014_));
 sg13g2_a22oi_1 _118_ (.Y(_013_),
    .B1(_058_),
    .B2(_015_),
    .A2(s1),
    .A1(_031_));
 sg13g2_o21ai_1 _119_ (.B1(_033_),
    .Y(_016_),
    .A1(net10),
    .A2(_039_));
 sg13g2_a21oi_1 _120_ (.A1(_030_),
    .A2(_039_),
    .Y(_012_),
    .B1(_016_));
 sg13g2_nand3b_1 _121_ (.B(_025_),
    .C(step[2]),
    .Y(_017_),
    .A_N(_030_));
 sg13g2_o21ai_1 _122_ (.B1(net6),
    .Y(_018_),
    .A1(_023_),
    .A2(_038_));
 sg13g2_a21oi_1 _123_ (.A1(_017_),
    .A2(_018_),
    .Y(_011_),
    .B1(_032_));
 sg13g2_a21oi_1 _124_ (.A1(_052_),
    .A2(_025_),
    .Y(_019_),
    .B1(net7));
 sg13g2_nor2_1 _125_ (.A(_029_),
    .B(_017_),
    .Y(_020_));
 sg13g2_nor3_1 _126_ (.A(_032_),
    .B(_019_),
    .C(_020_),
    .Y(_010_));
 sg13g2_a21oi_1 _127_ (.A1(_039_),
    .A2(_028_),
    .Y(_021_),
    .B1(_003_));
 sg13g2_nor3_1 _128_ (.A(step[1]),
    .B(net2),
    .C(_040_),
    .Y(_022_));
 sg13g2_nor3_1 _129_ (.A(_032_),
    .B(_021_),
    .C(_022_),
    .Y(_009_));
 sg13g2_inv_1 _130_ (.Y(net11),
    .A(_003_));
 sg13g2_dfrbpq_1 _131_ (.RESET_B(net20),
    .D(_013_),
    .Q(rdy_stored),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _132_ (.RESET_B(_004_),
    .D(_007_),
    .Q(net5),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _133_ (.RESET_B(net20),
    .D(_009_),
    .Q(_003_),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _134_ (.RESET_B(net21),
    .D(_012_),
    .Q(net10),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_1 _135_ (.RESET_B(net21),
    .D(_006_),
    .Q(net9),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_1 _136_ (.RESET_B(net21),
    .D(_008_),
    .Q(net8),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_1 _137_ (.RESET_B(_004_),
    .D(_010_),
    .Q(net7),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _138_ (.RESET_B(net21),
    .D(_011_),
    .Q(net6),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_1 _139_ (.RESET_B(net21),
    .D(_002_),
    .Q(s1),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _140_ (.RESET_B(net21),
    .D(s1),
    .Q(s2),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _141_ (.RESET_B(net21),
    .D(s2),
    .Q(s3),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 _142_ (.RESET_B(_004_),
    .D(_000_),
    .Q(net14),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _143_ (.RESET_B(net20),
    .D(step_next[0]),
    .Q(step[0]),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _144_ (.RESET_B(net20),
    .D(step_next[1]),
    .Q(step[1]),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _145_ (.RESET_B(net20),
    .D(step_next[2]),
    .Q(step[2]),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _146_ (.RESET_B(net20),
    .D(step_next[3]),
    .Q(step[3]),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 _147_ (.RESET_B(net20),
    .D(step_next[4]),
    .Q(step[4]),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _148_ (.RESET_B(_004_),
    .D(_001_),
    .Q(eq_p),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 _149_ (.RESET_B(_004_),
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
 sg13g2_buf_1 clkload1 (.A(clknet_2_1__leaf_clk));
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
 sg13g2_buf_1 place20 (.A(net21),
    .X(net20));
 sg13g2_buf_1 place21 (.A(_004_),
    .X(net21));
endmodule
