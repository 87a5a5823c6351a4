module pga_ctrl (rng,
    sel,
    sel_b,
    d,
    db,
    trim);
 input rng;
 output sel;
 output sel_b;
 output [5:0] d;
 output [5:0] db;
 input [5:0] trim;

 wire net8;
 wire net9;
 wire net10;
 wire net11;
 wire net12;
 wire net13;
 wire net1;
 wire net14;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net7;

 sg13g2_inv_2 _00_ (.Y(net12),
    .A(net5));
 sg13g2_inv_2 _01_ (.Y(net10),
    .A(net3));
 sg13g2_inv_2 _02_ (.Y(net9),
    .A(net2));
 sg13g2_inv_2 _03_ (.Y(net13),
    .A(net6));
 sg13g2_inv_2 _04_ (.Y(net14),
    .A(net1));
 sg13g2_inv_2 _05_ (.Y(net8),
    .A(net7));
 sg13g2_inv_2 _06_ (.Y(net11),
    .A(net4));
 sg13g2_buf_1 input1 (.A(rng),
    .X(net1));
 sg13g2_buf_1 input2 (.A(trim[0]),
    .X(net2));
 sg13g2_buf_1 input3 (.A(trim[1]),
    .X(net3));
 sg13g2_buf_1 input4 (.A(trim[2]),
    .X(net4));
 sg13g2_buf_1 input5 (.A(trim[3]),
    .X(net5));
 sg13g2_buf_1 input6 (.A(trim[4]),
    .X(net6));
 sg13g2_buf_1 input7 (.A(trim[5]),
    .X(net7));
 sg13g2_buf_1 output10 (.A(net4),
    .X(d[2]));
 sg13g2_buf_1 output11 (.A(net5),
    .X(d[3]));
 sg13g2_buf_1 output12 (.A(net6),
    .X(d[4]));
 sg13g2_buf_1 output13 (.A(net8),
    .X(d[5]));
 sg13g2_buf_1 output14 (.A(net9),
    .X(db[0]));
 sg13g2_buf_1 output15 (.A(net10),
    .X(db[1]));
 sg13g2_buf_1 output16 (.A(net11),
    .X(db[2]));
 sg13g2_buf_1 output17 (.A(net12),
    .X(db[3]));
 sg13g2_buf_1 output18 (.A(net13),
    .X(db[4]));
 sg13g2_buf_1 output19 (.A(net7),
    .X(db[5]));
 sg13g2_buf_1 output20 (.A(net14),
    .X(sel));
 sg13g2_buf_1 output21 (.A(net1),
    .X(sel_b));
 sg13g2_buf_1 output8 (.A(net2),
    .X(d[0]));
 sg13g2_buf_1 output9 (.A(net3),
    .X(d[1]));
endmodule
