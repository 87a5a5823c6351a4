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


 sg13g2_inv_1 _00_ (.Y(db[3]),
    .A(trim[3]));
 sg13g2_inv_1 _01_ (.Y(db[2]),
    .A(trim[2]));
 sg13g2_inv_1 _02_ (.Y(db[1]),
    .A(trim[1]));
 sg13g2_inv_1 _03_ (.Y(db[0]),
    .A(trim[0]));
 sg13g2_inv_4 _04_ (.A(rng),
    .Y(sel));
 sg13g2_inv_1 _05_ (.Y(db[4]),
    .A(trim[4]));
 sg13g2_inv_1 _06_ (.Y(d[5]),
    .A(trim[5]));
 sg13g2_buf_1 _07_ (.A(trim[0]),
    .X(d[0]));
 sg13g2_buf_1 _08_ (.A(trim[1]),
    .X(d[1]));
 sg13g2_buf_1 _09_ (.A(trim[2]),
    .X(d[2]));
 sg13g2_buf_1 _10_ (.A(trim[3]),
    .X(d[3]));
 sg13g2_buf_1 _11_ (.A(trim[4]),
    .X(d[4]));
 sg13g2_buf_4 _12_ (.X(sel_b),
    .A(rng));
 sg13g2_buf_1 _13_ (.A(trim[5]),
    .X(db[5]));
endmodule
