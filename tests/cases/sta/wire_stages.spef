*SPEF "IEEE 1481-1998"
*DESIGN "wire_stages"
*DATE ""
*VENDOR "headtail-paths"
*PROGRAM "tests/cases/sta/ccs_stage_spef.py"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET w_buf_8_metal5_250um_30ps 22.2075
*CONN
*I d_buf_8_metal5_250um_30ps:X O
*I r_buf_8_metal5_250um_30ps:A I
*CAP
1 d_buf_8_metal5_250um_30ps:X 1.11038
2 w_buf_8_metal5_250um_30ps:1 2.22075
3 w_buf_8_metal5_250um_30ps:2 2.22075
4 w_buf_8_metal5_250um_30ps:3 2.22075
5 w_buf_8_metal5_250um_30ps:4 2.22075
6 w_buf_8_metal5_250um_30ps:5 2.22075
7 w_buf_8_metal5_250um_30ps:6 2.22075
8 w_buf_8_metal5_250um_30ps:7 2.22075
9 w_buf_8_metal5_250um_30ps:8 2.22075
10 w_buf_8_metal5_250um_30ps:9 2.22075
11 r_buf_8_metal5_250um_30ps:A 1.11038
*RES
1 d_buf_8_metal5_250um_30ps:X w_buf_8_metal5_250um_30ps:1 12.875
2 w_buf_8_metal5_250um_30ps:1 w_buf_8_metal5_250um_30ps:2 12.875
3 w_buf_8_metal5_250um_30ps:2 w_buf_8_metal5_250um_30ps:3 12.875
4 w_buf_8_metal5_250um_30ps:3 w_buf_8_metal5_250um_30ps:4 12.875
5 w_buf_8_metal5_250um_30ps:4 w_buf_8_metal5_250um_30ps:5 12.875
6 w_buf_8_metal5_250um_30ps:5 w_buf_8_metal5_250um_30ps:6 12.875
7 w_buf_8_metal5_250um_30ps:6 w_buf_8_metal5_250um_30ps:7 12.875
8 w_buf_8_metal5_250um_30ps:7 w_buf_8_metal5_250um_30ps:8 12.875
9 w_buf_8_metal5_250um_30ps:8 w_buf_8_metal5_250um_30ps:9 12.875
10 w_buf_8_metal5_250um_30ps:9 r_buf_8_metal5_250um_30ps:A 12.875
*END

*D_NET w_buf_8_metal5_500um_30ps 44.415
*CONN
*I d_buf_8_metal5_500um_30ps:X O
*I r_buf_8_metal5_500um_30ps:A I
*CAP
1 d_buf_8_metal5_500um_30ps:X 2.22075
2 w_buf_8_metal5_500um_30ps:1 4.4415
3 w_buf_8_metal5_500um_30ps:2 4.4415
4 w_buf_8_metal5_500um_30ps:3 4.4415
5 w_buf_8_metal5_500um_30ps:4 4.4415
6 w_buf_8_metal5_500um_30ps:5 4.4415
7 w_buf_8_metal5_500um_30ps:6 4.4415
8 w_buf_8_metal5_500um_30ps:7 4.4415
9 w_buf_8_metal5_500um_30ps:8 4.4415
10 w_buf_8_metal5_500um_30ps:9 4.4415
11 r_buf_8_metal5_500um_30ps:A 2.22075
*RES
1 d_buf_8_metal5_500um_30ps:X w_buf_8_metal5_500um_30ps:1 25.75
2 w_buf_8_metal5_500um_30ps:1 w_buf_8_metal5_500um_30ps:2 25.75
3 w_buf_8_metal5_500um_30ps:2 w_buf_8_metal5_500um_30ps:3 25.75
4 w_buf_8_metal5_500um_30ps:3 w_buf_8_metal5_500um_30ps:4 25.75
5 w_buf_8_metal5_500um_30ps:4 w_buf_8_metal5_500um_30ps:5 25.75
6 w_buf_8_metal5_500um_30ps:5 w_buf_8_metal5_500um_30ps:6 25.75
7 w_buf_8_metal5_500um_30ps:6 w_buf_8_metal5_500um_30ps:7 25.75
8 w_buf_8_metal5_500um_30ps:7 w_buf_8_metal5_500um_30ps:8 25.75
9 w_buf_8_metal5_500um_30ps:8 w_buf_8_metal5_500um_30ps:9 25.75
10 w_buf_8_metal5_500um_30ps:9 r_buf_8_metal5_500um_30ps:A 25.75
*END
